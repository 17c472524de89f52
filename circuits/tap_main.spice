.subckt tap_main de do ck ckb outp outn vdd vss

* Every segment loads its main input whatever its select, so outp and outn carry about 170 fF of
* segment inputs and wire at every tap code.

* Every device carries the finger count it is drawn with (ng). The kit's model makes one wide
* finger far slower than the same width in fingers (a 48 um pmos into 200 fF at slow rose in 91 ps
* as one finger and in 35 ps as ten), so the sizes are set on the drawn fingers. They hold the
* rising and falling delays from the select clock to outp and outn at those of the single-finger
* block that the side taps' timing was matched to, within 7 ps at every corner.

* The clock devices sit at the supplies for the reason given in final_mux.

* DE WHILE CK HIGH
xepd y de eh vdd sg13_lv_pmos w=1.48u l=0.13u ng=2 $ narrow, so main keeps the side taps' delay
xepc eh ckb vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=2
xenc el ck vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xend y de el vss sg13_lv_nmos w=0.74u l=0.13u ng=2

* DO WHILE CK LOW
xopd y do oh vdd sg13_lv_pmos w=1.48u l=0.13u ng=2 $ as the de side
xopc oh ck vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=2
xonc ol ckb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xond y do ol vss sg13_lv_nmos w=0.74u l=0.13u ng=2

* SPLIT
xqp q y vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 $ drives both first stages and qb
xqn q y vss vss sg13_lv_nmos w=1.96u l=0.13u ng=2
xbp qb q vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=2 $ wide, so qb rises about as fast as it falls
xbn qb q vss vss sg13_lv_nmos w=2.72u l=0.13u ng=2

* TXP LEG
xp1p mp q vdd vdd sg13_lv_pmos w=12.24u l=0.13u ng=2 $ fast mp rise, because the output nmos is the weaker side
xp1n mp q vss vss sg13_lv_nmos w=3.1u l=0.13u ng=2
xp2p outp mp vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10 $ 20-80 % edge about 60 ps at slow into the driver
xp2n outp mp vss vss sg13_lv_nmos w=13.2u l=0.13u ng=10 $ under half the pmos, so outp falls in its slot

* TXN LEG
xn1p mn qb vdd vdd sg13_lv_pmos w=5.3u l=0.13u ng=2 $ narrower than the txp leg, because qb comes later
xn1n mn qb vss vss sg13_lv_nmos w=3.22u l=0.13u ng=2
xn2p outn mn vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10
xn2n outn mn vss vss sg13_lv_nmos w=19.6u l=0.13u ng=10 $ wider than the txp leg, so the pad falls in its slot

.ends
