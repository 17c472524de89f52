.subckt sst_driver p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 pre2_m0 pre2_m1 pre2_m2 pre2_m3 pre1_m0 pre1_m1 pre1_m2 pre1_m3 post1_m0 post1_m1 post1_m2 post1_m3 post2_m0 post2_m1 post2_m2 post2_m3 post2_m4
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe txp txn vdd vss

* PRE2
xspre2_0 p0 p2 n0 n2 pre2_m0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre2_0p gpre2_0n cpre2_0_0 cpre2_0_1 cpre2_0_2 cpre2_0_3 cpre2_0_4 cpre2_0_5 oeb_pre2_0 vdd vss seg_select weight=1
xupre2_0 gpre2_0p gpre2_0n cpre2_0_0 cpre2_0_1 cpre2_0_2 cpre2_0_3 cpre2_0_4 cpre2_0_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre2_0 txp txn vdd vss sst_unit weight=1
xspre2_1 p0 p2 n0 n2 pre2_m1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre2_1p gpre2_1n cpre2_1_0 cpre2_1_1 cpre2_1_2 cpre2_1_3 cpre2_1_4 cpre2_1_5 oeb_pre2_1 vdd vss seg_select weight=2
xupre2_1 gpre2_1p gpre2_1n cpre2_1_0 cpre2_1_1 cpre2_1_2 cpre2_1_3 cpre2_1_4 cpre2_1_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre2_1 txp txn vdd vss sst_unit weight=2
xspre2_2 p0 p2 n0 n2 pre2_m2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre2_2p gpre2_2n cpre2_2_0 cpre2_2_1 cpre2_2_2 cpre2_2_3 cpre2_2_4 cpre2_2_5 oeb_pre2_2 vdd vss seg_select weight=4
xupre2_2 gpre2_2p gpre2_2n cpre2_2_0 cpre2_2_1 cpre2_2_2 cpre2_2_3 cpre2_2_4 cpre2_2_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre2_2 txp txn vdd vss sst_unit weight=4
xspre2_3 p0 p2 n0 n2 pre2_m3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre2_3p gpre2_3n cpre2_3_0 cpre2_3_1 cpre2_3_2 cpre2_3_3 cpre2_3_4 cpre2_3_5 oeb_pre2_3 vdd vss seg_select weight=8
xupre2_3 gpre2_3p gpre2_3n cpre2_3_0 cpre2_3_1 cpre2_3_2 cpre2_3_3 cpre2_3_4 cpre2_3_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre2_3 txp txn vdd vss sst_unit weight=8

* PRE1
xspre1_0 p1 p2 n1 n2 pre1_m0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre1_0p gpre1_0n cpre1_0_0 cpre1_0_1 cpre1_0_2 cpre1_0_3 cpre1_0_4 cpre1_0_5 oeb_pre1_0 vdd vss seg_select weight=1
xupre1_0 gpre1_0p gpre1_0n cpre1_0_0 cpre1_0_1 cpre1_0_2 cpre1_0_3 cpre1_0_4 cpre1_0_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre1_0 txp txn vdd vss sst_unit weight=1
xspre1_1 p1 p2 n1 n2 pre1_m1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre1_1p gpre1_1n cpre1_1_0 cpre1_1_1 cpre1_1_2 cpre1_1_3 cpre1_1_4 cpre1_1_5 oeb_pre1_1 vdd vss seg_select weight=2
xupre1_1 gpre1_1p gpre1_1n cpre1_1_0 cpre1_1_1 cpre1_1_2 cpre1_1_3 cpre1_1_4 cpre1_1_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre1_1 txp txn vdd vss sst_unit weight=2
xspre1_2 p1 p2 n1 n2 pre1_m2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre1_2p gpre1_2n cpre1_2_0 cpre1_2_1 cpre1_2_2 cpre1_2_3 cpre1_2_4 cpre1_2_5 oeb_pre1_2 vdd vss seg_select weight=4
xupre1_2 gpre1_2p gpre1_2n cpre1_2_0 cpre1_2_1 cpre1_2_2 cpre1_2_3 cpre1_2_4 cpre1_2_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre1_2 txp txn vdd vss sst_unit weight=4
xspre1_3 p1 p2 n1 n2 pre1_m3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpre1_3p gpre1_3n cpre1_3_0 cpre1_3_1 cpre1_3_2 cpre1_3_3 cpre1_3_4 cpre1_3_5 oeb_pre1_3 vdd vss seg_select weight=8
xupre1_3 gpre1_3p gpre1_3n cpre1_3_0 cpre1_3_1 cpre1_3_2 cpre1_3_3 cpre1_3_4 cpre1_3_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_pre1_3 txp txn vdd vss sst_unit weight=8

* MAIN
* The main segment always carries main, so its select is tied high.
xsmain p2 p2 n2 n2 vdd zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gmainp gmainn cmain_0 cmain_1 cmain_2 cmain_3 cmain_4 cmain_5 oeb_main vdd vss seg_select weight=8
xumain gmainp gmainn cmain_0 cmain_1 cmain_2 cmain_3 cmain_4 cmain_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_main txp txn vdd vss sst_unit weight=8

* POST1
xspost1_0 p3 p2 n3 n2 post1_m0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost1_0p gpost1_0n cpost1_0_0 cpost1_0_1 cpost1_0_2 cpost1_0_3 cpost1_0_4 cpost1_0_5 oeb_post1_0 vdd vss seg_select weight=1
xupost1_0 gpost1_0p gpost1_0n cpost1_0_0 cpost1_0_1 cpost1_0_2 cpost1_0_3 cpost1_0_4 cpost1_0_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post1_0 txp txn vdd vss sst_unit weight=1
xspost1_1 p3 p2 n3 n2 post1_m1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost1_1p gpost1_1n cpost1_1_0 cpost1_1_1 cpost1_1_2 cpost1_1_3 cpost1_1_4 cpost1_1_5 oeb_post1_1 vdd vss seg_select weight=2
xupost1_1 gpost1_1p gpost1_1n cpost1_1_0 cpost1_1_1 cpost1_1_2 cpost1_1_3 cpost1_1_4 cpost1_1_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post1_1 txp txn vdd vss sst_unit weight=2
xspost1_2 p3 p2 n3 n2 post1_m2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost1_2p gpost1_2n cpost1_2_0 cpost1_2_1 cpost1_2_2 cpost1_2_3 cpost1_2_4 cpost1_2_5 oeb_post1_2 vdd vss seg_select weight=4
xupost1_2 gpost1_2p gpost1_2n cpost1_2_0 cpost1_2_1 cpost1_2_2 cpost1_2_3 cpost1_2_4 cpost1_2_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post1_2 txp txn vdd vss sst_unit weight=4
xspost1_3 p3 p2 n3 n2 post1_m3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost1_3p gpost1_3n cpost1_3_0 cpost1_3_1 cpost1_3_2 cpost1_3_3 cpost1_3_4 cpost1_3_5 oeb_post1_3 vdd vss seg_select weight=8
xupost1_3 gpost1_3p gpost1_3n cpost1_3_0 cpost1_3_1 cpost1_3_2 cpost1_3_3 cpost1_3_4 cpost1_3_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post1_3 txp txn vdd vss sst_unit weight=8

* POST2
xspost2_0 p4 p2 n4 n2 post2_m0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost2_0p gpost2_0n cpost2_0_0 cpost2_0_1 cpost2_0_2 cpost2_0_3 cpost2_0_4 cpost2_0_5 oeb_post2_0 vdd vss seg_select weight=1
xupost2_0 gpost2_0p gpost2_0n cpost2_0_0 cpost2_0_1 cpost2_0_2 cpost2_0_3 cpost2_0_4 cpost2_0_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post2_0 txp txn vdd vss sst_unit weight=1
xspost2_1 p4 p2 n4 n2 post2_m1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost2_1p gpost2_1n cpost2_1_0 cpost2_1_1 cpost2_1_2 cpost2_1_3 cpost2_1_4 cpost2_1_5 oeb_post2_1 vdd vss seg_select weight=2
xupost2_1 gpost2_1p gpost2_1n cpost2_1_0 cpost2_1_1 cpost2_1_2 cpost2_1_3 cpost2_1_4 cpost2_1_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post2_1 txp txn vdd vss sst_unit weight=2
xspost2_2 p4 p2 n4 n2 post2_m2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost2_2p gpost2_2n cpost2_2_0 cpost2_2_1 cpost2_2_2 cpost2_2_3 cpost2_2_4 cpost2_2_5 oeb_post2_2 vdd vss seg_select weight=4
xupost2_2 gpost2_2p gpost2_2n cpost2_2_0 cpost2_2_1 cpost2_2_2 cpost2_2_3 cpost2_2_4 cpost2_2_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post2_2 txp txn vdd vss sst_unit weight=4
xspost2_3 p4 p2 n4 n2 post2_m3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost2_3p gpost2_3n cpost2_3_0 cpost2_3_1 cpost2_3_2 cpost2_3_3 cpost2_3_4 cpost2_3_5 oeb_post2_3 vdd vss seg_select weight=8
xupost2_3 gpost2_3p gpost2_3n cpost2_3_0 cpost2_3_1 cpost2_3_2 cpost2_3_3 cpost2_3_4 cpost2_3_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post2_3 txp txn vdd vss sst_unit weight=8
xspost2_4 p4 p2 n4 n2 post2_m4 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe gpost2_4p gpost2_4n cpost2_4_0 cpost2_4_1 cpost2_4_2 cpost2_4_3 cpost2_4_4 cpost2_4_5 oeb_post2_4 vdd vss seg_select weight=16
xupost2_4 gpost2_4p gpost2_4n cpost2_4_0 cpost2_4_1 cpost2_4_2 cpost2_4_3 cpost2_4_4 cpost2_4_5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb_post2_4 txp txn vdd vss sst_unit weight=16

.ends
