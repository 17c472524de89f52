.subckt final_mux de do ck ckb q qb vdd vss

* The clock devices sit at the supplies and the data devices at y. With the clock device at y, the
* node inside a stack kept the level of the bit before last and dumped it onto y at the select edge,
* which moved the edge by up to 10 ps with the data history.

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
* qb follows q by one inverter. The skew is the same for both edges, so it moves the differential
* crossing at the pad by half of it and adds no duty error.
xqp q y vdd vdd sg13_lv_pmos w=2u l=0.13u $ 20-80 % edge under 70 ps at slow into the predriver
xqn q y vss vss sg13_lv_nmos w=1u l=0.13u
xbp qb q vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the q inverter
xbn qb q vss vss sg13_lv_nmos w=1u l=0.13u

.ends
