.subckt sst_unit8 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn
+ vdd vss

* ENABLE
* The txp and txn halves share the enable and trim switches. Their data is complementary, so only
* one half draws current through a shared switch at a time.
xpoe vp oeb vdd vdd sg13_lv_pmos w=251u l=0.13u ng=251 $ 32 times the base switch, about 1 % drop
xnoe vn oe vss vss sg13_lv_nmos w=105u l=0.13u ng=175

* BASE BRANCH
xppb pb gp vp vdd sg13_lv_pmos w=7.84u l=0.13u ng=8 $ 2.0 kOhm a unit, 36 % of the base branch
xnpb pb gp vn vss sg13_lv_nmos w=3.27u l=0.13u ng=6
xrpb pb padp vss rppd w=4u l=6.53u $ 3.3 % shorter than sst_unit1 for the leg match over the corners
xpnb nb gn vp vdd sg13_lv_pmos w=7.84u l=0.13u ng=8
xnnb nb gn vn vss sg13_lv_nmos w=3.27u l=0.13u ng=6
xrnb nb padn vss rppd w=4u l=6.53u

* TRIM BRANCHES
* Branch k has 2^k a of the base conductance (a = 1.5 %). The five weights share one ladder of
* ten drawn branch sizes, so branches 1 to 5 here are drawn as branches 0 to 4 of sst_unit16, and
* branches 0 to 4 as branches 1 to 5 of sst_unit4.

* BRANCH 0
xpc0 up0 cpu0 vp vdd sg13_lv_pmos w=0.5u l=0.495u $ static, minimum width, L for the rest of the switch share
xnc0 dn0 zpd0 vn vss sg13_lv_nmos w=0.5u l=2.19u
xpp0 p0 gp up0 vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum finger
xnp0 p0 gp dn0 vss sg13_lv_nmos w=0.3u l=0.13u
xrp0 p0 padp vss rppd w=0.5u l=56.25u $ 60 % of the branch at minimum width
xpn0 n0 gn up0 vdd sg13_lv_pmos w=0.5u l=0.13u
xnn0 n0 gn dn0 vss sg13_lv_nmos w=0.3u l=0.13u
xrn0 n0 padn vss rppd w=0.5u l=56.25u

* BRANCH 1
xpc1 up1 cpu1 vp vdd sg13_lv_pmos w=0.5u l=0.15u $ static, minimum width, L for the rest of the switch share
xnc1 dn1 zpd1 vn vss sg13_lv_nmos w=0.5u l=0.795u
xpp1 p1 gp up1 vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum finger
xnp1 p1 gp dn1 vss sg13_lv_nmos w=0.3u l=0.13u
xrp1 p1 padp vss rppd w=0.5u l=28.125u $ 60 % of the branch at minimum width
xpn1 n1 gn up1 vdd sg13_lv_pmos w=0.5u l=0.13u
xnn1 n1 gn dn1 vss sg13_lv_nmos w=0.3u l=0.13u
xrn1 n1 padn vss rppd w=0.5u l=28.125u

* BRANCH 2
xpc2 up2 cpu2 vp vdd sg13_lv_pmos w=1.88u l=0.13u ng=2 $ static, a quarter of the switch share
xnc2 dn2 zpd2 vn vss sg13_lv_nmos w=0.57u l=0.13u
xpp2 p2 gp up2 vdd sg13_lv_pmos w=0.625u l=0.13u $ three quarters of the switch share
xnp2 p2 gp dn2 vss sg13_lv_nmos w=0.3u l=0.13u $ minimum finger, the trim switch takes the rest
xrp2 p2 padp vss rppd w=0.5u l=14.065u $ 60 % of the branch at minimum width
xpn2 n2 gn up2 vdd sg13_lv_pmos w=0.625u l=0.13u
xnn2 n2 gn dn2 vss sg13_lv_nmos w=0.3u l=0.13u
xrn2 n2 padn vss rppd w=0.5u l=14.065u

* BRANCH 3
xpc3 up3 cpu3 vp vdd sg13_lv_pmos w=3.76u l=0.13u ng=4 $ static, a quarter of the switch share
xnc3 dn3 zpd3 vn vss sg13_lv_nmos w=1.575u l=0.13u ng=3
xpp3 p3 gp up3 vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 $ three quarters of the switch share
xnp3 p3 gp dn3 vss sg13_lv_nmos w=0.525u l=0.13u
xrp3 p3 padp vss rppd w=0.5u l=7.03u $ 60 % of the branch at minimum width
xpn3 n3 gn up3 vdd sg13_lv_pmos w=1.25u l=0.13u ng=2
xnn3 n3 gn dn3 vss sg13_lv_nmos w=0.525u l=0.13u
xrn3 n3 padn vss rppd w=0.5u l=7.03u

* BRANCH 4
xpc4 up4 cpu4 vp vdd sg13_lv_pmos w=7.52u l=0.13u ng=8 $ static, a quarter of the switch share
xnc4 dn4 zpd4 vn vss sg13_lv_nmos w=3.15u l=0.13u ng=6
xpp4 p4 gp up4 vdd sg13_lv_pmos w=2.505u l=0.13u ng=3 $ three quarters of the switch share
xnp4 p4 gp dn4 vss sg13_lv_nmos w=1.05u l=0.13u ng=2
xrp4 p4 padp vss rppd w=0.96u l=6.75u $ 60 % of the branch at the base length
xpn4 n4 gn up4 vdd sg13_lv_pmos w=2.505u l=0.13u ng=3
xnn4 n4 gn dn4 vss sg13_lv_nmos w=1.05u l=0.13u ng=2
xrn4 n4 padn vss rppd w=0.96u l=6.75u

* BRANCH 5
xpc5 up5 cpu5 vp vdd sg13_lv_pmos w=15.04u l=0.13u ng=16 $ static, a quarter of the switch share
xnc5 dn5 zpd5 vn vss sg13_lv_nmos w=6.325u l=0.13u ng=11
xpp5 p5 gp up5 vdd sg13_lv_pmos w=5.01u l=0.13u ng=6 $ three quarters of the switch share
xnp5 p5 gp dn5 vss sg13_lv_nmos w=2.1u l=0.13u ng=4
xrp5 p5 padp vss rppd w=1.92u l=6.75u $ 60 % of the branch at the base length
xpn5 n5 gn up5 vdd sg13_lv_pmos w=5.01u l=0.13u ng=6
xnn5 n5 gn dn5 vss sg13_lv_nmos w=2.1u l=0.13u ng=4
xrn5 n5 padn vss rppd w=1.92u l=6.75u

.ends
