orcfirdriver clk_buf: crossing of out and outb and duty of out, each buffer into its load in the slice
.include "$ROOT/circuits/clk_buf.spice"
.include "$ROOT/circuits/tap_side.spice"
.include "$ROOT/circuits/tap_post2.spice"
.include "$ROOT/circuits/tap_main.spice"
.include "$ROOT/circuits/rt_latch.spice"
.include "$ROOT/circuits/ser_mux2.spice"

* SUPPLIES
* The six buffers have a supply of their own, so that their energy can be read apart from the loads.
vvdd vdd 0 {vdd}
vbuffers vdd_buffers 0 {vdd}
vvss vss 0 0

* CLOCK SOURCES
* 50 ps edges behind 50 Ohm, at the slice's phases: Q 200 ps after I, ck625 110 ps and ck312 840 ps
* after an I rise.
vcki cki_source 0 pulse(0 {vdd} 0.975n 50p 50p 350p 800p)
vckib ckib_source 0 pulse({vdd} 0 0.975n 50p 50p 350p 800p)
vckq ckq_source 0 pulse(0 {vdd} 1.175n 50p 50p 350p 800p)
vckqb ckqb_source 0 pulse({vdd} 0 1.175n 50p 50p 350p 800p)
vck625 ck625_source 0 pulse(0 {vdd} 1.085n 50p 50p 750p 1.6n)
vck312 ck312_source 0 pulse(0 {vdd} 1.815n 50p 50p 1.55n 3.2n)
rcki cki_source cki 50
rckib ckib_source ckib 50
rckq ckq_source ckq 50
rckqb ckqb_source ckqb 50
rck625 ck625_source ck625 50
rck312 ck312_source ck312 50

* PIN WIRE
xwcki cki vss cparasitic c=10f $ 50 um from the slice edge to each buffer
xwckib ckib vss cparasitic c=10f
xwckq ckq vss cparasitic c=10f
xwckqb ckqb vss cparasitic c=10f
xwck625 ck625 vss cparasitic c=10f
xwck312 ck312 vss cparasitic c=10f

* BUFFERS
xbuffer_i cki ci ci_n vdd_buffers vss clk_buf
xbuffer_ib ckib cib cib_n vdd_buffers vss clk_buf
xbuffer_q ckq cq cq_n vdd_buffers vss clk_buf
xbuffer_qb ckqb cqb cqb_n vdd_buffers vss clk_buf
xbuffer_625 ck625 c625 c625_n vdd_buffers vss clk_buf
xbuffer_312 ck312 c312 c312_n vdd_buffers vss clk_buf

* DATA
* Each clock has two data nets. One changes about the middle of the low half of its buffer's out and
* toggles every period, the other about the middle of the high half and toggles every second period,
* so that over four periods every mux and latch of the load passes through each pair of input
* levels. A latch or mux input changes only while it is not passed, as in the slice.
vi_low i_low 0 pulse(0 {vdd} 1.675n 50p 50p 750p 1.6n)
vi_high i_high 0 pulse(0 {vdd} 1.275n 50p 50p 1.55n 3.2n)
vib_low ib_low 0 pulse(0 {vdd} 1.275n 50p 50p 750p 1.6n)
vib_high ib_high 0 pulse(0 {vdd} 1.675n 50p 50p 1.55n 3.2n)
vq_low q_low 0 pulse(0 {vdd} 1.875n 50p 50p 750p 1.6n)
vq_high q_high 0 pulse(0 {vdd} 1.475n 50p 50p 1.55n 3.2n)
vqb_low qb_low 0 pulse(0 {vdd} 1.475n 50p 50p 750p 1.6n)
vqb_high qb_high 0 pulse(0 {vdd} 1.875n 50p 50p 1.55n 3.2n)
v625_low c625_low 0 pulse(0 {vdd} 2.385n 50p 50p 1.55n 3.2n)
v625_high c625_high 0 pulse(0 {vdd} 1.585n 50p 50p 3.15n 6.4n)
v312_low c312_low 0 pulse(0 {vdd} 4.315n 50p 50p 3.15n 6.4n)
v312_high c312_high 0 pulse(0 {vdd} 2.715n 50p 50p 6.35n 12.8n)

