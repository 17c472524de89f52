.subckt clk_buf in out outb vdd vss

* out comes through an always-on pass gate and two inverters, outb through three inverters, so the
* two paths have the same number of stages. A latch of cross-coupled inverters between the second
* stages pulls them into step. The pass gate, and the second stage that switches on its slow edge,
* run near their threshold, so out's path slows at cold against outb's. The latch is therefore
* about half the second stage, strong enough to hold the crossing within 1.1 ps from -20 to 105 C.
* Devices wider than 2 um are drawn in fingers, because the kit's model makes one wide finger much
* slower than the same width in fingers at the slow corner.

* SPLIT
x1p a1 in vdd vdd sg13_lv_pmos w=4.26u l=0.13u ng=3 $ 0.93 times the nmos, sets outb against out when in falls
x1n a1 in vss vss sg13_lv_nmos w=4.605u l=0.13u ng=3 $ fanout of about 2.5 into the second stage, sets outb against out when in rises
xtn b1 vdd in vss sg13_lv_nmos w=2.77u l=0.13u ng=2 $ sets the pass gate's delay against the inverter's
xtp b1 vss in vdd sg13_lv_pmos w=3.38u l=0.13u ng=2 $ 1.22 times the nmos, sets out's high time in the driver's single select pulses

* SECOND STAGE
* The pass gate's path is weighted to its pmos and the inverter's path to its nmos, which sets the
* two edges of the crossing against each other under the latch.
x2ap a2 a1 vdd vdd sg13_lv_pmos w=12.005u l=0.13u ng=7 $ 1.23 times the nmos
x2an a2 a1 vss vss sg13_lv_nmos w=9.775u l=0.13u ng=5 $ fanout of about 2.7 into the output stage and the latch
x2bp b2 b1 vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=8 $ 2.03 times the nmos
x2bn b2 b1 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 $ fanout of about 2.7, as the inverter path

* PHASE LATCH
xlap b2 a2 vdd vdd sg13_lv_pmos w=6.65u l=0.13u ng=5 $ half the second stage's pmos, 4.02 let out drift 1 ps against outb from 105 to -20 C
xlan b2 a2 vss vss sg13_lv_nmos w=5.49u l=0.13u ng=3 $ 0.65 of the second stage's nmos, 3.08 before
xlbp a2 b2 vdd vdd sg13_lv_pmos w=6.65u l=0.13u ng=5 $ as the other side
xlbn a2 b2 vss vss sg13_lv_nmos w=5.49u l=0.13u ng=3

* OUTPUTS
* Each output carries up to seven latches or three muxes and 30 fF of spine. Their clock devices
* load out and outb unequally and kick them with the data, and the output stage is wide enough that
* this moves the crossing by 1.5 ps or less.
x3bp out b2 vdd vdd sg13_lv_pmos w=30.56u l=0.13u ng=15 $ 1.91 times the nmos, duty error -2.2 to -0.4 ps over the corners
x3bn out b2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 20-80 % edge of 27 ps at slow into 60 fF
x3ap outb a2 vdd vdd sg13_lv_pmos w=30.56u l=0.13u ng=15 $ as out
x3an outb a2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends
