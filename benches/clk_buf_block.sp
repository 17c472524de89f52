orcfirdriver clk_buf_block: crossing of out and outb and duty of out, one clk_buf into the Ib buffer's seven retiming latches
.include "$ROOT/circuits/rt_latch.spice"

vvdd vdd 0 {vdd}

* CLOCK SOURCE
* 1.25 GHz with 50 ps edges behind 50 Ohm, as the slice's Ib clock.
vck ck_source 0 pulse({vdd} 0 0.975n 50p 50p 350p 800p)
rck ck_source ck 50
xwck ck 0 cparasitic c=10f $ pin wire from the slice edge

* DEVICE UNDER TEST
xdut ck cib cib_n vdd 0 clk_buf

* LOAD
* rt_latch is read from its own schematic, because it is the load here and not a cell of this block.
* Four latches take cib as their clock and three take cib_n. A latch holds while its clock is low,
* and its data changes about the middle of that phase, every period (d1) or every second period (d2).
vd1 d1 0 pulse(0 {vdd} 1.275n 50p 50p 750p 1.6n)
vd2 d2 0 pulse(0 {vdd} 1.275n 50p 50p 1.55n 3.2n)
vd1_n d1_n 0 pulse(0 {vdd} 1.675n 50p 50p 750p 1.6n)
vd2_n d2_n 0 pulse(0 {vdd} 1.675n 50p 50p 1.55n 3.2n)
xe0 d1 cib cib_n e0 e0b vdd 0 rt_latch
xe4 d1 cib cib_n e4 e4b vdd 0 rt_latch
xo0 d2 cib cib_n o0 o0b vdd 0 rt_latch
xo3 d2 cib cib_n o3 o3b vdd 0 rt_latch
xe2 d1_n cib_n cib e2 e2b vdd 0 rt_latch
xo1 d2_n cib_n cib o1 o1b vdd 0 rt_latch
xo5 d2_n cib_n cib o5 o5b vdd 0 rt_latch
xwcib cib 0 cparasitic c=30f $ 150 um spine along the latch row
xwcibn cib_n 0 cparasitic c=30f
xwe0 e0 0 cparasitic c=5f $ wire and the next latch
xwe4 e4 0 cparasitic c=5f
xwo0 o0 0 cparasitic c=5f
xwo3 o3 0 cparasitic c=5f
xwe2 e2 0 cparasitic c=5f
xwo1 o1 0 cparasitic c=5f
xwo5 o5 0 cparasitic c=5f

.tran 5p 7.8n

* FIGURES
* Every period after the first, from the input's rise at 1.4 ns on. A crossing is the 50 % time of
* outb less that of out on one edge of out (rise: the edge where out rises), and duty is the high time of out less half the period.
.control
run
let half = vecmax(v(vdd)) / 2
let period = 800p
let first = 1.4n
let edges = 7
let worst_rise = 0
let worst_fall = 0
let worst_duty = 0
let count = 1
while count < edges
  let up = first + count * period
  let down = up + period / 2
  meas tran out_up when v(cib)=$&half rise=1 td=$&up
  meas tran outb_down when v(cib_n)=$&half fall=1 td=$&up
  meas tran out_down when v(cib)=$&half fall=1 td=$&down
  meas tran outb_up when v(cib_n)=$&half rise=1 td=$&down
  if abs(outb_down - out_up) > abs(worst_rise)
    let worst_rise = outb_down - out_up
  end
  if abs(outb_up - out_down) > abs(worst_fall)
    let worst_fall = outb_up - out_down
  end
  let worst_duty = max(worst_duty, abs(out_down - out_up - period / 2))
  let count = count + 1
end
let crossing_rise_ps = worst_rise * 1e12
let crossing_fall_ps = worst_fall * 1e12
let crossing_ps = max(abs(worst_rise), abs(worst_fall)) * 1e12
let duty_error_ps = worst_duty * 1e12
echo "crossing_rise_ps = $&crossing_rise_ps"
echo "crossing_fall_ps = $&crossing_fall_ps"
echo "crossing_ps = $&crossing_ps"
echo "duty_error_ps = $&duty_error_ps"
.endc

.end
