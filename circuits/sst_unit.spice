.subckt sst_unit gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn
+ vdd vss weight=1

* The txp and txn halves of one segment share the static trim and enable switches. Their data is
* complementary, so only one half draws current through a shared switch at a time.

* Each leg of a unit is a base branch and six binary trim branches, each with its own rppd (60 %) and
* switches (40 %). Trimming whole branches keeps every step near a = 1.5 % of the base conductance at
* every corner, where trimming the switch alone behind one shared rppd gave steps of 3 % and more.

* BASE BRANCH OF ONE UNIT
.param a=0.015 rr=3568 lr=6.75u lmax=60u wpb=0.98u wnb=0.41u

* SWITCH RESISTANCE
* A switch at 0.1 V behaves as rho (L + dL) / W: 1575 Ohm and dL = 0.033 um for PMOS, 392 Ohm and
* dL = 0.145 um for NMOS, per 0.13 um of L and 1 um of W. Fingers are kept at 0.5 to 1 um (PMOS) and
* 0.3 to 0.6 um (NMOS), where the resistance per width is flat within 3 %, so widths scale exactly.
.param rp1=1975e-6 rn1=829e-6 rsp={rp1/wpb} rsn={rn1/wnb}

* TRIM BRANCH GEOMETRY
* A branch under half the base rppd width keeps the minimum width and grows in length up to lmax
* (about 30 kOhm, 3 fF). The rest of its resistance goes to the static trim switch, never to the data
* switch, so the data gates stay small.
.param g0={1*weight*a} wr0={max(0.5u,0.5u*g0)} lr0={min(lmax,lr/min(1,g0))}
+ def0={rr/g0-rr*lr0/(lr*max(1,g0))}
.param g1={2*weight*a} wr1={max(0.5u,0.5u*g1)} lr1={min(lmax,lr/min(1,g1))}
+ def1={rr/g1-rr*lr1/(lr*max(1,g1))}
.param g2={4*weight*a} wr2={max(0.5u,0.5u*g2)} lr2={min(lmax,lr/min(1,g2))}
+ def2={rr/g2-rr*lr2/(lr*max(1,g2))}
.param g3={8*weight*a} wr3={max(0.5u,0.5u*g3)} lr3={min(lmax,lr/min(1,g3))}
+ def3={rr/g3-rr*lr3/(lr*max(1,g3))}
.param g4={16*weight*a} wr4={max(0.5u,0.5u*g4)} lr4={min(lmax,lr/min(1,g4))}
+ def4={rr/g4-rr*lr4/(lr*max(1,g4))}
.param g5={32*weight*a} wr5={max(0.5u,0.5u*g5)} lr5={min(lmax,lr/min(1,g5))}
+ def5={rr/g5-rr*lr5/(lr*max(1,g5))}

