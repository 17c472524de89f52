orcfirdriver tap_side and tap_post2: select clock to outp and outn into the tap inputs of their own segments

vvdd vdd 0 {vdd}

* SELECT CLOCK AND DATA
* Each block has its own sources, 1.25 GHz with 45 ps edges behind 150 Ohm. outp repeats
* 0 1 1 0 1 1 0 0 on the bit slots (de while ck is high, do while ck is low), so each select edge
* launches a rise and a fall. de and do change half a phase before the edge that passes them.
vck_s ck_s_source 0 pulse(0 {vdd} 200p 45p 45p 355p 800p)
vckb_s ckb_s_source 0 pulse({vdd} 0 200p 45p 45p 355p 800p)
vde_s de_s_source 0 pulse(0 {vdd} 800p 45p 45p 1555p 3200p)
vdo_s do_s_source 0 pulse({vdd} 0 1200p 45p 45p 755p 1600p)
rck_s ck_s_source ck_s 150
rckb_s ckb_s_source ckb_s 150
rde_s de_s_source de_s 150
rdo_s do_s_source do_s 150

vck_t ck_t_source 0 pulse(0 {vdd} 200p 45p 45p 355p 800p)
vckb_t ckb_t_source 0 pulse({vdd} 0 200p 45p 45p 355p 800p)
vde_t de_t_source 0 pulse(0 {vdd} 800p 45p 45p 1555p 3200p)
vdo_t do_t_source 0 pulse({vdd} 0 1200p 45p 45p 755p 1600p)
rck_t ck_t_source ck_t 150
rckb_t ckb_t_source ckb_t 150
rde_t de_t_source de_t 150
rdo_t do_t_source do_t 150

* DEVICES UNDER TEST
xside de_s do_s ck_s ckb_s outp_s outn_s vdd 0 tap_side
xpost2 de_t do_t ck_t ckb_t outp_t outn_t vdd 0 tap_post2

* WIRE TO THE SEGMENTS
xwire_ps outp_s 0 cparasitic c=20f
xwire_ns outn_s 0 cparasitic c=20f
xwire_pt outp_t 0 cparasitic c=20f
xwire_nt outn_t 0 cparasitic c=20f

* SEGMENTS AT THE FULL CODE
* seg_select is read from its own schematic, because it is the load here and not a cell of this block.
* Every segment of the tap is selected (15 units for tap_side, 31 for tap_post2), each select with
* its complement as the code bus makes it. The main inputs are held static, because only the tap
* inputs load these blocks.
.include "$ROOT/circuits/seg_select1.spice"
.include "$ROOT/circuits/seg_select2.spice"
.include "$ROOT/circuits/seg_select4.spice"
.include "$ROOT/circuits/seg_select8.spice"
.include "$ROOT/circuits/seg_select16.spice"
xside_0 outp_s 0 outn_s vdd vdd 0 side_0_gp side_0_gn vdd 0 seg_select1
xside_1 outp_s 0 outn_s vdd vdd 0 side_1_gp side_1_gn vdd 0 seg_select2
xside_2 outp_s 0 outn_s vdd vdd 0 side_2_gp side_2_gn vdd 0 seg_select4
xside_3 outp_s 0 outn_s vdd vdd 0 side_3_gp side_3_gn vdd 0 seg_select8
xpost2_0 outp_t 0 outn_t vdd vdd 0 post2_0_gp post2_0_gn vdd 0 seg_select1
xpost2_1 outp_t 0 outn_t vdd vdd 0 post2_1_gp post2_1_gn vdd 0 seg_select2
xpost2_2 outp_t 0 outn_t vdd vdd 0 post2_2_gp post2_2_gn vdd 0 seg_select4
xpost2_3 outp_t 0 outn_t vdd vdd 0 post2_3_gp post2_3_gn vdd 0 seg_select8
xpost2_4 outp_t 0 outn_t vdd vdd 0 post2_4_gp post2_4_gn vdd 0 seg_select16

.tran 1p 10n

