orcfirdriver tap_main: select clock to outp and outn into the main inputs of all 84 driver units

vvdd vdd 0 {vdd}

* SELECT CLOCK AND DATA
* 1.25 GHz and 45 ps edges behind 150 Ohm. outp repeats 0 1 1 0 1 1 0 0 on the bit slots
* (de while ck is high, do while ck is low), so each select edge launches a rise and a fall.
* de and do change half a phase before the edge that passes them.
vck ck_source 0 pulse(0 {vdd} 200p 45p 45p 355p 800p)
vckb ckb_source 0 pulse({vdd} 0 200p 45p 45p 355p 800p)
vde de_source 0 pulse(0 {vdd} 800p 45p 45p 1555p 3200p)
vdo do_source 0 pulse({vdd} 0 1200p 45p 45p 755p 1600p)
rck ck_source ck 150
rckb ckb_source ckb 150
rde de_source de 150
rdo do_source do 150

* DEVICE UNDER TEST
xdut de do ck ckb outp outn vdd 0 tap_main

* WIRE TO THE DRIVER
xwire_p outp 0 cparasitic c=40f
xwire_n outn 0 cparasitic c=40f

* DRIVER SELECTS AT THE LONG-MODE CODES
* seg_select is read from its own schematic, because it is the load here and not a cell of this block.
.include "$ROOT/circuits/seg_select1.spice"
.include "$ROOT/circuits/seg_select2.spice"
.include "$ROOT/circuits/seg_select4.spice"
.include "$ROOT/circuits/seg_select8.spice"
.include "$ROOT/circuits/seg_select16.spice"
* pre2 +2, pre1 -12, main 51, post1 0, post2 -19, each select with its complement as the code bus
* makes it.
* The other taps' inputs are held static, because only the main inputs load this block.
xpre2_0 0 outp vdd outn 0 vdd pre2_0_gp pre2_0_gn vdd 0 seg_select1
xpre2_1 0 outp vdd outn vdd 0 pre2_1_gp pre2_1_gn vdd 0 seg_select2
xpre2_2 0 outp vdd outn 0 vdd pre2_2_gp pre2_2_gn vdd 0 seg_select4
xpre2_3 0 outp vdd outn 0 vdd pre2_3_gp pre2_3_gn vdd 0 seg_select8
xpre1_0 0 outp vdd outn 0 vdd pre1_0_gp pre1_0_gn vdd 0 seg_select1
xpre1_1 0 outp vdd outn 0 vdd pre1_1_gp pre1_1_gn vdd 0 seg_select2
xpre1_2 0 outp vdd outn vdd 0 pre1_2_gp pre1_2_gn vdd 0 seg_select4
xpre1_3 0 outp vdd outn vdd 0 pre1_3_gp pre1_3_gn vdd 0 seg_select8
xpost1_0 0 outp vdd outn 0 vdd post1_0_gp post1_0_gn vdd 0 seg_select1
xpost1_1 0 outp vdd outn 0 vdd post1_1_gp post1_1_gn vdd 0 seg_select2
xpost1_2 0 outp vdd outn 0 vdd post1_2_gp post1_2_gn vdd 0 seg_select4
xpost1_3 0 outp vdd outn 0 vdd post1_3_gp post1_3_gn vdd 0 seg_select8
xpost2_0 0 outp vdd outn vdd 0 post2_0_gp post2_0_gn vdd 0 seg_select1
xpost2_1 0 outp vdd outn vdd 0 post2_1_gp post2_1_gn vdd 0 seg_select2
xpost2_2 0 outp vdd outn 0 vdd post2_2_gp post2_2_gn vdd 0 seg_select4
xpost2_3 0 outp vdd outn 0 vdd post2_3_gp post2_3_gn vdd 0 seg_select8
xpost2_4 0 outp vdd outn vdd 0 post2_4_gp post2_4_gn vdd 0 seg_select16
* The main segment takes outp and outn on both of its inputs and is always selected, as in sst_driver.
xmain outp outp outn outn vdd 0 main_gp main_gn vdd 0 seg_select8