* I: PRE2, POST2 AND MAIN
xmux0 i_low i_high ci ci_n p0 n0 vdd vss tap_side
xmux2 i_low ib_low ci ci_n p2 n2 vdd vss tap_main
xmux4 ib_high ib_low ci ci_n p4 n4 vdd vss tap_post2
xwci ci vss cparasitic c=30f $ 150 um spine along the latch row
xwcin ci_n vss cparasitic c=30f

* IB: LATCHES THAT CLOSE ON EITHER EDGE OF I
xe0 ib_low cib cib_n e0 e0b vdd vss rt_latch
xe4 ib_low cib cib_n e4 e4b vdd vss rt_latch
xo0 i_high cib cib_n o0 o0b vdd vss rt_latch
xo3 i_high cib cib_n o3 o3b vdd vss rt_latch
xe2 i_low cib_n cib e2 e2b vdd vss rt_latch
xo1 ib_high cib_n cib o1 o1b vdd vss rt_latch
xo5 ib_high cib_n cib o5 o5b vdd vss rt_latch
xwcib cib vss cparasitic c=30f
xwcibn cib_n vss cparasitic c=30f

* Q: PRE1, POST1, TWO LATCHES
xmux1 q_low q_high cq cq_n p1 n1 vdd vss tap_side
xmux3 q_low q_high cq cq_n p3 n3 vdd vss tap_side
xe3 q_low cq cq_n e3 e3b vdd vss rt_latch
xo2 qb_high cq cq_n o2 o2b vdd vss rt_latch
xwcq cq vss cparasitic c=30f
xwcqn cq_n vss cparasitic c=30f

* QB: TWO LATCHES
xe1 q_high cqb cqb_n e1 e1b vdd vss rt_latch
xo4 qb_low cqb cqb_n o4 o4b vdd vss rt_latch
xwcqb cqb vss cparasitic c=30f
xwcqbn cqb_n vss cparasitic c=30f

* CK625: SECOND SERIALIZER STAGE
xeven c625_high c625_low c625 c625_n even vdd vss ser_mux2
xodd c625_low c625_high c625 c625_n odd vdd vss ser_mux2
xw625 c625 vss cparasitic c=16f $ 80 um to two cells
xw625n c625_n vss cparasitic c=16f

* CK312: FIRST SERIALIZER STAGE
xs0 c312_high c312_low c312 c312_n s0 vdd vss ser_mux2
xs1 c312_low c312_high c312 c312_n s1 vdd vss ser_mux2
xs2 c312_high c312_high c312 c312_n s2 vdd vss ser_mux2
xs3 c312_low c312_low c312 c312_n s3 vdd vss ser_mux2
xw312 c312 vss cparasitic c=30f $ 150 um spine to four cells
xw312n c312_n vss cparasitic c=30f

* OUTPUTS OF THE LOAD
* Each carries its wire in the slice and the input of the stage after it.
xwp0 p0 vss cparasitic c=43f $ 20 fF of wire and the tap inputs of 15 units
xwn0 n0 vss cparasitic c=43f
xwp1 p1 vss cparasitic c=43f
xwn1 n1 vss cparasitic c=43f
xwp3 p3 vss cparasitic c=43f
xwn3 n3 vss cparasitic c=43f
xwp4 p4 vss cparasitic c=67f $ post2 has 31 units
xwn4 n4 vss cparasitic c=67f
xwp2 p2 vss cparasitic c=170f $ wire and the main inputs of every segment
xwn2 n2 vss cparasitic c=170f
xwe0 e0 vss cparasitic c=5f $ wire and the next latch
xwe1 e1 vss cparasitic c=5f
xwe2 e2 vss cparasitic c=5f
xwe3 e3 vss cparasitic c=5f
xwe4 e4 vss cparasitic c=5f
xwo0 o0 vss cparasitic c=5f
xwo1 o1 vss cparasitic c=5f
xwo2 o2 vss cparasitic c=5f
xwo3 o3 vss cparasitic c=5f
xwo4 o4 vss cparasitic c=5f
xwo5 o5 vss cparasitic c=5f
xweven even vss cparasitic c=25f $ 100 um to the retimer and its first latches
xwodd odd vss cparasitic c=25f
xws0 s0 vss cparasitic c=10f $ 40 um and the next stage
xws1 s1 vss cparasitic c=10f
xws2 s2 vss cparasitic c=10f
xws3 s3 vss cparasitic c=10f

* A 5 ps step moves the crossings by under 0.05 ps against a 1 ps step.
.tran 5p 13.8n

