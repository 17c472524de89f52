.subckt predrv_tap in inb outp outn vdd vss units=15

* Each output carries 20 fF of wire and the input of every segment of the tap, whatever the code, so
* both stages follow units + 21 and the 15-unit and 31-unit taps keep the same fanout. The scale sets
* the side taps into main's slot, which the faster select edges of clk_buf moved about 3 ps earlier.

* The txp leg's last stage is 0.5 % weaker in its pmos and stronger in its nmos, and the txn leg the
* other way, which makes the pad pulse of a high mux output about 1 ps shorter. At slow the pad level
* that the idle taps hold makes a side tap's pulse up to 9 ps long in one mode and as short in the
* other, and this skew sets the two modes either side of the target.

* TXP LEG
xp1p mp in vdd vdd sg13_lv_pmos w={0.0323u*(units+21)} l=0.13u $ fanout of about 3.5 into the last stage
xp1n mp in vss vss sg13_lv_nmos w={0.0162u*(units+21)} l=0.13u
xp2p outp mp vdd vdd sg13_lv_pmos w={0.11338u*(units+21)} l=0.13u $ fanout of about 5 into wire and segments
xp2n outp mp vss vss sg13_lv_nmos w={0.05759u*(units+21)} l=0.13u

* TXN LEG
xn1p mn inb vdd vdd sg13_lv_pmos w={0.0323u*(units+21)} l=0.13u $ as the txp leg
xn1n mn inb vss vss sg13_lv_nmos w={0.0162u*(units+21)} l=0.13u
xn2p outn mn vdd vdd sg13_lv_pmos w={0.11452u*(units+21)} l=0.13u $ the txp leg's skew mirrored
xn2n outn mn vss vss sg13_lv_nmos w={0.05701u*(units+21)} l=0.13u

.ends