.tran 1p 10n

* DELAYS IN THE THIRD PATTERN
* Bits 1 and 3 of the pattern are passed by the rise of ckb, bits 4 and 6 by the rise of ck.
.meas tran p_rise_ckb trig v(ckb) val={vdd/2} rise=1 td=6.9225n targ v(outp) val={vdd/2} rise=1 td=6.9225n
.meas tran p_fall_ckb trig v(ckb) val={vdd/2} rise=1 td=7.7225n targ v(outp) val={vdd/2} fall=1 td=7.7225n
.meas tran p_rise_ck trig v(ck) val={vdd/2} rise=1 td=8.1225n targ v(outp) val={vdd/2} rise=1 td=8.1225n
.meas tran p_fall_ck trig v(ck) val={vdd/2} rise=1 td=8.9225n targ v(outp) val={vdd/2} fall=1 td=8.9225n
.meas tran n_fall_ckb trig v(ckb) val={vdd/2} rise=1 td=6.9225n targ v(outn) val={vdd/2} fall=1 td=6.9225n
.meas tran n_rise_ckb trig v(ckb) val={vdd/2} rise=1 td=7.7225n targ v(outn) val={vdd/2} rise=1 td=7.7225n
.meas tran n_fall_ck trig v(ck) val={vdd/2} rise=1 td=8.1225n targ v(outn) val={vdd/2} fall=1 td=8.1225n
.meas tran n_rise_ck trig v(ck) val={vdd/2} rise=1 td=8.9225n targ v(outn) val={vdd/2} rise=1 td=8.9225n

* 20-80 % EDGES
.meas tran p_edge_1 trig v(outp) val={0.2*vdd} rise=1 td=6.9225n targ v(outp) val={0.8*vdd} rise=1 td=6.9225n
.meas tran p_edge_3 trig v(outp) val={0.8*vdd} fall=1 td=7.7225n targ v(outp) val={0.2*vdd} fall=1 td=7.7225n
.meas tran p_edge_4 trig v(outp) val={0.2*vdd} rise=1 td=8.1225n targ v(outp) val={0.8*vdd} rise=1 td=8.1225n
.meas tran p_edge_6 trig v(outp) val={0.8*vdd} fall=1 td=8.9225n targ v(outp) val={0.2*vdd} fall=1 td=8.9225n
.meas tran n_edge_1 trig v(outn) val={0.8*vdd} fall=1 td=6.9225n targ v(outn) val={0.2*vdd} fall=1 td=6.9225n
.meas tran n_edge_3 trig v(outn) val={0.2*vdd} rise=1 td=7.7225n targ v(outn) val={0.8*vdd} rise=1 td=7.7225n
.meas tran n_edge_4 trig v(outn) val={0.8*vdd} fall=1 td=8.1225n targ v(outn) val={0.2*vdd} fall=1 td=8.1225n
.meas tran n_edge_6 trig v(outn) val={0.2*vdd} rise=1 td=8.9225n targ v(outn) val={0.8*vdd} rise=1 td=8.9225n

* FIGURES
* Every rising delay of an output is compared with every falling one, so a difference between
* the de and do paths counts as well as one between the edges.
.meas tran edge_ps param='max(max(max(p_edge_1,p_edge_3),max(p_edge_4,p_edge_6)),max(max(n_edge_1,n_edge_3),max(n_edge_4,n_edge_6)))*1e12'
.meas tran p_duty param='max(max(p_rise_ckb,p_rise_ck)-min(p_fall_ckb,p_fall_ck),max(p_fall_ckb,p_fall_ck)-min(p_rise_ckb,p_rise_ck))'
.meas tran n_duty param='max(max(n_rise_ckb,n_rise_ck)-min(n_fall_ckb,n_fall_ck),max(n_fall_ckb,n_fall_ck)-min(n_rise_ckb,n_rise_ck))'
.meas tran duty_error_ps param='max(p_duty,n_duty)*1e12'

.end
