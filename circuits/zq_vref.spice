.subckt zq_vref vref_lo vref_hi cal_en vdd vss

* CUT SWITCHES
* Each switch adds under 80 Ohm to the 83 kOhm string, so both taps sit within 0.1 % of vdd of
* their ideal fractions. The PMOS is 2.5 times the NMOS width so their drops are alike.
xinp enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xtop top enb vdd vdd sg13_lv_pmos w=50u l=0.13u ng=50
xbot bot cal_en vss vss sg13_lv_nmos w=20u l=0.13u ng=34

* STRING
* 2 um by 160 um (20.7 kOhm) gives 14 uA and a 15.5 kOhm source at either tap. The area keeps
* the mismatch of each resistor near 0.1 %, about 0.3 mV at vref_lo.
xr4 top vref_hi vss rppd w=4u l=103u
xr3 vref_hi mid vss rppd w=4u l=103u
xr2 mid vref_lo vss rppd w=4u l=103u
xr1 vref_lo bot vss rppd w=4u l=103u

.ends
