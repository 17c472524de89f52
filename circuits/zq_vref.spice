.subckt zq_vref vref_lo vref_hi cal_en vdd vss

* CUT SWITCHES
* Each switch is under 40 Ohm, which moves either tap by under 0.1 % of vdd from its ideal fraction.
xinp enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xtop top enb vdd vdd sg13_lv_pmos w=50u l=0.13u ng=50 $ 2.5x the NMOS, so the two drops are alike
xbot bot cal_en vss vss sg13_lv_nmos w=20u l=0.13u ng=34

* STRING
* 6.7 kOhm each: 45 uA, and a 5 kOhm source at either tap, which zq_sel copies on the replica side.
* 412 um2 each keeps a resistor's mismatch near 0.15 %, about 0.3 mV at vref_lo.
xr4 top vref_hi vss rppd w=4u l=103u
xr3 vref_hi mid vss rppd w=4u l=103u
xr2 mid vref_lo vss rppd w=4u l=103u
xr1 vref_lo bot vss rppd w=4u l=103u

.ends
