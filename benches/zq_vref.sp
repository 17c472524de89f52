orcfirdriver zq_vref: reference taps against vdd/4 and 3 vdd/4 with the string on, and its current off
.include "$ROOT/circuits/zq_vref.spice"

* SUPPLIES
* Each string has a supply of its own, so that the cut string's current can be read.
vvdd_on vdd_on 0 {vdd}
vvdd_off vdd_off 0 {vdd}
vvss vss 0 0
ven enable 0 {vdd}

* STRINGS
* The taps carry only the gates of zq_sel's source followers, so they are left open here.
xon vref_lo vref_hi enable vdd_on vss zq_vref
xoff off_lo off_hi vss vdd_off vss zq_vref

* FIGURES
* level_error_mv is the tap farther from its fraction of vdd, with its sign.
.control
op
let lo_error = v(vref_lo) - v(vdd_on) / 4
let hi_error = v(vref_hi) - 3 * v(vdd_on) / 4
let level_error_mv = lo_error * 1e3
if abs(hi_error) > abs(lo_error)
  let level_error_mv = hi_error * 1e3
end
let vref_lo_error_mv = lo_error * 1e3
let vref_hi_error_mv = hi_error * 1e3
let on_current_ua = -i(vvdd_on) * 1e6
let off_current_na = -i(vvdd_off) * 1e9
echo "vref_lo_error_mv = $&vref_lo_error_mv"
echo "vref_hi_error_mv = $&vref_hi_error_mv"
echo "level_error_mv = $&level_error_mv"
echo "on_current_ua = $&on_current_ua"
echo "off_current_na = $&off_current_na"
.endc

.end
