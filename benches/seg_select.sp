orcfirdriver seg_select: static level of gp and gn from the selected input, both selects, both data levels
.include "$ROOT/circuits/seg_select.spice"

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* SEGMENTS
* The smallest and the largest weight, each with its select set and clear, under both data cases:
* tap high with main low (a) and tap low with main high (b). Ports: tap main tapn mainn sel selb.
xa1_set high low low high high low gp_a1_set gn_a1_set vdd vss seg_select weight=1
xa1_clear high low low high low high gp_a1_clear gn_a1_clear vdd vss seg_select weight=1
xb1_set low high high low high low gp_b1_set gn_b1_set vdd vss seg_select weight=1
xb1_clear low high high low low high gp_b1_clear gn_b1_clear vdd vss seg_select weight=1
xa16_set high low low high high low gp_a16_set gn_a16_set vdd vss seg_select weight=16
xa16_clear high low low high low high gp_a16_clear gn_a16_clear vdd vss seg_select weight=16
xb16_set low high high low high low gp_b16_set gn_b16_set vdd vss seg_select weight=16
xb16_clear low high high low low high gp_b16_clear gn_b16_clear vdd vss seg_select weight=16

* FIGURES
* With sel set gp follows tapn and gn follows tap, with sel clear mainn and main. route_error_mv is
* the worst distance of any output from the level of the input it must follow.
.control
op
let worst = 0
foreach weight 1 16
  let errors = vector(8)
  let errors[0] = abs(v(gp_a{$weight}_set) - v(low))
  let errors[1] = abs(v(gn_a{$weight}_set) - v(high))
  let errors[2] = abs(v(gp_a{$weight}_clear) - v(high))
  let errors[3] = abs(v(gn_a{$weight}_clear) - v(low))
  let errors[4] = abs(v(gp_b{$weight}_set) - v(high))
  let errors[5] = abs(v(gn_b{$weight}_set) - v(low))
  let errors[6] = abs(v(gp_b{$weight}_clear) - v(low))
  let errors[7] = abs(v(gn_b{$weight}_clear) - v(high))
  let worst = max(worst, vecmax(errors))
end
let route_error_mv = worst * 1e3
echo "route_error_mv = $&route_error_mv"
.endc

.end
