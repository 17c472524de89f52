.subckt seg_select8 tap main tapn mainn sel selb gp gn vdd vss

* One select serves the txp and txn halves of a segment (tap and main for txp, tapn and mainn for
* txn). gp and gn drive both the pull-up and the pull-down data switches of their half, so the pad
* follows the selected input. selb comes from the driver's code bus.
* The gp and gn wires to the unit cell's gates are loaded in the level above, and xp and xn
* carry only their drawn wiring.

* DRIVE
* The small segments carry more gate than their weight, because the trim switches of a unit keep
* their minimum widths, and a small unit reaches the pad later through its long trim resistors. The
* drive of each weight is set so that all five weights cross at the pad within 3 ps at every corner.

* PULSE WIDTH
* The data devices of each input are skewed, the pmos wider and the nmos narrower in one half and
* the other way in the other, to set the pad pulse of that input's taps against 400 ps. main's
* skew makes its pulse shorter (4.5 %, about 9 ps at slow). The drawn side taps left a positive
* tap's pulse up to 22 ps short at slow and a negative tap's up to 18 ps long, and the tap skew lengthens
* the positive pulse by about 2.2 ps a percent. The weight-1 segment, which alone carries a tap
* stored at 0, gets the most, and weights 2 and 4 the least, which holds every pulse of both
* stored sets within 10 ps at tt, slow and fast.

* TXP HALF
* A tristate inverter on each input, then the gate driver. The inputs see the same gate whatever the
* select, so a predriver's load does not change with the code. gp must be the complement of tap,
* so this half takes tapn and mainn. The data device sits at the supply and the static select at
* the output, so the idle input does not couple into xp.
xtpd tph tapn vdd vdd sg13_lv_pmos w=4.600u l=0.13u ng=2 $ fanout of about 3.5 into the gate driver
xtps xp selb tph vdd sg13_lv_pmos w=8.640u l=0.13u ng=4 $ twice the data device, static
xtnd tnl tapn vss vss sg13_lv_nmos w=2.020u l=0.13u ng=2
xtns xp sel tnl vss sg13_lv_nmos w=4.320u l=0.13u ng=4
xmpd mph mainn vdd vdd sg13_lv_pmos w=4.120u l=0.13u ng=2
xmps xp sel mph vdd sg13_lv_pmos w=8.640u l=0.13u ng=4
xmnd mnl mainn vss vss sg13_lv_nmos w=2.260u l=0.13u ng=2
xmns xp selb mnl vss sg13_lv_nmos w=4.320u l=0.13u ng=4
xgpp gp xp vdd vdd sg13_lv_pmos w=8.560u l=0.13u ng=4 $ fanout of 2.5 into the data switches, for fast gate edges
xgpn gp xp vss vss sg13_lv_nmos w=4.240u l=0.13u ng=4

* TXN HALF
xtpdn tnh tap vdd vdd sg13_lv_pmos w=4.040u l=0.13u ng=2 $ as the txp half, from tap and main
xtpsn xn selb tnh vdd sg13_lv_pmos w=8.640u l=0.13u ng=4
xtndn tnln tap vss vss sg13_lv_nmos w=2.300u l=0.13u ng=2
xtnsn xn sel tnln vss sg13_lv_nmos w=4.320u l=0.13u ng=4
xmpdn mnh main vdd vdd sg13_lv_pmos w=4.520u l=0.13u ng=2
xmpsn xn sel mnh vdd sg13_lv_pmos w=8.640u l=0.13u ng=4
xmndn mnln main vss vss sg13_lv_nmos w=2.060u l=0.13u ng=2
xmnsn xn selb mnln vss sg13_lv_nmos w=4.320u l=0.13u ng=4
xgnp gn xn vdd vdd sg13_lv_pmos w=8.560u l=0.13u ng=4
xgnn gn xn vss vss sg13_lv_nmos w=4.240u l=0.13u ng=4

.ends
