.subckt seg_select tap main tapn mainn sel zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
+ oe gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 oeb vdd vss weight=1

* One select serves the txp and txn halves of a segment (tap and main for txp, tapn and mainn for
* txn). gp and gn drive both the pull-up and the pull-down data switches of their half, so the pad
* follows the selected input.

* STATIC CONTROLS
xsp selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsn selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xop oeb oe vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xon oeb oe vss vss sg13_lv_nmos w=0.15u l=0.13u
xwo oeb vss cparasitic c=0.4f $ 2 um to the unit

* PULL-UP TRIM GATES
* The pull-up trim switches are PMOS and turn on for a set bit, so zpu is inverted here.
xc0p cpu0 zpu0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc0n cpu0 zpu0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc1p cpu1 zpu1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1n cpu1 zpu1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc2p cpu2 zpu2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2n cpu2 zpu2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc3p cpu3 zpu3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc3n cpu3 zpu3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc4p cpu4 zpu4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc4n cpu4 zpu4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc5p cpu5 zpu5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5n cpu5 zpu5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* CODE WIRES TO THE UNIT
xw0 cpu0 vss cparasitic c=0.4f $ 2 um each
xw1 cpu1 vss cparasitic c=0.4f
xw2 cpu2 vss cparasitic c=0.4f
xw3 cpu3 vss cparasitic c=0.4f
xw4 cpu4 vss cparasitic c=0.4f
xw5 cpu5 vss cparasitic c=0.4f
xv0 zpd0 vss cparasitic c=0.4f
xv1 zpd1 vss cparasitic c=0.4f
xv2 zpd2 vss cparasitic c=0.4f
xv3 zpd3 vss cparasitic c=0.4f
xv4 zpd4 vss cparasitic c=0.4f
xv5 zpd5 vss cparasitic c=0.4f

* DRIVE
* The small segments carry more gate than their weight, because the trim switches of a unit keep
* their minimum widths, and a small unit reaches the pad later through its long trim resistors. The
* drive of each weight is set so that all five weights cross at the pad within 3 ps at every corner.
.param drive={weight<1.5 ? 3.5 : weight<3 ? 4.2 : weight<6 ? 5.8 : weight<12 ? 8 : 14}

* TXP HALF
* A tristate inverter on each input, then the gate driver. The inputs see the same gate whatever the
* select, so a predriver's load does not change with the code. gp must be the complement of tap,
* so this half takes tapn and mainn. The data device sits at the supply and the static select at
* the output, so the idle input does not couple into xp.
xtpd tph tapn vdd vdd sg13_lv_pmos w={0.54u*drive} l=0.13u $ fanout of about 3.5 into the gate driver
xtps xp selb tph vdd sg13_lv_pmos w={1.08u*drive} l=0.13u $ twice the data device, static
xtnd tnl tapn vss vss sg13_lv_nmos w={0.27u*drive} l=0.13u
xtns xp sel tnl vss sg13_lv_nmos w={0.54u*drive} l=0.13u
xmpd mph mainn vdd vdd sg13_lv_pmos w={0.54u*drive} l=0.13u
xmps xp sel mph vdd sg13_lv_pmos w={1.08u*drive} l=0.13u
xmnd mnl mainn vss vss sg13_lv_nmos w={0.27u*drive} l=0.13u
xmns xp selb mnl vss sg13_lv_nmos w={0.54u*drive} l=0.13u
xgpp gp xp vdd vdd sg13_lv_pmos w={1.07u*drive} l=0.13u $ fanout of 2.5 into the data switches, for fast gate edges
xgpn gp xp vss vss sg13_lv_nmos w={0.53u*drive} l=0.13u
xwx xp vss cparasitic c=0.2f $ 1 um
xwp gp vss cparasitic c={0.4f+0.8f*weight} $ 2 um and 4 um a unit

* TXN HALF
xtpdn tnh tap vdd vdd sg13_lv_pmos w={0.54u*drive} l=0.13u $ as the txp half, from tap and main
xtpsn xn selb tnh vdd sg13_lv_pmos w={1.08u*drive} l=0.13u
xtndn tnln tap vss vss sg13_lv_nmos w={0.27u*drive} l=0.13u
xtnsn xn sel tnln vss sg13_lv_nmos w={0.54u*drive} l=0.13u
xmpdn mnh main vdd vdd sg13_lv_pmos w={0.54u*drive} l=0.13u
xmpsn xn sel mnh vdd sg13_lv_pmos w={1.08u*drive} l=0.13u
xmndn mnln main vss vss sg13_lv_nmos w={0.27u*drive} l=0.13u
xmnsn xn selb mnln vss sg13_lv_nmos w={0.54u*drive} l=0.13u
xgnp gn xn vdd vdd sg13_lv_pmos w={1.07u*drive} l=0.13u
xgnn gn xn vss vss sg13_lv_nmos w={0.53u*drive} l=0.13u
xwxn xn vss cparasitic c=0.2f
xwn gn vss cparasitic c={0.4f+0.8f*weight}

.ends
