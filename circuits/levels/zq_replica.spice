.subckt zq_replica zqd zqu zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 cal_en vdd vss

* Three driver segments of weights 16, 4 and 1 are both replicas: their txp halves hold a low level
* on zqd (pull-down replica) and their txn halves a high level on zqu (pull-up replica). This is exactly
* how a driver segment carries a held bit, so each shared trim and enable switch carries one replica
* current, as in the driver, and every branch is one of the driver's own drawn sizes with its trim
* gating. 21 units of 4.2 kOhm make 200 Ohm, which sits at vdd/4 against the board's 600 Ohm, the
* driver's own drop. The units are the drawn leaves, so the replica holds no schematic of its own
* for them.

* ENABLE, HELD LEVEL AND TRIM GATES
xdrive cal_en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 oeb gdown cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 vdd vss zq_drive

* WIRES
xwo oeb vss cparasitic c=17.2f $ 2 um and 4 um a unit
xwg gdown vss cparasitic c=17.2f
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
