.subckt tap_side de do ck ckb outp outn vdd vss

* The final mux and predriver of pre2, pre1 and post1. Each output carries 20 fF of wire and the tap input of
* every segment of its 15-unit tap, whatever the code, so both predriver stages follow 15 + 21 units.

* The clock devices sit at the supplies and the data devices at y. With the clock device at y, the
* node inside a stack kept the level of the bit before last and dumped it onto y at the select edge,
* which moved the edge by up to 10 ps with the data history.

* The txp leg's last stage is 0.5 % weaker in its pmos and stronger in its nmos, and the txn leg the
* other way, which makes the pad pulse of a high mux output about 1 ps shorter. At slow the pad level
* that the idle taps hold makes a side tap's pulse up to 9 ps long in one mode and as short in the
* other, and this skew sets the two modes either side of the target.

* DE WHILE CK HIGH
xepd y de eh vdd sg13_lv_pmos w=3.2u l=0.13u $ twice the nmos, so y rises as fast as it falls
xepc eh ckb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xenc el ck vss vss sg13_lv_nmos w=1.6u l=0.13u
xend y de el vss sg13_lv_nmos w=1.6u l=0.13u

* DO WHILE CK LOW
xopd y do oh vdd sg13_lv_pmos w=3.2u l=0.13u $ as the de side
xopc oh ck vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xonc ol ckb vss vss sg13_lv_nmos w=1.6u l=0.13u
xond y do ol vss sg13_lv_nmos w=1.6u l=0.13u

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=2u l=0.13u $ 20-80 % edge under 70 ps at slow into the predriver
xqn q y vss vss sg13_lv_nmos w=1u l=0.13u
xbp qb q vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the q inverter
xbn qb q vss vss sg13_lv_nmos w=1u l=0.13u

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=1.1628u l=0.13u $ fanout of about 3.5 into the last stage
xp1n mp q vss vss sg13_lv_nmos w=0.5832u l=0.13u
xp2p outp mp vdd vdd sg13_lv_pmos w=4.0817u l=0.13u $ fanout of about 5 into wire and segments
xp2n outp mp vss vss sg13_lv_nmos w=2.0732u l=0.13u

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=1.1628u l=0.13u $ as the txp leg
xn1n mn qb vss vss sg13_lv_nmos w=0.5832u l=0.13u
xn2p outn mn vdd vdd sg13_lv_pmos w=4.1227u l=0.13u $ the txp leg's skew mirrored
xn2n outn mn vss vss sg13_lv_nmos w=2.0524u l=0.13u

.ends
