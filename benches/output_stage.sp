orcfirdriver output_stage: leg resistance of the five unit cells at trim codes 0, 32 and 63, and their capacitance at the pad
.include "$ROOT/circuits/sst_unit1.spice"
.include "$ROOT/circuits/sst_unit2.spice"
.include "$ROOT/circuits/sst_unit4.spice"
.include "$ROOT/circuits/sst_unit8.spice"
.include "$ROOT/circuits/sst_unit16.spice"

.param code=32 data=0 pad_p=0.75 pad_n=0.25 ac_p=0 ac_n=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
voe oe 0 {vdd}
voeb oeb 0 0

* DATA
* data = 0 pulls padp up and padn down, data = 1 the other way round.
vgp gp 0 {vdd * data}
vgn gn 0 {vdd * (1 - data)}

* TRIM CODE
.subckt trim_bit cpu zpd weight=1
vcpu cpu 0 {vdd * (1 - floor(code / weight) + 2 * floor(code / weight / 2))}
vzpd zpd 0 {vdd * (floor(code / weight) - 2 * floor(code / weight / 2))}
.ends
xbit0 cpu0 zpd0 trim_bit weight=1
xbit1 cpu1 zpd1 trim_bit weight=2
xbit2 cpu2 zpd2 trim_bit weight=4
xbit3 cpu3 zpd3 trim_bit weight=8
xbit4 cpu4 zpd4 trim_bit weight=16
xbit5 cpu5 zpd5 trim_bit weight=32

* UNITS
xunit1 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb p1 n1 vdd vss sst_unit1
xunit2 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb p2 n2 vdd vss sst_unit2
xunit4 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb p4 n4 vdd vss sst_unit4
xunit8 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb p8 n8 vdd vss sst_unit8
xunit16 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb p16 n16 vdd vss sst_unit16

* PADS
vp1 p1 0 dc {vdd * pad_p} ac {ac_p}
vn1 n1 0 dc {vdd * pad_n} ac {ac_n}
vp2 p2 0 dc {vdd * pad_p} ac {ac_p}
vn2 n2 0 dc {vdd * pad_n} ac {ac_n}
vp4 p4 0 dc {vdd * pad_p} ac {ac_p}
vn4 n4 0 dc {vdd * pad_n} ac {ac_n}
vp8 p8 0 dc {vdd * pad_p} ac {ac_p}
vn8 n8 0 dc {vdd * pad_n} ac {ac_n}
vp16 p16 0 dc {vdd * pad_p} ac {ac_p}
vn16 n16 0 dc {vdd * pad_n} ac {ac_n}

.control
* LEG RESISTANCE
* A pad sits at 3 vdd/4 while its leg pulls up and at vdd/4 while it pulls down. R is the drop from
* the rail the leg pulls to, over the current into the pad's source, so a swapped leg reads negative.
set ops = ( )
foreach code 0 32 63
  foreach data 0 1
    alterparam code = $code
    alterparam data = $data
    if $data = 0
      alterparam pad_p = 0.75
      alterparam pad_n = 0.25
      set leg_p = up_ohm leg_n = down_ohm
    else
      alterparam pad_p = 0.25
      alterparam pad_n = 0.75
      set leg_p = down_ohm leg_n = up_ohm
    end
    reset
    op
    set ops = ( $ops $curplot )
    foreach weight 1 2 4 8 16
      let r_p$weight = (v(vdd) * (1 - $data) - v(p$weight)) / i(vp$weight)
      let r_n$weight = (v(vdd) * $data - v(n$weight)) / i(vn$weight)
    end
    foreach weight 2 4 8 16
      let error_p = abs($weight * r_p$weight / r_p1 - 1)
      let error_n = abs($weight * r_n$weight / r_n1 - 1)
      let error$weight = 100 * error_p
      if error_n > error_p
        let error$weight = 100 * error_n
      end
    end
    * ngspice reads a dot or underscore after $weight as part of the name, so names go out in two parts.
    if $code = 32
      foreach weight 1 2 4 8 16
        let r_p = r_p$weight
        let r_n = r_n$weight
        echo -n sst_unit$weight
        echo "_padp_$leg_p = $&r_p"
        echo -n sst_unit$weight
        echo "_padn_$leg_n = $&r_n"
      end
    end
  end
end

* WORST LEG ERROR
* worst starts below zero, so a leg that gives no number (an open leg reads nan) is never a pass.
foreach weight 2 4 8 16
  set worst = -1
  foreach plot $ops
    setplot $plot
    let error = error$weight
    if error > $worst
      set worst = "$&error"
    end
  end
  echo -n sst_unit$weight
  echo "_leg_error_pct = $worst"
end

* PAD CAPACITANCE
* Code 32 with padp pulled up and padn pulled down, both pads at vdd/2, one half driven at a time.
alterparam code = 32
alterparam data = 0
alterparam pad_p = 0.5
alterparam pad_n = 0.5
alterparam ac_p = 1
alterparam ac_n = 0
reset
ac lin 1 1.25g 1.25g
set padp = $curplot
alterparam ac_p = 0
alterparam ac_n = 1
reset
ac lin 1 1.25g 1.25g
set padn = $curplot
foreach weight 1 2 4 8 16
  let cap = -imag(i(vn$weight)) / (2 * pi * real(frequency))
  set cap_n = "$&cap"
  setplot $padp
  let cap = -imag(i(vp$weight)) / (2 * pi * real(frequency))
  if $cap_n > cap
    let cap = $cap_n
  end
  let cap_ff = 1e15 * cap / $weight
  echo -n sst_unit$weight
  echo "_pad_cap_per_unit_ff = $&cap_ff"
  setplot $padn
end
.endc

.end
