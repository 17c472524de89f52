.subckt clk_buf in out outb vdd vss

* out comes through an always-on pass gate and two inverters, outb through three inverters, so the
* two paths have the same number of stages. A latch of cross-coupled inverters between the second
* stages pulls them into step, which keeps the crossing within 1.5 ps at every corner. Devices
* wider than 2 um are drawn in fingers, because the kit's model makes one wide finger much slower
* than the same width in fingers at the slow corner.

* SPLIT
x1p a1 in vdd vdd sg13_lv_pmos w=3.96u l=0.13u ng=3 $ 1.58 times the nmos, sets outb against out when in falls, 3.86 before the drawn layout put outb 1.5 ps late at slow
x1n a1 in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ fanout of about 2.5 into the second stage
xtn b1 vdd in vss sg13_lv_nmos w=2.26u l=0.13u ng=2 $ sets the pass gate's delay against the inverter's
xtp b1 vss in vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ 1.15 times the nmos, sets outb against out when in rises, 2.5 before the drawn layout put out 2 ps late at slow

* SECOND STAGE
x2ap a2 a1 vdd vdd sg13_lv_pmos w=10.44u l=0.13u ng=6 $ 1.74 times the nmos, equal rise and fall into the output stage
x2an a2 a1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ fanout of about 3 into the output stage and the latch
x2bp b2 b1 vdd vdd sg13_lv_pmos w=10.44u l=0.13u ng=6 $ as the inverter path
x2bn b2 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* PHASE LATCH
xlap b2 a2 vdd vdd sg13_lv_pmos w=4.02u l=0.13u ng=3 $ half the second stage, strong enough to align and weak enough to flip
xlan b2 a2 vss vss sg13_lv_nmos w=3.08u l=0.13u ng=2
xlbp a2 b2 vdd vdd sg13_lv_pmos w=4.02u l=0.13u ng=3 $ as the other side
xlbn a2 b2 vss vss sg13_lv_nmos w=3.08u l=0.13u ng=2

* OUTPUTS
* Each output carries up to seven latches or three muxes and 30 fF of spine. Their clock devices
* load out and outb unequally and kick them with the data, and the output stage is wide enough that
* this moves the crossing by 1.5 ps or less.
x3bp out b2 vdd vdd sg13_lv_pmos w=30.56u l=0.13u ng=15 $ 1.91 times the nmos, duty error -2.1 to -0.3 ps over the corners
x3bn out b2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 20-80 % edge of 27 ps at slow into 60 fF
x3ap outb a2 vdd vdd sg13_lv_pmos w=30.56u l=0.13u ng=15 $ as out
x3an outb a2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends
