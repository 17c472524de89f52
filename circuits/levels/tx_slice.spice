.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 cki ckib ckq ckqb
+ pre2_m0 pre2_m1 pre2_m2 pre2_m3 pre2_s pre1_m0 pre1_m1 pre1_m2 pre1_m3 pre1_s
+ post1_m0 post1_m1 post1_m2 post1_m3 post1_s post2_m0 post2_m1 post2_m2 post2_m3 post2_m4 post2_s
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe
+ cal_en cal_pu cal_ck cal_out cal_valid zqd zqu txp txn vdd vss

* QUADRATURE CLOCK BUFFERS
xbuffer_i cki ci ci_n vdd vss clk_buf
xbuffer_ib ckib cib cib_n vdd vss clk_buf
xbuffer_q ckq cq cq_n vdd vss clk_buf
xbuffer_qb ckqb cqb cqb_n vdd vss clk_buf

* SERIALIZER
xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 even odd vdd vss ser_8to2

* RETIMER, FINAL MUXES AND PREDRIVERS
xretimer even odd ci ci_n cib cib_n cq cq_n cqb cqb_n pre2_s pre1_s post1_s post2_s
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 vdd vss tap_retimer

* DRIVER
xdriver p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 pre2_m0 pre2_m1 pre2_m2 pre2_m3 pre1_m0 pre1_m1 pre1_m2 pre1_m3
+ post1_m0 post1_m1 post1_m2 post1_m3 post2_m0 post2_m1 post2_m2 post2_m3 post2_m4
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe txp txn vdd vss sst_driver

* IMPEDANCE CALIBRATION
* The replicas take the driver's own trim codes. zqd and zqu are pins to the board resistors.
xreplica zqd zqu zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 cal_en vdd vss zq_replica
xreference vref_lo vref_hi cal_en vdd vss zq_vref
xselector zqd zqu vref_lo vref_hi cal_pu cal_inp cal_inn vdd vss zq_sel
xcomparator cal_inp cal_inn cal_ck cal_out cal_valid vdd vss zq_cmp

* PADS
xpad_p txp vdd vss pad_esd
xpad_n txn vdd vss pad_esd
xpad_zqd zqd vdd vss pad_esd
xpad_zqu zqu vdd vss pad_esd

* WIRE, CLOCK AND DATA PINS
xwcki cki vss cparasitic c=10f $ 50 um from the slice edge to each buffer
xwckib ckib vss cparasitic c=10f
xwckq ckq vss cparasitic c=10f
xwckqb ckqb vss cparasitic c=10f
xwck625 ck625 vss cparasitic c=10f
xwck312 ck312 vss cparasitic c=10f
xwd0 d0 vss cparasitic c=10f
xwd1 d1 vss cparasitic c=10f
xwd2 d2 vss cparasitic c=10f
xwd3 d3 vss cparasitic c=10f
xwd4 d4 vss cparasitic c=10f
xwd5 d5 vss cparasitic c=10f
xwd6 d6 vss cparasitic c=10f
xwd7 d7 vss cparasitic c=10f
xwcal_en cal_en vss cparasitic c=30f $ 150 um to the replicas and the reference
xwcal_pu cal_pu vss cparasitic c=10f
xwcal_ck cal_ck vss cparasitic c=10f
xwcal_out cal_out vss cparasitic c=10f
xwcal_valid cal_valid vss cparasitic c=10f
xwzqd zqd vss cparasitic c=20f $ 100 um from the pad to the selector
xwzqu zqu vss cparasitic c=20f

.ends
