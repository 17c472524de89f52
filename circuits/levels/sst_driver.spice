.subckt sst_driver p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 pre2_m0 pre2_m1 pre2_m2 pre2_m3 pre1_m0 pre1_m1 pre1_m2 pre1_m3 post1_m0 post1_m1 post1_m2 post1_m3 post2_m0 post2_m1 post2_m2 post2_m3 post2_m4
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe txp txn vdd vss

* CODE BUS
xcodes zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe
+ pre2_m0 pre2_m1 pre2_m2 pre2_m3 pre1_m0 pre1_m1 pre1_m2 pre1_m3
+ post1_m0 post1_m1 post1_m2 post1_m3 post2_m0 post2_m1 post2_m2 post2_m3 post2_m4
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 oeb pre2_m0b pre2_m1b pre2_m2b pre2_m3b pre1_m0b pre1_m1b pre1_m2b pre1_m3b
+ post1_m0b post1_m1b post1_m2b post1_m3b post2_m0b post2_m1b post2_m2b post2_m3b post2_m4b vdd vss code_bus

* PRE2
xspre2_0 p0 p2 n0 n2 pre2_m0 pre2_m0b gpre2_0p gpre2_0n vdd vss seg_select1
xupre2_0 gpre2_0p gpre2_0n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit1
xspre2_1 p0 p2 n0 n2 pre2_m1 pre2_m1b gpre2_1p gpre2_1n vdd vss seg_select2
xupre2_1 gpre2_1p gpre2_1n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit2
xspre2_2 p0 p2 n0 n2 pre2_m2 pre2_m2b gpre2_2p gpre2_2n vdd vss seg_select4
xupre2_2 gpre2_2p gpre2_2n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit4
xspre2_3 p0 p2 n0 n2 pre2_m3 pre2_m3b gpre2_3p gpre2_3n vdd vss seg_select8
xupre2_3 gpre2_3p gpre2_3n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit8

* PRE1
xspre1_0 p1 p2 n1 n2 pre1_m0 pre1_m0b gpre1_0p gpre1_0n vdd vss seg_select1
xupre1_0 gpre1_0p gpre1_0n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit1
xspre1_1 p1 p2 n1 n2 pre1_m1 pre1_m1b gpre1_1p gpre1_1n vdd vss seg_select2
xupre1_1 gpre1_1p gpre1_1n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit2
xspre1_2 p1 p2 n1 n2 pre1_m2 pre1_m2b gpre1_2p gpre1_2n vdd vss seg_select4
xupre1_2 gpre1_2p gpre1_2n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit4
xspre1_3 p1 p2 n1 n2 pre1_m3 pre1_m3b gpre1_3p gpre1_3n vdd vss seg_select8
xupre1_3 gpre1_3p gpre1_3n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit8

* MAIN
* The main segment always carries main, so its select is tied high.
xsmain p2 p2 n2 n2 vdd vss gmainp gmainn vdd vss seg_select8
xumain gmainp gmainn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit8

* POST1
xspost1_0 p3 p2 n3 n2 post1_m0 post1_m0b gpost1_0p gpost1_0n vdd vss seg_select1
xupost1_0 gpost1_0p gpost1_0n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit1
xspost1_1 p3 p2 n3 n2 post1_m1 post1_m1b gpost1_1p gpost1_1n vdd vss seg_select2
xupost1_1 gpost1_1p gpost1_1n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit2
xspost1_2 p3 p2 n3 n2 post1_m2 post1_m2b gpost1_2p gpost1_2n vdd vss seg_select4
xupost1_2 gpost1_2p gpost1_2n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit4
xspost1_3 p3 p2 n3 n2 post1_m3 post1_m3b gpost1_3p gpost1_3n vdd vss seg_select8
xupost1_3 gpost1_3p gpost1_3n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit8

