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

* TXP HALF
xtpn tap sel dp vss sg13_lv_nmos w={max(0.15u,0.15u*weight)} l=0.13u $ 3 ps into the gate driver
xtpp tap selb dp vdd sg13_lv_pmos w={max(0.15u,0.2u*weight)} l=0.13u
xmpn main selb dp vss sg13_lv_nmos w={max(0.15u,0.15u*weight)} l=0.13u
xmpp main sel dp vdd sg13_lv_pmos w={max(0.15u,0.2u*weight)} l=0.13u
xgpp gp dp vdd vdd sg13_lv_pmos w={0.5u*weight} l=0.13u $ fanout of about 5 into the data switches
xgpn gp dp vss vss sg13_lv_nmos w={0.25u*weight} l=0.13u
xwp gp vss cparasitic c={0.4f+0.8f*weight} $ 2 um and 4 um a unit

* TXN HALF
xtnn tapn sel dn vss sg13_lv_nmos w={max(0.15u,0.15u*weight)} l=0.13u $ as the txp half
xtnp tapn selb dn vdd sg13_lv_pmos w={max(0.15u,0.2u*weight)} l=0.13u
xmnn mainn selb dn vss sg13_lv_nmos w={max(0.15u,0.15u*weight)} l=0.13u
xmnp mainn sel dn vdd sg13_lv_pmos w={max(0.15u,0.2u*weight)} l=0.13u
xgnp gn dn vdd vdd sg13_lv_pmos w={0.5u*weight} l=0.13u
xgnn gn dn vss vss sg13_lv_nmos w={0.25u*weight} l=0.13u
xwn gn vss cparasitic c={0.4f+0.8f*weight}

.ends
