.subckt tap_main de do ck ckb outp outn vdd vss

* Every segment loads its main input whatever its select, so outp and outn carry about 170 fF of
* segment inputs and wire at every tap code.

* Every device carries the finger count it is drawn with (ng). The kit's model makes one wide
* finger far slower than the same width in fingers (a 48 um pmos into 200 fF at slow rose in 91 ps
* as one finger and in 35 ps as ten), so the sizes are set on the drawn fingers. The mux width sets
* main's delay against the side taps, whose final muxes see the same clk_buf edges. The later
* stages balance the rising and falling delays of each output.

* Each mux input is a data inverter that drives y through a pass gate, its data devices at the
* supplies and its clock devices at y. In a clocked inverter with the data devices at y (as in
* tap_side), the idle input, which changes half a phase after the select edge, kicked y through
* their gates while y was still settling, and moved that edge by 7 ps at slow_cold (11 ps on the
* schematic). The node between inverter and pass gate is always driven, so it stores no earlier
* bit either.

* DE WHILE CK HIGH
xepd deb de vdd vdd sg13_lv_pmos w=1.36u l=0.13u ng=2 $ sets main's pad edges at the side taps' mean with the clk_buf edges
xend deb de vss vss sg13_lv_nmos w=0.63u l=0.13u ng=2 $ sets y's fall against its rise over the five corners
xepc y ckb deb vdd sg13_lv_pmos w=1.36u l=0.13u ng=2 $ the data devices' fingers, in the same diffusion
xenc y ck deb vss sg13_lv_nmos w=0.63u l=0.13u ng=2

* DO WHILE CK LOW
xopd dob do vdd vdd sg13_lv_pmos w=1.36u l=0.13u ng=2 $ as the de side
xond dob do vss vss sg13_lv_nmos w=0.63u l=0.13u ng=2
xopc y ck dob vdd sg13_lv_pmos w=1.36u l=0.13u ng=2
xonc y ckb dob vss sg13_lv_nmos w=0.63u l=0.13u ng=2

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=5.34u l=0.13u ng=2 $ drives both first stages and qb
xqn q y vss vss sg13_lv_nmos w=1.94u l=0.13u ng=2
xbp qb q vdd vdd sg13_lv_pmos w=8.62u l=0.13u ng=2 $ wide, so qb rises about as fast as it falls
xbn qb q vss vss sg13_lv_nmos w=2.74u l=0.13u ng=2

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=11.42u l=0.13u ng=2 $ fast mp rise, because the output nmos is the weaker side
xp1n mp q vss vss sg13_lv_nmos w=3.12u l=0.13u ng=2
xp2p outp mp vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10 $ 20-80 % edge about 60 ps at slow into the driver
xp2n outp mp vss vss sg13_lv_nmos w=12.8u l=0.13u ng=10 $ under half the pmos, so outp falls in its slot

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=5.48u l=0.13u ng=2 $ narrower than the txp leg, because qb comes later
xn1n mn qb vss vss sg13_lv_nmos w=3.22u l=0.13u ng=2
xn2p outn mn vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10
xn2n outn mn vss vss sg13_lv_nmos w=18.9u l=0.13u ng=10 $ wider than the txp leg, so the pad falls in its slot

.ends
