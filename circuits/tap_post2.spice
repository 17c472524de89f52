.subckt tap_post2 de do ck ckb outp outn vdd vss

* The final mux and predriver of post2. Each output carries 20 fF of wire and the tap input of
* every segment of its 31-unit tap, whatever the code, so both predriver stages follow 31 + 21 units.

* The clock devices sit at the supplies and the data devices at y. With the clock device at y, the
* node inside a stack kept the level of the bit before last and dumped it onto y at the select edge,
* which moved the edge by up to 10 ps with the data history.

* Every device carries the finger count it is drawn with (ng), and the sizes are set on those
* fingers (see tap_main). The last stages are wide enough for a 20-80 % edge under 70 ps at slow,
* and the delay that this wins is spent in a small q inverter, so the pad edges come with main's.
* The first stages' ratios put outp's fall after its rise and outn's rise after its fall, which
* shortens the pad pulses, as far as the 10 ps duty limit allows at slow.

* DE WHILE CK HIGH
xepd y de eh vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ as tap_side, so all side taps load the clocks alike
xepc eh ckb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
xenc el ck vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xend y de el vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* DO WHILE CK LOW
xopd y do oh vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ as the de side
xopc oh ck vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
xonc ol ckb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xond y do ol vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=0.73u l=0.13u ng=1 $ larger than tap_side's for its wider first stages, and sets post2 against main
xqn q y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xbp qb q vdd vdd sg13_lv_pmos w=1.34u l=0.13u ng=2
xbn qb q vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=2 $ fanout of about 4.8 into the last stage, 0.9 of the first drawn size for the duty row
xp1n mp q vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 $ sets outp's rise against its fall
xp2p outp mp vdd vdd sg13_lv_pmos w=14u l=0.13u ng=14 $ 20-80 % edge 66.9 ps at slow, extracted, into wire and segments
xp2n outp mp vss vss sg13_lv_nmos w=7u l=0.13u ng=14

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=2.52u l=0.13u ng=2 $ narrower than the txp leg, because qb comes later
xn1n mn qb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 $ sets outn's rise against its fall, 0.9 of the first drawn size as the txp leg
xn2p outn mn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=14 $ as the txp leg
xn2n outn mn vss vss sg13_lv_nmos w=7u l=0.13u ng=14

.ends
