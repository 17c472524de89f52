.subckt zq_cmp inp inn ck out valid vdd vss

* The comparator must decide at vdd/4, where only a PMOS pair has gate drive, and at 3 vdd/4, where
* only an NMOS pair has. Each pair therefore drives its own clocked, integrating preamplifier, and
* both preamplifiers discharge p and q, the sources of the StrongARM latch, through NMOS pairs that
* stay off until the preamplifier has built up gain. A high inp discharges p first through either
* path, xp falls and out is set.

* CLOCK
xc1p ck1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u $ small load on cal_ck, also drives the enable
xc1n ck1 ck vss vss sg13_lv_nmos w=1u l=0.13u
xc2p ck2 ck1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ fanout of 3 to 4 each stage
xc2n ck2 ck1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xc3p ckb ck2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ resets, dummy clock
xc3n ckb ck2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xc4p ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u $ six precharge gates
xc4n ckd ckb vss vss sg13_lv_nmos w=2u l=0.13u
xwck ck vss cparasitic c=2f

* KICKBACK CANCELLATION
* The input pairs' channels form when the tails turn on and vanish when they turn off, and without
* countermeasures the 5 kOhm reference sat tens of mV off its level at the next decision. Each input
* also drives a dummy whose source and drain follow a clock of the opposite sense, so its channel
* vanishes as the pair's forms. The pairs run near threshold, so they gain far less channel charge
* than their area suggests, and the dummies are sized to that charge rather than to the pairs.
xdsp dsn ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdsn dsn ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdpp dsp ck2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdpn dsp ck2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xk1 dsn inp dsn vss sg13_lv_nmos w=30u l=2u ng=8 $ set on the 192 um pair, 0.2 mV nominal offset at 3 vdd/4, tt
xk2 dsn inn dsn vss sg13_lv_nmos w=30u l=2u ng=8
xk7 dsp inp dsp vdd sg13_lv_pmos w=14u l=1u ng=8 $ a third of the pair, set at tt the same way
xk8 dsp inn dsp vdd sg13_lv_pmos w=14u l=1u ng=8

* PREAMPLIFIER ENABLE
* Both tails turn off once valid rises. Left on, the NMOS pair's sources fell to ground after the
* decision and drew a charge from the inputs that the 5 kOhm sides returned at different rates, a
* 1.5 mV offset at 3 vdd/4 for a 4 % difference between the two sources. en rises two stages after
* cal_ck, ahead of the precharge release, so tn is already falling when na and nb are let go.
xg1 g1 ck1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ NOR of ck1 and valid, stack at 6x so en rises fast
xg2 en valid g1 vdd sg13_lv_pmos w=3u l=0.13u
xg3 en ck1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xg4 en valid vss vss sg13_lv_nmos w=0.5u l=0.13u
xg5 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ only the PMOS tail's gate
xg6 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS PREAMPLIFIER
* na and nb start at vdd and integrate the pair's current, and the gain at a given fall of na and nb
* grows with the pair's gm/I. The pair is therefore wide and short enough to run near weak inversion
* on the tail's current. Its sources then sit above 0.5 V at 3 vdd/4, so it stays saturated only
* while na and nb are above about 0.65 V.
xtn tn en vss vss sg13_lv_nmos w=2u l=0.13u $ 1.5 um gave more gain but 2.03 ns to valid at slow
xm1 na inp tn vss sg13_lv_nmos w=192u l=1u ng=24 $ 192 um2, 0.40 mV sigma of pair offset
xm2 nb inn tn vss sg13_lv_nmos w=192u l=1u ng=24
xpa na ckd vdd vdd sg13_lv_pmos w=4u l=0.13u $ also recharges tn through the pair's gate
xpb nb ckd vdd vdd sg13_lv_pmos w=4u l=0.13u

* The NMOS preamplifier's outputs fall, so PMOS devices turn them into rising nodes ha and hb. They
* start to conduct once na or nb is a PMOS threshold below vdd, which leaves them little swing
* before the pair above loses its headroom.
xmx hb na vdd vdd sg13_lv_pmos w=48u l=0.5u ng=4 $ wide, so ha and hb rise while the pair still has gain
xmy ha nb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=4
xrha ha ckb vss vss sg13_lv_nmos w=2u l=0.13u $ reset to ground while ck is low
xrhb hb ckb vss vss sg13_lv_nmos w=2u l=0.13u

* PMOS PREAMPLIFIER
xtp tp enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ small, so the pair runs near weak inversion
xm7 pa inp tp vdd sg13_lv_pmos w=48u l=1u ng=8 $ 48 um2, 0.45 mV sigma with 2.2 mV um
xm8 pb inn tp vdd sg13_lv_pmos w=48u l=1u ng=8
xra pa ckb vss vss sg13_lv_nmos w=2u l=0.13u $ reset to ground while ck is low
xrb pb ckb vss vss sg13_lv_nmos w=2u l=0.13u

* SECOND STAGE
* Both pairs stay off until their gates pass the NMOS threshold. By then the preamplifier ahead of
* each has a gain of about 5, which divides the pair's own offset.
xmx2 p pb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ WL 4 um2, 2.8 mV sigma of pair offset
xmy2 q pa vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xmx3 p hb vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xmy3 q ha vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* LATCH
xm3 xp xn p vss sg13_lv_nmos w=2u l=0.26u ng=2 $ behind both stages' gain, so sized for speed
xm4 xn xp q vss sg13_lv_nmos w=2u l=0.26u ng=2
xm5 xp xn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2
xm6 xn xp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2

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
