.subckt zq_cmp inp inn ck out valid vdd vss

* An NMOS pair alone has about 0.28 V of gate drive at vdd/4 and a PMOS pair alone as little at
* 3 vdd/4, so both act at once. The NMOS pair discharges p and q, the sources of the latch, directly.
* The PMOS pair charges a and b from ground, and a and b pull q and p down through mx and my. A high
* inp thus discharges p first through either pair, xp falls and out is set.

* CLOCK
xc1p ck1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u $ small load on cal_ck
xc1n ck1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2p ck2 ck1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ fanout of 3 to 4 each stage
xc2n ck2 ck1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xc3p ckb ck2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ PMOS tail, a and b resets, dummy clock
xc3n ckb ck2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xc4p ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u $ NMOS tail and four precharge gates
xc4n ckd ckb vss vss sg13_lv_nmos w=2u l=0.13u
xwck ck vss cparasitic c=2f

* KICKBACK CANCELLATION
* The input pairs' channels form when the tails turn on and vanish when they turn off, which drew
* about 0.2 pC from each input a decision and held the 5 kOhm reference up to 25 mV off its level
* at the next one. Each input also drives a dummy of its pair's size with source and drain tied to
* a clock of the opposite sense, whose channel vanishes as the pair's forms, so the two charges
* cancel at any common mode.
xdsp dsn ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ 0.7 pF of dummy channel in 100 ps
xdsn dsn ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdpp dsp ck2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdpn dsp ck2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xk1 dsn inp dsn vss sg13_lv_nmos w=24u l=1u ng=6 $ as xm1
xk2 dsn inn dsn vss sg13_lv_nmos w=24u l=1u ng=6
xk7 dsp inp dsp vdd sg13_lv_pmos w=16u l=1u ng=4 $ as xm7
xk8 dsp inn dsp vdd sg13_lv_pmos w=16u l=1u ng=4

* NMOS INPUT PAIR
* WL = 24 um2 gives 1.1 mV sigma of pair offset with the kit's 3.9 mV um. The tail is kept small on
* purpose. A full-size one emptied p and q before the latch woke, and in one mismatch sample the
* latch's own offset then came through as 27 mV.
xtn tn ckd vss vss sg13_lv_nmos w=1.5u l=0.13u $ 1.9 ns to valid at slow, 1 mV overdrive
xm1 p inp tn vss sg13_lv_nmos w=24u l=1u ng=6
xm2 q inn tn vss sg13_lv_nmos w=24u l=1u ng=6

* PMOS INPUT PAIR
* WL = 16 um2 gives 0.8 mV sigma with 2.2 mV um. The a and b loads are the gates of mx and my.
xtp tp ckb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ tail
xm7 a inp tp vdd sg13_lv_pmos w=16u l=1u ng=4
xm8 b inn tp vdd sg13_lv_pmos w=16u l=1u ng=4
xra a ckb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset to ground while ck is low
xrb b ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmx q a vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ WL 2 um2, its offset divided by the pair's gain
xmy p b vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* LATCH
xm3 xp xn p vss sg13_lv_nmos w=4u l=0.5u ng=2 $ WL 2 um2 for matching, behind the pairs' gain
xm4 xn xp q vss sg13_lv_nmos w=4u l=0.5u ng=2
xm5 xp xn vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ 3 mV sigma with the PMOS coefficient, and faster
xm6 xn xp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2

* PRECHARGE
xpp p ckd vdd vdd sg13_lv_pmos w=1u l=0.13u $ all four reset within the 1.6 ns low time at slow
xpq q ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpx xp ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy xn ckd vdd vdd sg13_lv_pmos w=1u l=0.13u

* SIDE BUFFERS
* Equal inverters isolate xp and xn from the latch, whose gate loads depend on the last decision
* and otherwise pull the next one towards it.
xbp ip xp vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ light, equal loads on xp and xn
xbn ip xp vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp in xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcn in xn vss vss sg13_lv_nmos w=0.3u l=0.13u

* SET-RESET LATCH
* NOR pair, set by ip and reset by in. It holds through the precharge, when both are low.
xs1 set in s1 vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked PMOS at twice the width
xs2 s1 hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xs3 set in vss vss sg13_lv_nmos w=0.3u l=0.13u
xs4 set hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xh1 hold ip h1 vdd sg13_lv_pmos w=1.2u l=0.13u
xh2 h1 set vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xh3 hold ip vss vss sg13_lv_nmos w=0.3u l=0.13u
xh4 hold set vss vss sg13_lv_nmos w=0.3u l=0.13u

* VALID
* Rises as soon as either side has fallen, through the same buffers that set the latch.
xv1 dif ip v1 vdd sg13_lv_pmos w=1.2u l=0.13u
xv2 v1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xv3 dif ip vss vss sg13_lv_nmos w=0.6u l=0.13u $ falls first, on the decision
xv4 dif in vss vss sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT BUFFERS
xo1 outb set vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2 outb set vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3 out outb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 100 um of wire to the logic
xo4 out outb vss vss sg13_lv_nmos w=1u l=0.13u
xd1 valid dif vdd vdd sg13_lv_pmos w=2u l=0.13u $ dif is low once decided
xd2 valid dif vss vss sg13_lv_nmos w=1u l=0.13u

* WIRES
xwxp xp vss cparasitic c=1f
xwxn xn vss cparasitic c=1f
xws set vss cparasitic c=0.5f
xwh hold vss cparasitic c=0.5f
xwo out vss cparasitic c=20f
xwv valid vss cparasitic c=20f

.ends
