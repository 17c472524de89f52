.subckt tap_main de do ck ckb outp outn vdd vss

* Every segment loads its main input whatever its select, so outp and outn carry about 170 fF of
* segment inputs and wire at every tap code.

* Every device carries the finger count it is drawn with (ng). The kit's model makes one wide
* finger far slower than the same width in fingers (a 48 um pmos into 200 fF at slow rose in 91 ps
* as one finger and in 35 ps as ten), so the sizes are set on the drawn fingers. The mux width sets
* main's delay against the side taps, whose final muxes see the same clk_buf edges. The later
* stages balance the rising and falling delays of each output.

* The clock devices sit at the supplies for the reason given in tap_side.

* DE WHILE CK HIGH
xepd y de eh vdd sg13_lv_pmos w=1.78u l=0.13u ng=2 $ puts main's pad edges at the side taps' mean
xepc eh ckb vdd vdd sg13_lv_pmos w=1.78u l=0.13u ng=2
xenc el ck vss vss sg13_lv_nmos w=0.9u l=0.13u ng=2
xend y de el vss sg13_lv_nmos w=0.9u l=0.13u ng=2

* DO WHILE CK LOW
xopd y do oh vdd sg13_lv_pmos w=1.78u l=0.13u ng=2 $ as the de side
xopc oh ck vdd vdd sg13_lv_pmos w=1.78u l=0.13u ng=2
xonc ol ckb vss vss sg13_lv_nmos w=0.9u l=0.13u ng=2
xond y do ol vss sg13_lv_nmos w=0.9u l=0.13u ng=2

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
