.subckt predrv_tap in inb outp outn vdd vss units=15

* Each output carries 20 fF of wire and the input of every segment of the tap, whatever the code, so
* both stages follow units + 21 and the 15-unit and 31-unit taps keep the same fanout. The scale sets
* the side taps into main's slot.

* TXP LEG
xp1p mp in vdd vdd sg13_lv_pmos w={0.0308u*(units+21)} l=0.13u $ fanout of about 3.5 into the last stage
xp1n mp in vss vss sg13_lv_nmos w={0.0154u*(units+21)} l=0.13u
xp2p outp mp vdd vdd sg13_lv_pmos w={0.1085u*(units+21)} l=0.13u $ fanout of about 5 into wire and segments
xp2n outp mp vss vss sg13_lv_nmos w={0.0546u*(units+21)} l=0.13u

* TXN LEG
xn1p mn inb vdd vdd sg13_lv_pmos w={0.0308u*(units+21)} l=0.13u $ as the txp leg
xn1n mn inb vss vss sg13_lv_nmos w={0.0154u*(units+21)} l=0.13u
xn2p outn mn vdd vdd sg13_lv_pmos w={0.1085u*(units+21)} l=0.13u
xn2n outn mn vss vss sg13_lv_nmos w={0.0546u*(units+21)} l=0.13u

.ends
