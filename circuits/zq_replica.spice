.subckt zq_replica zqd zqu zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 cal_en vdd vss

* Three driver segments of weights 16, 4 and 1 are both replicas: their txp halves hold a low level
* on zqd (pull-down replica) and their txn halves a high level on zqu (pull-up replica). This is exactly
* how a driver segment carries a held bit, so each shared trim and enable switch carries one replica
* current, as in the driver, and every branch is one of the driver's own drawn sizes with its trim
* gating. 21 units of 4.2 kOhm make 200 Ohm, which sits at vdd/4 against the board's 600 Ohm, the
* driver's own drop.

* ENABLE AND HELD LEVEL
* cal_en low turns off the enable switches and the data switches of both halves.
xep oeb cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
xen oeb cal_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xgp gdown oeb vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=11 $ seg_select gate driver at weight 21
xgn gdown oeb vss vss sg13_lv_nmos w=5.25u l=0.13u ng=9
xwo oeb vss cparasitic c=17.2f $ 2 um and 4 um a unit
xwg gdown vss cparasitic c=17.2f

* PULL-UP TRIM GATES
* The pull-up trim switches are PMOS and turn on for a set bit, so zpu is inverted here.
xc0p cpu0 zpu0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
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

* CODE WIRES
xw0 cpu0 vss cparasitic c=17.2f $ as oeb, along the three segments
xw1 cpu1 vss cparasitic c=17.2f
xw2 cpu2 vss cparasitic c=17.2f
xw3 cpu3 vss cparasitic c=17.2f
xw4 cpu4 vss cparasitic c=17.2f
xw5 cpu5 vss cparasitic c=17.2f
xv0 zpd0 vss cparasitic c=20f $ 100 um from the driver's code bus
xv1 zpd1 vss cparasitic c=20f
xv2 zpd2 vss cparasitic c=20f
xv3 zpd3 vss cparasitic c=20f
xv4 zpd4 vss cparasitic c=20f
xv5 zpd5 vss cparasitic c=20f
xu0 zpu0 vss cparasitic c=20f
xu1 zpu1 vss cparasitic c=20f
xu2 zpu2 vss cparasitic c=20f
xu3 zpu3 vss cparasitic c=20f
xu4 zpu4 vss cparasitic c=20f
xu5 zpu5 vss cparasitic c=20f

* REPLICA UNITS
* gp high holds the txp half low and gn low holds the txn half high.
xunit16 gdown oeb cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 cal_en oeb zqd zqu vdd vss
+ sst_unit16
xunit4 gdown oeb cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 cal_en oeb zqd zqu vdd vss
+ sst_unit4
xunit1 gdown oeb cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 cal_en oeb zqd zqu vdd vss
+ sst_unit1

.ends
