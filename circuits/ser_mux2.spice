.subckt ser_mux2 d0 d1 ck ckb q vdd vss

* Both inputs are sampled on the rising edge of ck. d0 is presented while ck is low and d1 in the
* following high half, so each mux input is held by its latch for the whole half in which it is
* selected.

* D0 PATH, TRANSPARENT LOW
xa1pd a1h d0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 312.5 or 625 MHz, minimum stack of 0.5 um nmos
xa1pc a1 ck a1h vdd sg13_lv_pmos w=1u l=0.13u
xa1nc a1 ckb a1l vss sg13_lv_nmos w=0.5u l=0.13u
xa1nd a1l d0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* D0 PATH, TRANSPARENT HIGH
xa2pd a2h a1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the first latch
xa2pc a2 ckb a2h vdd sg13_lv_pmos w=1u l=0.13u
xa2nc a2 ck a2l vss sg13_lv_nmos w=0.5u l=0.13u
xa2nd a2l a1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* D1 PATH, INPUT INVERTER
* One extra inversion because the d1 path has three inverting latches against two.
xb0p b0 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ loads only the next latch
xb0n b0 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* D1 PATH, TRANSPARENT LOW
xb1pd b1h b0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the d0 path
xb1pc b1 ck b1h vdd sg13_lv_pmos w=1u l=0.13u
xb1nc b1 ckb b1l vss sg13_lv_nmos w=0.5u l=0.13u
xb1nd b1l b0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* D1 PATH, TRANSPARENT HIGH
xb2pd b2h b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2pc b2 ckb b2h vdd sg13_lv_pmos w=1u l=0.13u
xb2nc b2 ck b2l vss sg13_lv_nmos w=0.5u l=0.13u
xb2nd b2l b1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* D1 PATH, TRANSPARENT LOW
xb3pd b3h b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb3pc b3 ck b3h vdd sg13_lv_pmos w=1u l=0.13u
xb3nc b3 ckb b3l vss sg13_lv_nmos w=0.5u l=0.13u
xb3nd b3l b2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* MUX, D0 WHILE CK LOW
xmapd mah a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ clocked inverters set the output edge, sized for 1.25 Gb/s
xmapc y ck mah vdd sg13_lv_pmos w=1.6u l=0.13u
xmanc y ckb mal vss sg13_lv_nmos w=0.8u l=0.13u
xmand mal a2 vss vss sg13_lv_nmos w=0.8u l=0.13u

* MUX, D1 WHILE CK HIGH
xmbpd mbh b3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ as the d0 side
xmbpc y ckb mbh vdd sg13_lv_pmos w=1.6u l=0.13u
xmbnc y ck mbl vss sg13_lv_nmos w=0.8u l=0.13u
xmbnd mbl b3 vss vss sg13_lv_nmos w=0.8u l=0.13u

* OUTPUT
xqp q y vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives 100 um of wire and the next stage
xqn q y vss vss sg13_lv_nmos w=1u l=0.13u

.ends
