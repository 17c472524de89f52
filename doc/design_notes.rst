Design notes
============

Each design failure met on the way is kept here as a short note: the symptom, its cause, and
the fix or the reason there is none. The design of each part is described in its own document
in this folder.

Lane
----

Operating point of the lane at the fast corner
   Symptom: the whole lane at fast stopped before its first time step, with gmin and source
   stepping failing and the last trouble at a pad ESD diode. Cause: at -20 C the diodes and the
   dynamic latch nodes, which have no DC path while their clocked devices are off, leave the
   operating point ill-conditioned. Fix: every simulation carries ``rshunt=1e10`` (10 GOhm from
   each node to ground, 0.1 nA at 1 V), set once in the sign-off configuration and in the
   benches' own header.

Tap pulses through bench buffers
   Symptom: in the first driver pulses the main tap crossed 50 % 72 ps later on its rising edge and
   97 ps later on its falling edge than the 15-unit taps. Cause: the bench drove the driver inputs
   from kit buffers, which carry 84 units of main inputs much more slowly than 15. Fix: the pulse
   bench drives every tap through its own final mux and predriver and times the pulse with the
   select clock, as the lane does. Main is still 33 ps later on its rise and 65 ps on its fall,
   which the codes see, because the model takes the pulses as simulated.

CPU time of the lane
   The transistor lane costs about 8 to 11 CPU seconds a simulated bit (1470 to 1982 s for
   180 bits, depending on the corner and the load of the machine), against about one in the CPU
   budget. The slice alone is about 18 CPU seconds a simulated ns, and the
   long ladder, with its 16525 elements, adds about 17 ms a time step. The three corners run side
   by side in the sign-off, so CI took 39 minutes against the 30 that it aims at.

KLU in the lane
   Symptom: with ``.option klu`` the lane at tt took 1179 CPU seconds against 1982, but at slow it
   ran past 40 minutes, and a short window of the slow deck reported a singular matrix at the gate
   node of an enable switch and ran slower than the default solver. Cause: not found. Fix: the lane
   keeps ngspice's default sparse solver.

Data path
---------

Data-dependent final mux delay
   Symptom: pad edges after an I rise came 20 ps later than after an I fall, and rising and
   falling differential edges 40 ps apart. Cause: outb of clk_buf crossed 15 to 18 ps away from
   out, and a final mux pulls y up on ckb and down on ck. Fix: pass gate of clk_buf sized to
   0.7 um n and 1.5 um p (skew under 6 ps at every corner), and the final mux stack widened to
   1.6 um n and 3.2 um p so y rises as fast as it falls.

Slow qb through a pass gate
   Symptom: qb of the final mux had a 137 ps edge at tt. Cause: qb was taken from the clocked
   inverter output through an open pass gate, which the stacked devices drive weakly. Fix: qb from
   an inverter on q.

Sign set slowed a tap at slow
   Symptom: at slow, pre2 with its sign set came 19 ps later than without, a 29 ps tap spread.
   Cause: the qb inverter of rt_latch (0.4 um n) and the narrow pmos of sign_swap charged the mux
   input with a tail that had not settled when the mux selected it. Fix: qb inverter equal to the
   q inverter and the sign_swap pmos at 1.2 um. The sign now moves a tap by 4 ps or less.

I-Q error from clock loads
   Symptom: I-Q error of -6 to -8 ps at tt. Cause: ci carried three latches and three final muxes
   against two and two on cq. Fix: the latches that close on the fall of I moved to cib_n.

rt_latch clock-to-q over budget
   The C2MOS latch and its q inverter take 155 to 160 ps at slow with a settled input, against
   80 ps in the block budget. Each latch drives the next latch, its qb inverter and, through a sign_swap,
   a final mux input, and two stages into that load cannot reach 80 ps at slow in this process.
   Every latch output still has about 200 ps or more to settle before its mux selects it, and no bit
   is wrong at any corner. Meeting the figure would need the mux inputs buffered apart from the
   latch chain, which adds a stage and devices to every tap.

Main tap delay depends on the tap code
   Symptom: with every magnitude bit set, main reached its predriver output 14 to 28 ps before
   the other taps, against 5 ps with the 126 fF estimate. Cause: p2 and n2 load the main input of
   a segment only while that segment carries main, so main drives 8 units with every bit set and
   84 with none (about 31 to 95 fF of driver input besides the 40 fF of wire). Fix: tap_main
   sized for the middle of that range (first predriver stage 2.8 um n, split inverters 1.5 um n),
   which puts main within 7 ps of the other taps at tt for 71 and 135 fF of capacitive load, the
   two ends. With the driver at the bench code main runs 4 to 9 ps late. A segment that loads its
   main and tap inputs alike whatever its select would remove the dependence.

Bench step
   The first tap_retimer run with a 2 ps step took 277 CPU s. The benches now leave the step to
   ngspice with a 20 ps ceiling, which moves tap delays by under 2 ps.

SST driver
----------

Switch trim behind one rppd
   Symptom: a leg whose switch alone was trimmed behind a shared rppd (60 %) gave a first step of
   about 3.4 % at the slow corner. Cause: the switch resistance moves 1.7 times (NMOS) to 1.9 times
   (PMOS) from fast to slow, so the switch alone must cover a range of more than 4, and binary
   conductance steps are largest at code 0. Fix: each trim step adds a whole branch with its own
   rppd, so the range needed is that of the unit (about 1.8) and every step is near a.