* TRIM SWITCH GEOMETRY
* The data switch takes 3/4 of the branch switch resistance or less; the static trim switch takes the
* rest, with a longer L once it would fall under 0.5 um.
.param tp0={rsp/g0+def0} wdp0={max(0.5u,rp1/(0.75*tp0))} rcp0={tp0-rp1/wdp0}
+ wcp0={max(0.5u,rp1/rcp0)} lcp0={rp1/rcp0>=0.5u?0.13u:rcp0*0.13u/3150-0.033u}
.param tn0={rsn/g0+def0} wdn0={max(0.3u,rn1/(0.75*tn0))} rcn0={tn0-rn1/wdn0}
+ wcn0={max(0.5u,rn1/rcn0)} lcn0={rn1/rcn0>=0.5u?0.13u:rcn0*0.13u/784-0.145u}
.param tp1={rsp/g1+def1} wdp1={max(0.5u,rp1/(0.75*tp1))} rcp1={tp1-rp1/wdp1}
+ wcp1={max(0.5u,rp1/rcp1)} lcp1={rp1/rcp1>=0.5u?0.13u:rcp1*0.13u/3150-0.033u}
.param tn1={rsn/g1+def1} wdn1={max(0.3u,rn1/(0.75*tn1))} rcn1={tn1-rn1/wdn1}
+ wcn1={max(0.5u,rn1/rcn1)} lcn1={rn1/rcn1>=0.5u?0.13u:rcn1*0.13u/784-0.145u}
.param tp2={rsp/g2+def2} wdp2={max(0.5u,rp1/(0.75*tp2))} rcp2={tp2-rp1/wdp2}
+ wcp2={max(0.5u,rp1/rcp2)} lcp2={rp1/rcp2>=0.5u?0.13u:rcp2*0.13u/3150-0.033u}
.param tn2={rsn/g2+def2} wdn2={max(0.3u,rn1/(0.75*tn2))} rcn2={tn2-rn1/wdn2}
+ wcn2={max(0.5u,rn1/rcn2)} lcn2={rn1/rcn2>=0.5u?0.13u:rcn2*0.13u/784-0.145u}
.param tp3={rsp/g3+def3} wdp3={max(0.5u,rp1/(0.75*tp3))} rcp3={tp3-rp1/wdp3}
+ wcp3={max(0.5u,rp1/rcp3)} lcp3={rp1/rcp3>=0.5u?0.13u:rcp3*0.13u/3150-0.033u}
.param tn3={rsn/g3+def3} wdn3={max(0.3u,rn1/(0.75*tn3))} rcn3={tn3-rn1/wdn3}
+ wcn3={max(0.5u,rn1/rcn3)} lcn3={rn1/rcn3>=0.5u?0.13u:rcn3*0.13u/784-0.145u}
.param tp4={rsp/g4+def4} wdp4={max(0.5u,rp1/(0.75*tp4))} rcp4={tp4-rp1/wdp4}
+ wcp4={max(0.5u,rp1/rcp4)} lcp4={rp1/rcp4>=0.5u?0.13u:rcp4*0.13u/3150-0.033u}
.param tn4={rsn/g4+def4} wdn4={max(0.3u,rn1/(0.75*tn4))} rcn4={tn4-rn1/wdn4}
+ wcn4={max(0.5u,rn1/rcn4)} lcn4={rn1/rcn4>=0.5u?0.13u:rcn4*0.13u/784-0.145u}
.param tp5={rsp/g5+def5} wdp5={max(0.5u,rp1/(0.75*tp5))} rcp5={tp5-rp1/wdp5}
+ wcp5={max(0.5u,rp1/rcp5)} lcp5={rp1/rcp5>=0.5u?0.13u:rcp5*0.13u/3150-0.033u}
.param tn5={rsn/g5+def5} wdn5={max(0.3u,rn1/(0.75*tn5))} rcn5={tn5-rn1/wdn5}
+ wcn5={max(0.5u,rn1/rcn5)} lcn5={rn1/rcn5>=0.5u?0.13u:rcn5*0.13u/784-0.145u}

* ENABLE
* Static and 32 times the base switch, so the shared drop stays near 1 % of the unit.
xpoe vp oeb vdd vdd sg13_lv_pmos w={32*wpb*weight} l=0.13u ng={ceil(32*wpb*weight/1u)}
xnoe vn oe vss vss sg13_lv_nmos w={32*wnb*weight} l=0.13u ng={ceil(32*wnb*weight/0.6u)}

* TRIM SWITCHES
xpc0 up0 cpu0 vp vdd sg13_lv_pmos w={wcp0} l={lcp0} ng={ceil(wcp0/1u)}
xpc1 up1 cpu1 vp vdd sg13_lv_pmos w={wcp1} l={lcp1} ng={ceil(wcp1/1u)}
xpc2 up2 cpu2 vp vdd sg13_lv_pmos w={wcp2} l={lcp2} ng={ceil(wcp2/1u)}
xpc3 up3 cpu3 vp vdd sg13_lv_pmos w={wcp3} l={lcp3} ng={ceil(wcp3/1u)}
xpc4 up4 cpu4 vp vdd sg13_lv_pmos w={wcp4} l={lcp4} ng={ceil(wcp4/1u)}
xpc5 up5 cpu5 vp vdd sg13_lv_pmos w={wcp5} l={lcp5} ng={ceil(wcp5/1u)}
xnc0 dn0 zpd0 vn vss sg13_lv_nmos w={wcn0} l={lcn0} ng={ceil(wcn0/0.6u)}
xnc1 dn1 zpd1 vn vss sg13_lv_nmos w={wcn1} l={lcn1} ng={ceil(wcn1/0.6u)}
xnc2 dn2 zpd2 vn vss sg13_lv_nmos w={wcn2} l={lcn2} ng={ceil(wcn2/0.6u)}
xnc3 dn3 zpd3 vn vss sg13_lv_nmos w={wcn3} l={lcn3} ng={ceil(wcn3/0.6u)}
xnc4 dn4 zpd4 vn vss sg13_lv_nmos w={wcn4} l={lcn4} ng={ceil(wcn4/0.6u)}
xnc5 dn5 zpd5 vn vss sg13_lv_nmos w={wcn5} l={lcn5} ng={ceil(wcn5/0.6u)}