* DELAYS IN THE THIRD PATTERN
* Bits 1 and 3 of the pattern are passed by the rise of ckb, bits 4 and 6 by the rise of ck.
.meas tran s_p_rise_ckb trig v(ckb_s) val={vdd/2} rise=1 td=6.9225n targ v(outp_s) val={vdd/2} rise=1 td=6.9225n
.meas tran s_p_fall_ckb trig v(ckb_s) val={vdd/2} rise=1 td=7.7225n targ v(outp_s) val={vdd/2} fall=1 td=7.7225n
.meas tran s_p_rise_ck trig v(ck_s) val={vdd/2} rise=1 td=8.1225n targ v(outp_s) val={vdd/2} rise=1 td=8.1225n
.meas tran s_p_fall_ck trig v(ck_s) val={vdd/2} rise=1 td=8.9225n targ v(outp_s) val={vdd/2} fall=1 td=8.9225n
.meas tran s_n_fall_ckb trig v(ckb_s) val={vdd/2} rise=1 td=6.9225n targ v(outn_s) val={vdd/2} fall=1 td=6.9225n
.meas tran s_n_rise_ckb trig v(ckb_s) val={vdd/2} rise=1 td=7.7225n targ v(outn_s) val={vdd/2} rise=1 td=7.7225n
.meas tran s_n_fall_ck trig v(ck_s) val={vdd/2} rise=1 td=8.1225n targ v(outn_s) val={vdd/2} fall=1 td=8.1225n
.meas tran s_n_rise_ck trig v(ck_s) val={vdd/2} rise=1 td=8.9225n targ v(outn_s) val={vdd/2} rise=1 td=8.9225n

.meas tran t_p_rise_ckb trig v(ckb_t) val={vdd/2} rise=1 td=6.9225n targ v(outp_t) val={vdd/2} rise=1 td=6.9225n
.meas tran t_p_fall_ckb trig v(ckb_t) val={vdd/2} rise=1 td=7.7225n targ v(outp_t) val={vdd/2} fall=1 td=7.7225n
.meas tran t_p_rise_ck trig v(ck_t) val={vdd/2} rise=1 td=8.1225n targ v(outp_t) val={vdd/2} rise=1 td=8.1225n
.meas tran t_p_fall_ck trig v(ck_t) val={vdd/2} rise=1 td=8.9225n targ v(outp_t) val={vdd/2} fall=1 td=8.9225n
.meas tran t_n_fall_ckb trig v(ckb_t) val={vdd/2} rise=1 td=6.9225n targ v(outn_t) val={vdd/2} fall=1 td=6.9225n
.meas tran t_n_rise_ckb trig v(ckb_t) val={vdd/2} rise=1 td=7.7225n targ v(outn_t) val={vdd/2} rise=1 td=7.7225n
.meas tran t_n_fall_ck trig v(ck_t) val={vdd/2} rise=1 td=8.1225n targ v(outn_t) val={vdd/2} fall=1 td=8.1225n
.meas tran t_n_rise_ck trig v(ck_t) val={vdd/2} rise=1 td=8.9225n targ v(outn_t) val={vdd/2} rise=1 td=8.9225n

* 20-80 % EDGES
.meas tran s_p_edge_1 trig v(outp_s) val={0.2*vdd} rise=1 td=6.9225n targ v(outp_s) val={0.8*vdd} rise=1 td=6.9225n
.meas tran s_p_edge_3 trig v(outp_s) val={0.8*vdd} fall=1 td=7.7225n targ v(outp_s) val={0.2*vdd} fall=1 td=7.7225n
.meas tran s_p_edge_4 trig v(outp_s) val={0.2*vdd} rise=1 td=8.1225n targ v(outp_s) val={0.8*vdd} rise=1 td=8.1225n
.meas tran s_p_edge_6 trig v(outp_s) val={0.8*vdd} fall=1 td=8.9225n targ v(outp_s) val={0.2*vdd} fall=1 td=8.9225n
.meas tran s_n_edge_1 trig v(outn_s) val={0.8*vdd} fall=1 td=6.9225n targ v(outn_s) val={0.2*vdd} fall=1 td=6.9225n
.meas tran s_n_edge_3 trig v(outn_s) val={0.2*vdd} rise=1 td=7.7225n targ v(outn_s) val={0.8*vdd} rise=1 td=7.7225n
.meas tran s_n_edge_4 trig v(outn_s) val={0.8*vdd} fall=1 td=8.1225n targ v(outn_s) val={0.2*vdd} fall=1 td=8.1225n
.meas tran s_n_edge_6 trig v(outn_s) val={0.2*vdd} rise=1 td=8.9225n targ v(outn_s) val={0.8*vdd} rise=1 td=8.9225n

