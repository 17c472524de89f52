.subckt ideal_unit gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss
+ weight=1 up_error=0 down_error=0 code63_error=0 padn_cap_error=0

* Legs of weight/4200 Ohm up and weight/3600 Ohm down at code 0, both 1 + code/64 times that at
* a code, and weight times 3.5 fF at each pad. code63_error scales padn's pull-down where bit 0 is set.
.param g_up = {weight * (1 + up_error) / 4200}
.param g_down = {weight * (1 + down_error) / 3600}
.param c_pad = {weight * 3.5f}

* CODE
bup_code up_code 0 v='(32 * (v(vdd) - v(cpu5)) + 16 * (v(vdd) - v(cpu4)) + 8 * (v(vdd) - v(cpu3))
+ + 4 * (v(vdd) - v(cpu2)) + 2 * (v(vdd) - v(cpu1)) + v(vdd) - v(cpu0)) / v(vdd)'
bdown_code down_code 0 v='(32 * v(zpd5) + 16 * v(zpd4) + 8 * v(zpd3) + 4 * v(zpd2) + 2 * v(zpd1) + v(zpd0))
+ / v(vdd)'
rup_code up_code 0 1g
rdown_code down_code 0 1g

* LEGS
bup_p vdd padp i='g_up * (1 + v(up_code) / 64) * (v(vdd) - v(padp)) * (1 - v(gp) / v(vdd))'
bdown_p padp vss i='g_down * (1 + v(down_code) / 64) * v(padp, vss) * v(gp) / v(vdd)'
bup_n vdd padn i='g_up * (1 + v(up_code) / 64) * (v(vdd) - v(padn)) * (1 - v(gn) / v(vdd))'
bdown_n padn vss i='g_down * (1 + v(down_code) / 64) * (1 + code63_error * v(zpd0) / v(vdd))
+ * v(padn, vss) * v(gn) / v(vdd)'

* PADS
cp padp vss {c_pad}
cn padn vss {c_pad * (1 + padn_cap_error)}

.ends

.subckt sst_unit1 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss
+ up_error=0 down_error=0 code63_error=0 padn_cap_error=0
xideal gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss ideal_unit weight=1 up_error=up_error down_error=down_error
+ code63_error=code63_error padn_cap_error=padn_cap_error
.ends

.subckt sst_unit2 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss
+ up_error=0 down_error=0 code63_error=0 padn_cap_error=0
xideal gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss ideal_unit weight=2 up_error=up_error down_error=down_error
+ code63_error=code63_error padn_cap_error=padn_cap_error
.ends

.subckt sst_unit4 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss
+ up_error=0 down_error=0 code63_error=0 padn_cap_error=0
xideal gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss ideal_unit weight=4 up_error=up_error down_error=down_error
+ code63_error=code63_error padn_cap_error=padn_cap_error
.ends

.subckt sst_unit8 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss
+ up_error=0 down_error=0 code63_error=0 padn_cap_error=0
xideal gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss ideal_unit weight=8 up_error=up_error down_error=down_error
+ code63_error=code63_error padn_cap_error=padn_cap_error
.ends

.subckt sst_unit16 gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss
+ up_error=0 down_error=0 code63_error=0 padn_cap_error=0
xideal gp gn cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe oeb padp padn vdd vss ideal_unit weight=16 up_error=up_error down_error=down_error
+ code63_error=code63_error padn_cap_error=padn_cap_error
.ends