* FIGURES
* Every period after the first is measured at each buffer. A crossing is the 50 % time of outb less
* that of out on one source edge, so a late outb is positive. rise is the edge on which out rises.
* duty is the high time of out less half the period.
.control
run
set buffers = ( i ib q qb ck625 ck312 )
set outs = ( ci cib cq cqb c625 c312 )
compose first values 1n 1.4n 1.2n 1.6n 1.11n 1.84n
compose period values 800p 800p 800p 800p 1.6n 3.2n
let stop = 13.8n
let half = vecmax(v(vdd)) / 2
let low = vecmax(v(vdd)) * 0.2
let high = vecmax(v(vdd)) * 0.8
let worst_rise = 0
let worst_fall = 0
let worst_duty = 0
let slowest = 0
let index = 0
while index < 6
  let word = index + 1
  set out = $outs[$&word]
  set name = $buffers[$&word]
  let edges = floor((stop - first[index] - 300p) / period[index])
  let rises = vector(edges)
  let falls = vector(edges)
  let duties = vector(edges)
  let slopes = vector(edges)
  let count = 1
  while count < edges
    let up = first[index] + count * period[index]
    let down = up + period[index] / 2
    meas tran out_up when v($out)=$&half rise=1 td=$&up
    meas tran outb_down when v({$out}_n)=$&half fall=1 td=$&up
    meas tran out_down when v($out)=$&half fall=1 td=$&down
    meas tran outb_up when v({$out}_n)=$&half rise=1 td=$&down
    meas tran out_up_next when v($out)=$&half rise=1 td=$&down
    meas tran edge_up trig v($out) val=$&low rise=1 td=$&up targ v($out) val=$&high rise=1 td=$&up
    meas tran edge_down trig v($out) val=$&high fall=1 td=$&down targ v($out) val=$&low fall=1 td=$&down
    let rises[count] = outb_down - out_up
    let falls[count] = outb_up - out_down
    let duties[count] = (out_down - out_up) - (out_up_next - out_down)
    let slopes[count] = max(edge_up, edge_down)
    let count = count + 1
  end
  let rises[0] = rises[1]
  let falls[0] = falls[1]
  let duties[0] = duties[1]
  let slopes[0] = slopes[1]
  let rise_worst = vecmax(rises)
  if abs(vecmin(rises)) > abs(rise_worst)
    let rise_worst = vecmin(rises)
  end
  let fall_worst = vecmax(falls)
  if abs(vecmin(falls)) > abs(fall_worst)
    let fall_worst = vecmin(falls)
  end
  let duty_worst = vecmax(duties) / 2
  if abs(vecmin(duties)) > abs(vecmax(duties))
    let duty_worst = vecmin(duties) / 2
  end
  let show_rise = rise_worst * 1e12
  let show_fall = fall_worst * 1e12
  let show_duty = duty_worst * 1e12
  let show_edge = vecmax(slopes) * 1e12
  echo "{$name}_crossing_rise_ps = $&show_rise"
  echo "{$name}_crossing_fall_ps = $&show_fall"
  echo "{$name}_duty_error_ps = $&show_duty"
  echo "{$name}_edge_ps = $&show_edge"
  if abs(rise_worst) > abs(worst_rise)
    let worst_rise = rise_worst
  end
  if abs(fall_worst) > abs(worst_fall)
    let worst_fall = fall_worst
  end
  if abs(duty_worst) > abs(worst_duty)
    let worst_duty = duty_worst
  end
  let slowest = max(slowest, vecmax(slopes))
  let index = index + 1
end
let crossing_rise_ps = worst_rise * 1e12
let crossing_fall_ps = worst_fall * 1e12
let crossing_ps = max(abs(worst_rise), abs(worst_fall)) * 1e12
let duty_error_ps = worst_duty * 1e12
let edge_ps = slowest * 1e12
meas tran buffer_current avg i(vbuffers) from=1.815n to=13.015n
let buffer_power_uw = -buffer_current * vecmax(v(vdd)) * 1e6
echo "crossing_rise_ps = $&crossing_rise_ps"
echo "crossing_fall_ps = $&crossing_fall_ps"
echo "crossing_ps = $&crossing_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "edge_ps = $&edge_ps"
echo "buffer_power_uw = $&buffer_power_uw"
.endc

.end
