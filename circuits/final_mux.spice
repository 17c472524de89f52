.subckt final_mux de do ck ckb q qb vdd vss

* DE WHILE CK HIGH
xepd eh de vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ three times the nmos, so y rises as fast as it falls
xepc y ckb eh vdd sg13_lv_pmos w=3.2u l=0.13u
xenc y ck el vss sg13_lv_nmos w=1.6u l=0.13u
xend el de vss vss sg13_lv_nmos w=1.6u l=0.13u

* DO WHILE CK LOW
xopd oh do vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ as the de side
xopc y ck oh vdd sg13_lv_pmos w=3.2u l=0.13u
xonc y ckb ol vss sg13_lv_nmos w=1.6u l=0.13u
xond ol do vss vss sg13_lv_nmos w=1.6u l=0.13u

* SPLIT
* qb follows q by one inverter. The skew is the same for both edges, so it moves the differential
* crossing at the pad by half of it and adds no duty error.
xqp q y vdd vdd sg13_lv_pmos w=2u l=0.13u $ 20-80 % edge under 70 ps at slow into the predriver
xqn q y vss vss sg13_lv_nmos w=1u l=0.13u
xbp qb q vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the q inverter
xbn qb q vss vss sg13_lv_nmos w=1u l=0.13u

.ends
