.subckt tap_main de do ck ckb outp outn vdd vss

* The main inputs of the driver load outp with 8 to 84 units as the tap codes change. The stages are
* sized so that the delay from the select clock to outp matches the other taps in the middle of that
* range and stays within 7 ps of them at either end at tt.

* DE WHILE CK HIGH
xepd eh de vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ 1.5 times the final_mux stack
xepc y ckb eh vdd sg13_lv_pmos w=4.8u l=0.13u
xenc y ck el vss sg13_lv_nmos w=2.4u l=0.13u
xend el de vss vss sg13_lv_nmos w=2.4u l=0.13u

* DO WHILE CK LOW
xopd oh do vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ as the de side
xopc y ck oh vdd sg13_lv_pmos w=4.8u l=0.13u
xonc y ckb ol vss sg13_lv_nmos w=2.4u l=0.13u
xond ol do vss vss sg13_lv_nmos w=2.4u l=0.13u

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=3u l=0.13u $ 1.5 times the final_mux split
xqn q y vss vss sg13_lv_nmos w=1.5u l=0.13u
xbp qb q vdd vdd sg13_lv_pmos w=3u l=0.13u
xbn qb q vss vss sg13_lv_nmos w=1.5u l=0.13u

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=5.6u l=0.13u $ fanout of about 3 into the last stage
xp1n mp q vss vss sg13_lv_nmos w=2.8u l=0.13u
xp2p outp mp vdd vdd sg13_lv_pmos w=22u l=0.13u $ up to 95 fF of driver inputs and 40 fF of wire
xp2n outp mp vss vss sg13_lv_nmos w=11u l=0.13u

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=5.6u l=0.13u $ as the txp leg
xn1n mn qb vss vss sg13_lv_nmos w=2.8u l=0.13u
xn2p outn mn vdd vdd sg13_lv_pmos w=22u l=0.13u
xn2n outn mn vss vss sg13_lv_nmos w=11u l=0.13u

.ends