.meas tran t_p_edge_1 trig v(outp_t) val={0.2*vdd} rise=1 td=6.9225n targ v(outp_t) val={0.8*vdd} rise=1 td=6.9225n
.meas tran t_p_edge_3 trig v(outp_t) val={0.8*vdd} fall=1 td=7.7225n targ v(outp_t) val={0.2*vdd} fall=1 td=7.7225n
.meas tran t_p_edge_4 trig v(outp_t) val={0.2*vdd} rise=1 td=8.1225n targ v(outp_t) val={0.8*vdd} rise=1 td=8.1225n
.meas tran t_p_edge_6 trig v(outp_t) val={0.8*vdd} fall=1 td=8.9225n targ v(outp_t) val={0.2*vdd} fall=1 td=8.9225n
.meas tran t_n_edge_1 trig v(outn_t) val={0.8*vdd} fall=1 td=6.9225n targ v(outn_t) val={0.2*vdd} fall=1 td=6.9225n
.meas tran t_n_edge_3 trig v(outn_t) val={0.2*vdd} rise=1 td=7.7225n targ v(outn_t) val={0.8*vdd} rise=1 td=7.7225n
.meas tran t_n_edge_4 trig v(outn_t) val={0.8*vdd} fall=1 td=8.1225n targ v(outn_t) val={0.2*vdd} fall=1 td=8.1225n
.meas tran t_n_edge_6 trig v(outn_t) val={0.2*vdd} rise=1 td=8.9225n targ v(outn_t) val={0.8*vdd} rise=1 td=8.9225n

* FIGURES
* As in the tap_main bench, every rising delay of an output is compared with every falling one.
.meas tran side_edge_ps param='max(max(max(s_p_edge_1,s_p_edge_3),max(s_p_edge_4,s_p_edge_6)),max(max(s_n_edge_1,s_n_edge_3),max(s_n_edge_4,s_n_edge_6)))*1e12'
.meas tran post2_edge_ps param='max(max(max(t_p_edge_1,t_p_edge_3),max(t_p_edge_4,t_p_edge_6)),max(max(t_n_edge_1,t_n_edge_3),max(t_n_edge_4,t_n_edge_6)))*1e12'
.meas tran s_p_duty param='max(max(s_p_rise_ckb,s_p_rise_ck)-min(s_p_fall_ckb,s_p_fall_ck),max(s_p_fall_ckb,s_p_fall_ck)-min(s_p_rise_ckb,s_p_rise_ck))'
.meas tran s_n_duty param='max(max(s_n_rise_ckb,s_n_rise_ck)-min(s_n_fall_ckb,s_n_fall_ck),max(s_n_fall_ckb,s_n_fall_ck)-min(s_n_rise_ckb,s_n_rise_ck))'
.meas tran t_p_duty param='max(max(t_p_rise_ckb,t_p_rise_ck)-min(t_p_fall_ckb,t_p_fall_ck),max(t_p_fall_ckb,t_p_fall_ck)-min(t_p_rise_ckb,t_p_rise_ck))'
.meas tran t_n_duty param='max(max(t_n_rise_ckb,t_n_rise_ck)-min(t_n_fall_ckb,t_n_fall_ck),max(t_n_fall_ckb,t_n_fall_ck)-min(t_n_rise_ckb,t_n_rise_ck))'
.meas tran side_duty_error_ps param='max(s_p_duty,s_n_duty)*1e12'
.meas tran post2_duty_error_ps param='max(t_p_duty,t_n_duty)*1e12'
.meas tran edge_ps param='max(side_edge_ps,post2_edge_ps)'
.meas tran duty_error_ps param='max(side_duty_error_ps,post2_duty_error_ps)'

.end