* POST2
xspost2_0 p4 p2 n4 n2 post2_m0 post2_m0b gpost2_0p gpost2_0n vdd vss seg_select1
xupost2_0 gpost2_0p gpost2_0n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit1
xspost2_1 p4 p2 n4 n2 post2_m1 post2_m1b gpost2_1p gpost2_1n vdd vss seg_select2
xupost2_1 gpost2_1p gpost2_1n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit2
xspost2_2 p4 p2 n4 n2 post2_m2 post2_m2b gpost2_2p gpost2_2n vdd vss seg_select4
xupost2_2 gpost2_2p gpost2_2n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit4
xspost2_3 p4 p2 n4 n2 post2_m3 post2_m3b gpost2_3p gpost2_3n vdd vss seg_select8
xupost2_3 gpost2_3p gpost2_3n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit8
xspost2_4 p4 p2 n4 n2 post2_m4 post2_m4b gpost2_4p gpost2_4n vdd vss seg_select16
xupost2_4 gpost2_4p gpost2_4n cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb txp txn vdd vss sst_unit16
* ESTIMATED WIRES
* The leaves are simulated here as schematics, with the wire estimates they carried before they
* were drawn: 4 um of pad strap a unit and each select's gate pair across its unit. The drawn
* floorplan gives far more (see the layout notes), which the slice does not carry yet.
xwpad_p txp vss cparasitic c=67.2f $ 84 units at 0.8 fF
xwpad_n txn vss cparasitic c=67.2f
xwgate_pre2_0_p gpre2_0p vss cparasitic c=1.2f $ 2 um and 4 um a unit
xwgate_pre2_0_n gpre2_0n vss cparasitic c=1.2f
xwgate_pre2_1_p gpre2_1p vss cparasitic c=2f
xwgate_pre2_1_n gpre2_1n vss cparasitic c=2f
xwgate_pre2_2_p gpre2_2p vss cparasitic c=3.6f
xwgate_pre2_2_n gpre2_2n vss cparasitic c=3.6f
xwgate_pre2_3_p gpre2_3p vss cparasitic c=6.8f
xwgate_pre2_3_n gpre2_3n vss cparasitic c=6.8f
xwgate_pre1_0_p gpre1_0p vss cparasitic c=1.2f
xwgate_pre1_0_n gpre1_0n vss cparasitic c=1.2f
xwgate_pre1_1_p gpre1_1p vss cparasitic c=2f
xwgate_pre1_1_n gpre1_1n vss cparasitic c=2f
xwgate_pre1_2_p gpre1_2p vss cparasitic c=3.6f
xwgate_pre1_2_n gpre1_2n vss cparasitic c=3.6f
xwgate_pre1_3_p gpre1_3p vss cparasitic c=6.8f
xwgate_pre1_3_n gpre1_3n vss cparasitic c=6.8f
xwgate_main_p gmainp vss cparasitic c=6.8f
xwgate_main_n gmainn vss cparasitic c=6.8f
xwgate_post1_0_p gpost1_0p vss cparasitic c=1.2f
xwgate_post1_0_n gpost1_0n vss cparasitic c=1.2f
xwgate_post1_1_p gpost1_1p vss cparasitic c=2f
xwgate_post1_1_n gpost1_1n vss cparasitic c=2f
xwgate_post1_2_p gpost1_2p vss cparasitic c=3.6f
xwgate_post1_2_n gpost1_2n vss cparasitic c=3.6f
xwgate_post1_3_p gpost1_3p vss cparasitic c=6.8f
xwgate_post1_3_n gpost1_3n vss cparasitic c=6.8f
xwgate_post2_0_p gpost2_0p vss cparasitic c=1.2f
xwgate_post2_0_n gpost2_0n vss cparasitic c=1.2f
xwgate_post2_1_p gpost2_1p vss cparasitic c=2f
xwgate_post2_1_n gpost2_1n vss cparasitic c=2f
xwgate_post2_2_p gpost2_2p vss cparasitic c=3.6f
xwgate_post2_2_n gpost2_2n vss cparasitic c=3.6f
xwgate_post2_3_p gpost2_3p vss cparasitic c=6.8f
xwgate_post2_3_n gpost2_3n vss cparasitic c=6.8f
xwgate_post2_4_p gpost2_4p vss cparasitic c=13.2f
xwgate_post2_4_n gpost2_4n vss cparasitic c=13.2f

.ends
