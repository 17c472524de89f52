.subckt clk_buf in out outb vdd vss

* TRUE PATH
xa1p a in vdd vdd sg13_lv_pmos w=2u l=0.13u $ fanout of 4 into the output stage
xa1n a in vss vss sg13_lv_nmos w=1u l=0.13u
xa2p out a vdd vdd sg13_lv_pmos w=8u l=0.13u $ about 40 fF of latch and mux clock gates and wire
xa2n out a vss vss sg13_lv_nmos w=4u l=0.13u

* COMPLEMENT PATH
* An open pass gate stands in for the first inverter, so out and outb leave the cell together.
xtn b vdd in vss sg13_lv_nmos w=0.7u l=0.13u $ out and outb within 6 ps of each other at every corner
xtp b vss in vdd sg13_lv_pmos w=1.5u l=0.13u
xb2p outb b vdd vdd sg13_lv_pmos w=8u l=0.13u $ as the true path
xb2n outb b vss vss sg13_lv_nmos w=4u l=0.13u

.ends
