.subckt predrv_tap in inb outp outn vdd vss units=15

* Widths follow the units the tap can drive (15 for pre2, pre1, post1 and 31 for post2), both
* stages in proportion, so the delay from in to outp stays the same for every tap.

* TXP LEG
xp1p mp in vdd vdd sg13_lv_pmos w={0.08u*units} l=0.13u $ fanout of about 3 into the last stage
xp1n mp in vss vss sg13_lv_nmos w={0.04u*units} l=0.13u
xp2p outp mp vdd vdd sg13_lv_pmos w={0.26u*units} l=0.13u $ fanout of about 4 into 1.5 fF a unit and wire
xp2n outp mp vss vss sg13_lv_nmos w={0.13u*units} l=0.13u

* TXN LEG
xn1p mn inb vdd vdd sg13_lv_pmos w={0.08u*units} l=0.13u $ as the txp leg
xn1n mn inb vss vss sg13_lv_nmos w={0.04u*units} l=0.13u
xn2p outn mn vdd vdd sg13_lv_pmos w={0.26u*units} l=0.13u
xn2n outn mn vss vss sg13_lv_nmos w={0.13u*units} l=0.13u

.ends
