.subckt tap_side de do ck ckb outp outn vdd vss

* The final mux and predriver of pre2, pre1 and post1. Each output carries 20 fF of wire and the tap input of
* every segment of its 15-unit tap, whatever the code, so both predriver stages follow 15 + 21 units.

* The clock devices sit at the supplies and the data devices at y. With the clock device at y, the
* node inside a stack kept the level of the bit before last and dumped it onto y at the select edge,
* which moved the edge by up to 10 ps with the data history.

* Every device carries the finger count it is drawn with (ng), and the sizes are set on those
* fingers (see tap_main). The last stages are wide enough for a 20-80 % edge under 70 ps at slow,
* and the delay that this wins is spent in a small q inverter, so the pad edges come with main's.
* The first stages' ratios put outp's fall after its rise and outn's rise after its fall, which
* shortens the pad pulses, as far as the 10 ps duty limit allows at slow.

* DE WHILE CK HIGH
xepd y de eh vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ the single-finger width, so the select clock load is unchanged
xepc eh ckb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
xenc el ck vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xend y de el vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* DO WHILE CK LOW
xopd y do oh vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ as the de side
xopc oh ck vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
xonc ol ckb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xond y do ol vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 $ small, it holds the delay that the faster last stages win and sets the side taps against main
xqn q y vss vss sg13_lv_nmos w=0.33u l=0.13u ng=1
xbp qb q vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2 $ light load on q
xbn qb q vss vss sg13_lv_nmos w=0.86u l=0.13u ng=2

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=2.36u l=0.13u ng=2 $ fanout of about 4.2 into the last stage, wide enough for outp's fall
xp1n mp q vss vss sg13_lv_nmos w=1.16u l=0.13u ng=2 $ sets outp's rise against its fall
xp2p outp mp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10 $ 20-80 % edge 67.9 ps at slow, extracted, into wire and segments
xp2n outp mp vss vss sg13_lv_nmos w=5u l=0.13u ng=10

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=1.76u l=0.13u ng=2 $ narrower than the txp leg, because qb comes later
xn1n mn qb vss vss sg13_lv_nmos w=1.4u l=0.13u ng=2 $ sets outn's rise against its fall, 0.97 of the first drawn size for the duty row
xn2p outn mn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10 $ as the txp leg
xn2n outn mn vss vss sg13_lv_nmos w=5u l=0.13u ng=10

.ends