* TXP HALF
xppb pb gp vp vdd sg13_lv_pmos w={wpb*weight} l=0.13u ng={ceil(wpb*weight/1u)}
xnpb pb gp vn vss sg13_lv_nmos w={wnb*weight} l=0.13u ng={ceil(wnb*weight/0.6u)}
xrpb pb padp vss rppd w={0.5u*weight} l={lr}
xpp0 p0 gp up0 vdd sg13_lv_pmos w={wdp0} l=0.13u ng={ceil(wdp0/1u)}
xnp0 p0 gp dn0 vss sg13_lv_nmos w={wdn0} l=0.13u ng={ceil(wdn0/0.6u)}
xrp0 p0 padp vss rppd w={wr0} l={lr0}
xpp1 p1 gp up1 vdd sg13_lv_pmos w={wdp1} l=0.13u ng={ceil(wdp1/1u)}
xnp1 p1 gp dn1 vss sg13_lv_nmos w={wdn1} l=0.13u ng={ceil(wdn1/0.6u)}
xrp1 p1 padp vss rppd w={wr1} l={lr1}
xpp2 p2 gp up2 vdd sg13_lv_pmos w={wdp2} l=0.13u ng={ceil(wdp2/1u)}
xnp2 p2 gp dn2 vss sg13_lv_nmos w={wdn2} l=0.13u ng={ceil(wdn2/0.6u)}
xrp2 p2 padp vss rppd w={wr2} l={lr2}
xpp3 p3 gp up3 vdd sg13_lv_pmos w={wdp3} l=0.13u ng={ceil(wdp3/1u)}
xnp3 p3 gp dn3 vss sg13_lv_nmos w={wdn3} l=0.13u ng={ceil(wdn3/0.6u)}
xrp3 p3 padp vss rppd w={wr3} l={lr3}
xpp4 p4 gp up4 vdd sg13_lv_pmos w={wdp4} l=0.13u ng={ceil(wdp4/1u)}
xnp4 p4 gp dn4 vss sg13_lv_nmos w={wdn4} l=0.13u ng={ceil(wdn4/0.6u)}
xrp4 p4 padp vss rppd w={wr4} l={lr4}
xpp5 p5 gp up5 vdd sg13_lv_pmos w={wdp5} l=0.13u ng={ceil(wdp5/1u)}
xnp5 p5 gp dn5 vss sg13_lv_nmos w={wdn5} l=0.13u ng={ceil(wdn5/0.6u)}
xrp5 p5 padp vss rppd w={wr5} l={lr5}
xwp padp vss cparasitic c={0.8f*weight} $ output strap, 4 um a unit

* TXN HALF
xpnb nb gn vp vdd sg13_lv_pmos w={wpb*weight} l=0.13u ng={ceil(wpb*weight/1u)}
xnnb nb gn vn vss sg13_lv_nmos w={wnb*weight} l=0.13u ng={ceil(wnb*weight/0.6u)}
xrnb nb padn vss rppd w={0.5u*weight} l={lr}
xpn0 n0 gn up0 vdd sg13_lv_pmos w={wdp0} l=0.13u ng={ceil(wdp0/1u)}
xnn0 n0 gn dn0 vss sg13_lv_nmos w={wdn0} l=0.13u ng={ceil(wdn0/0.6u)}
xrn0 n0 padn vss rppd w={wr0} l={lr0}
xpn1 n1 gn up1 vdd sg13_lv_pmos w={wdp1} l=0.13u ng={ceil(wdp1/1u)}
xnn1 n1 gn dn1 vss sg13_lv_nmos w={wdn1} l=0.13u ng={ceil(wdn1/0.6u)}
xrn1 n1 padn vss rppd w={wr1} l={lr1}
xpn2 n2 gn up2 vdd sg13_lv_pmos w={wdp2} l=0.13u ng={ceil(wdp2/1u)}
xnn2 n2 gn dn2 vss sg13_lv_nmos w={wdn2} l=0.13u ng={ceil(wdn2/0.6u)}
xrn2 n2 padn vss rppd w={wr2} l={lr2}
xpn3 n3 gn up3 vdd sg13_lv_pmos w={wdp3} l=0.13u ng={ceil(wdp3/1u)}
xnn3 n3 gn dn3 vss sg13_lv_nmos w={wdn3} l=0.13u ng={ceil(wdn3/0.6u)}
xrn3 n3 padn vss rppd w={wr3} l={lr3}
xpn4 n4 gn up4 vdd sg13_lv_pmos w={wdp4} l=0.13u ng={ceil(wdp4/1u)}
xnn4 n4 gn dn4 vss sg13_lv_nmos w={wdn4} l=0.13u ng={ceil(wdn4/0.6u)}
xrn4 n4 padn vss rppd w={wr4} l={lr4}
xpn5 n5 gn up5 vdd sg13_lv_pmos w={wdp5} l=0.13u ng={ceil(wdp5/1u)}
xnn5 n5 gn dn5 vss sg13_lv_nmos w={wdn5} l=0.13u ng={ceil(wdn5/0.6u)}
xrn5 n5 padn vss rppd w={wr5} l={lr5}
xwn padn vss cparasitic c={0.8f*weight} $ output strap, 4 um a unit

.ends