Narrow and long fingers
   Symptom: the first sweep was not monotonic (31 to 32 raised the pull-up by 0.75 %) and odd codes
   stepped 1.5 times more than the carries. Cause: switches at 0.15 um width conduct 1.5 to 1.7
   times more per width than at 1 um, and long-L NMOS twice as much per square as at 0.13 um.
   Fix: fingers stay at 0.5 to 1 um (PMOS) and 0.3 to 0.6 um (NMOS), and long switches are sized
   from rho (L + dL) / W fitted at 0.1 V.

Drop across the switching units
   A tap of 15 units steps by 13.5 mV a unit against 14.3 mV for main (84 units, within 0.3 % of
   the divider). The switching units of a small tap carry most of vdd, so their switches leave the
   linear region. De-emphasis reads about 5 % of its dB value low for the same reason. The pulse
   responses carry this, since the model takes them as simulated.

Slow tail of the small branches
   The node between a trim switch and its data switches loses charge at each edge and recovers
   through the trim switch, so a unit reaches 98 % of its step 70 ps after the gate edge and the
   rest within about 200 ps.

Operating points per code
   One op per code needed gmin stepping and took 8 s. Sweeping one source that is split into code
   bits lets each point start from its neighbour, and 128 points take about 70 s.

Channels
--------

* Symptom: the short ladder (120 sections, 17 ps) differed by 8 % of the peak
  from the distributed line. Cause: the lumped sections lag above 3 GHz, where
  the short channel still passes the pulse's edges. Fix: the model evaluates
  the ladder's own sections, and the difference to the distributed line is
  stated above.
* Symptom: the first short ladder (120 sections, loss every second section)
  took 104 CPU seconds for 10 ns at 1 ps steps. Cause: 115 extra unknowns per
  loss group. Fix: loss lumped every tenth section and 100 sections. The pulse
  error rose from 0.9 % to 1.4 %.
* Symptom: 64 ns of the long ladder alone costs 1076 CPU seconds at 1 ps
  steps (16.7 ms a step), several times a transistor lane's own cost. Cause:
  about 8000 unknowns, most of them in the sections' L, K and C. Not fixed:
  fewer sections move the ladder further from the distributed line, and four
  poles per loss term fail the pulse check. A lane run should let the step
  grow where the transistors allow (282 s at 5 ps steps).
* Symptom: four poles per loss term gave 5.8 % pulse error on the long
  channel. Cause: 10 % ripple in the fitted loss tangent. Fix: five poles.
* Symptom: every section logged an incomplete set of K couplings. Cause:
  inductance terms under 0.01 nH/m are dropped. Fix: zero couplings are written
  as K elements too.
* Symptom: a step on the long channel settled 1 % short of the DC divider
  at 20 us. Cause: band-edge ringing of the zero padding at coarse sampling,
  and the slow skin-effect tail. Fix: the input is held for the settling time
  before the padding.

Equaliser model
---------------

- The T-spaced target first came out with 0.5 at its neighbours, so the comparison curve
  was the half-baud target on T-spaced taps. The cause was ``numpy.isclose`` with its
  default absolute tolerance of 1e-8, under which 200 ps and 400 ps compare equal. The
  spacing test now uses a relative tolerance alone, and a test checks both targets.
- On an ideal channel two neighbouring taps at half weight meet the half-baud target as
  exactly as main alone, so S ties at 1 over much of the sweep. Ranking by S alone would
  then keep a set whose side tap needs 42 units. The choice walks up the sorted S until
  a set fits the ranges, and a test covers the tie.
- On a skin-effect-only stand-in line at 4 dB, the smallest S of the half-baud set came
  with two neighbouring taps of nearly equal weight (pre1 of 40 units beside main at 34).
  On the short channel model, with ideal driver pulses, such sets (post1 of 37 beside
  main at 36) lie within 3 % of the smallest S. They do not fit the 15-unit range, and
  the choice passes over them to the next set that fits.
- In the driver pulses at tt the main tap crosses 50 % of its peak 72 ps later on the
  rising edge and 97 ps later on the falling edge than pre2, pre1 and post1 (post2 lags
  them by 10 to 16 ps). The model takes each tap's pulse as simulated, so this skew moves
  the chosen codes. Whether it belongs to the driver or to the bench's input buffers,
  which drive 84 units of gate load for main against 15 for a side tap, is open. If it is
  the bench's, the codes chosen here will not match the lane.
- ``model.channel.far_end_pulse`` returns only as many samples as its input. A driver
  pulse of a few nanoseconds would lose the long channel's delay and tail, so the record
  is padded before the channel is applied.

Pattern logic and measurements
------------------------------

.. list-table::
   :header-rows: 1

   * - Symptom
     - Cause
     - Fix
   * - The reset check fired on clean outputs.
     - Icarus 13 evaluates ``$isunknown(...)`` as true inside an if condition, although it prints 0.
     - The benches test the XOR reduction of the outputs against 1'bx.
   * - yosys stopped with a syntax error in tx_prbs.
     - ``read_verilog -sv`` does not accept ``return`` in a function.
     - Results are assigned to the function name.
   * - yosys inferred latches in tx_prbs.
     - For-loop variables declared inside the if and else branches of a function.
     - Both extensions are computed outside any branch and selected after.
   * - A trial gearbox with its word clock reset low gave unknown outputs in tb_word_order.
     - A reset net initialised to 0 in its declaration gives no edge, so asynchronous resets acted only on clock edges and the generator's clock never rose.
     - The benches drive rst_n from unknown to 0 at 10 ps. The tests then reject that gearbox because it skips the seed word.
