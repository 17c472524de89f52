.subckt tap_main de do ck ckb outp outn vdd vss

* Every segment loads its main input whatever its select, so outp and outn carry about 150 fF of
* segment inputs and wire at every tap code. The stages are sized so that the pad crosses in the
* same slot as the other taps, on both edges, at every corner.

* The clock devices sit at the supplies for the reason given in final_mux.

* DE WHILE CK HIGH
xepd y de eh vdd sg13_lv_pmos w=4.8u l=0.13u $ 1.5 times the final_mux stack
xepc eh ckb vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xenc el ck vss vss sg13_lv_nmos w=2.4u l=0.13u
xend y de el vss sg13_lv_nmos w=2.4u l=0.13u

* DO WHILE CK LOW
xopd y do oh vdd sg13_lv_pmos w=4.8u l=0.13u $ as the de side
xopc oh ck vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xonc ol ckb vss vss sg13_lv_nmos w=2.4u l=0.13u
xond y do ol vss sg13_lv_nmos w=2.4u l=0.13u

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=4u l=0.13u $ fanout of about 3 into both first stages and qb
xqn q y vss vss sg13_lv_nmos w=2u l=0.13u
xbp qb q vdd vdd sg13_lv_pmos w=5.5u l=0.13u $ wide, so qb rises about as fast as it falls
xbn qb q vss vss sg13_lv_nmos w=2u l=0.13u

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=6.5u l=0.13u $ fanout of about 3 into the last stage
xp1n mp q vss vss sg13_lv_nmos w=3.5u l=0.13u
xp2p outp mp vdd vdd sg13_lv_pmos w=30u l=0.13u $ three times the nmos, so outp rises as fast as it falls
xp2n outp mp vss vss sg13_lv_nmos w=10u l=0.13u

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=6.5u l=0.13u $ as the txp leg
xn1n mn qb vss vss sg13_lv_nmos w=4.2u l=0.13u $ wider than the txp leg, so the pad falls in its slot
xn2p outn mn vdd vdd sg13_lv_pmos w=30u l=0.13u
xn2n outn mn vss vss sg13_lv_nmos w=10u l=0.13u

.ends
