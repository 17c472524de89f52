Data path
=========

Design
------

The bytes d[7:0] enter ser_8to2 at 312.5 Mb/s. Four ser_mux2 cells on ck312 pair bits four apart
((d0, d4), (d2, d6), (d1, d5), (d3, d7)), and two ser_mux2 cells on ck625 take the even stream
(d0, d2, d4, d6) from the first two and the odd stream (d1, d3, d5, d7) from the last two. Each
even and odd pair leaves on the same ck625 edge.

A ser_mux2 samples both inputs on the rising edge of its clock. The d0 input passes a latch open
while ck is low and one open while ck is high, and is selected while ck is low. The d1 input
passes one more latch, open while ck is low, and is selected in the following high half. Each mux
input is therefore held by its latch for the whole half in which it is selected. A ser_mux2 is
five C2MOS latches, an input inverter on d1 (the d1 path has one latch more), a clocked-inverter
mux and an output inverter.

tap_retimer captures both streams in latches that close on the rising edge of I (E0 and O0). The
odd stream passes one more latch that closes on the falling edge of I (O1), and each further half
UI is one latch on the next quadrature phase:

.. list-table::
   :header-rows: 1

   * - latch
     - closes on
     - clock pair (ck, ckb)
   * - E0, O0, O3, E4
     - I rise
     - cib, cib_n
   * - O1, E2, O5
     - I fall
     - cib_n, cib
   * - E1, O4
     - Q rise
     - cqb, cqb_n
   * - O2, E3
     - Q fall
     - cq, cq_n

The latches that close on the falling edge of I take the complement of the Ib buffer rather than
the I buffer. The I buffer then carries the three I muxes alone (17 um of gate on each output)
and the Q buffer two muxes and two latches (12 and 14 um), which holds the I-Q error at the muxes
to a few ps.

.. list-table::
   :header-rows: 1

   * - tap
     - select clock
     - ck high
     - ck low
     - sign
   * - 0 (pre2)
     - I
     - E0
     - O1
     - pre2_s
   * - 1 (pre1)
     - Q
     - E1
     - O2
     - pre1_s
   * - 2 (main)
     - I
     - O3
     - E2
     - none
   * - 3 (post1)
     - Q
     - O4
     - E3
     - post1_s
   * - 4 (post2)
     - I
     - E4
     - O5
     - post2_s

Each tap sends the serial stream n T/2 after tap 0. A sign_swap on the even and on the odd input
of a signed tap passes the latch's qb instead of q when the sign bit is set. Every latch output
changes in the half before its mux selects it, so the delay from the select clock to the pad does
not depend on the data path ahead of the mux.

The final mux of a side tap is two clocked inverters with the clock devices at the supplies and the
data devices at the output, so a select edge does not depend on the level an inner node kept from
an earlier bit. Main's is two inverters, each driving the output through a pass gate, so that
neither holds an earlier bit and the idle input, which changes while the output still settles
from the select edge, does not kick it through its data devices. Then comes an inverter for q and
one more for qb. The one-inverter skew between q and qb is the same on both edges, so it
shifts the differential crossing by half of it and adds no duty error. The predriver is two
inverters per leg, both stages in proportion to the units the tap can drive. Each tap's final mux
and predriver form one drawn leaf: tap_side for pre2, pre1 and post1 (15 units), tap_post2 for
post2 (31 units) and tap_main for main, sized so its delay matches the side taps.

clk_buf makes out through an always-on pass gate and two inverters and outb through three
inverters, so both paths have three stages. A latch of cross-coupled inverters between the two
second stages pulls them into step. The output stages (16 um nmos and 30.6 um pmos, in fingers of
2 um or less) are wide enough that the unequal and data-dependent clock loads of the latches move
the crossing by about 1 ps. Skew between ck and ckb of a final mux turns directly into a
data-dependent delay, so out and outb must cross within 2 ps of each other at every corner.

The clk_buf bench (``benches/clk_buf.sp``, sign-off bench clk_buf, row clk_buf_crossing) drives
each of the six buffers of the slice from its own source through 50 Ohm with 50 ps edges and the
10 fF pin wire, at the slice's clock phases, into the leaf cells and wire it carries in the slice:

.. list-table::
   :header-rows: 1

   * - buffer
     - out and outb carry
   * - I
     - pre2 and post2 final muxes and tap_main, 30 fF each
   * - Ib
     - E0, E4, O0 and O3 closing on cib, E2, O1 and O5 on cib_n, 30 fF each
   * - Q
     - pre1 and post1 final muxes, E3 and O2, 30 fF each
   * - Qb
     - E1 and O4, 30 fF each
   * - ck625
     - two ser_mux2, 16 fF each
   * - ck312
     - four ser_mux2, 30 fF each

Every mux and latch input changes while it is not passed, from sources that take all four pairs of
levels over four periods, and every output of the load carries its wire and the input of the
next stage as a capacitor. Each period after the first is measured. The bench prints, for each
buffer and as the worst over all of them, outb's 50 % time less out's on the edge where out rises
and on the one where it falls (signed, so a late outb is positive), the largest of their
magnitudes (crossing_ps), the duty error of out (its high time less half the period), out's
slowest 20-80 % edge and the buffers' power with the loads they charge. It gives 1.08, 1.43 and
1.30 ps at slow, tt and fast, from 40 to 52 CPU s a run (design notes, Clock buffer).
``make clk_buf_mismatch`` runs it over 64 fixed-seed mismatch samples at tt.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices
     - behaviour
   * - clk_buf
     - in out outb vdd vss
     - 16
     - out follows in, outb its complement
   * - ser_mux2
     - d0 d1 ck ckb q vdd vss
     - 32
     - samples on ck rise, d0 while ck low, then d1 while ck high
   * - rt_latch
     - d ck ckb q qb vdd vss
     - 8
     - transparent while ck is high, dynamic while it holds
   * - sign_swap
     - d db sign q vdd vss
     - 6
     - q = db when sign is set, else d
   * - tap_side
     - de do ck ckb outp outn vdd vss
     - 20
     - final mux and predriver of pre2, pre1 and post1
   * - tap_post2
     - de do ck ckb outp outn vdd vss
     - 20
     - final mux and predriver of post2
   * - tap_main
     - de do ck ckb outp outn vdd vss
     - 20
     - final mux and main predriver
   * - ser_8to2
     - d0..d7 ck312 ck625 even odd vdd vss
     - 208
     - even and odd at 1.25 Gb/s
   * - tap_retimer
     - even odd ci ci_n cib cib_n cq cq_n cqb cqb_n pre2_s pre1_s post1_s post2_s p0 n0 .. p4 n4 vdd vss
     - 236
     - five tap streams at the driver inputs
   * - tx_slice
     - as the slice interface
     - 1736
     - four clk_buf, ser_8to2, tap_retimer, sst_driver, two pad_esd, and since the calibration was
       added zq_replica, zq_vref, zq_sel and zq_cmp

The counts above were taken before the tap-timing repairs, which brought the driver from 1260 to
1404 transistors, before the calibration blocks were added, and, but for clk_buf itself, before
clk_buf grew from 8 to 16 transistors (48 more in tx_slice, 16 of them in ser_8to2). The data path of tx_slice, the
driver left out, held 476 transistors then.

Clock and data sources
----------------------

benches/sources.py sets one timing for every corner. I rises first at 1 ns, Q follows by 200 ps,
ck625 rises 110 ps and ck312 840 ps after an I rise, the middle of the clock window common to every
corner and crossing (see the clock interface below). The bytes are applied half a ck312 period ahead of the
ck312 rise that samples them, less 60 ps for the kit buffers. sample_312, sample_625, pair_start,
retime_edge and tap_bit_start give the edges of this plan, and AGGRESSOR_T0 is the start of the
first main bit at the clock sources. data_sources takes a supply net for its buffers (vdd unless
given).

Results
-------

These figures were taken with the first clk_buf (pass gate and one inverter for outb), and with
the side taps' mux and predriver as separate schematic leaves (final_mux, predrv_tap). They were
not taken again after either change.

``python3 -m benches.tap_retimer`` drives three bytes through the clock and data sources,
ser_8to2 and tap_retimer into the sst_driver, with pads through 50 Ohm to vdd/2 and the trim at
the hand code of the corner. About half of every tap's segments carry the tap (pre2 7, pre1 8,
post1 7, post2 15), so main drives 47 units. It reads all five predriver outputs (pN less nN)
once with no sign and once with pre2 and post1 negative, 120 bits each run, and counts a tap whose
delay after its own grid is off the median of the taps by more than a quarter UI as wrong in every
bit. Clock-to-q is taken at E1, E2, O1 and O2 where the input settled at least 30 ps before the
latch opened. Delays run from the select edge at the clock source, clk_buf included. Where two
values stand, they are of the runs without and with signs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - budget
   * - errors (240 bits)
     - 0
     - 0
     - 0
     - 0
   * - first latch setup (ps)
     - 404
     - 344
     - 444
     - 150
   * - first latch hold (ps)
     - 374
     - 429
     - 345
     - 150
   * - clk_buf I-Q error, ci to cq (ps)
     - -3.7 / -6.0
     - -4.5 / -7.3
     - -3.0 / -4.8
     - 10
   * - clk_buf I-Q error, cib to cqb (ps)
     - -6.9
     - -9.2
     - -5.5
     - 10
   * - clk_buf duty error (ps)
     - 3.1
     - -3.6
     - -2.5
     - 10
   * - rt_latch clock-to-q (ps)
     - 122
     - 180
     - 89
     - 80 at slow
   * - final_mux 20-80 % edge (ps)
     - 48
     - 67
     - 39
     - 70 at slow
   * - select edge to pN less nN, taps 0 to 4, no signs (ps)
     - 335 334 341 332 337
     - 476 475 477 474 477
     - 243 242 251 241 246
     -
   * - tap delay spread (ps)
     - 9.3 / 8.7
     - 3.6 / 5.2
     - 10.5 / 10.5
     - about 10 at tt
   * - CPU (s, both runs)
     - 586
     - 545
     - 631
     -

``python3 -m benches.ser_8to2`` checks 32 even and odd bits (four bytes) into the input load of
the first retiming latches: no errors at any corner, launch delay from ck625 232 ps (tt), 329 ps
(slow) and 168 ps (fast), 20 CPU s a run.

``python3 -m benches.tap_retimer slice`` runs tx_slice at tt with every magnitude bit and sign
clear, so that main alone drives the pads (50 Ohm to vdd/2 a side). Two bytes (16 bits) reached
the pads with no error, 587 to 599 mV each side of zero differential, 507 ps after the select
edge at the clock source. It took 247 CPU s for 13.5 ns.

Clock interface
---------------

ck625 and ck312 come from one divider outside the slice, so they keep their phase to each other
and move together against cki. The gearbox launches the bytes on ck312, so the bytes move with
them. Nothing inside ser_8to2 changes when this phase moves. It moves the even and odd edges
against the first retiming latches (E0 and O0) and against the muxes that select the latches
behind them.

The window is the range of the common phase in which ser_8to2 and tap_retimer keep the bit
order. Its early edge comes where E0 and O0 take the next pair. At tt the late edge comes where
they miss the pair. At slow it comes earlier, about 230 ps before cib falls against about 110 ps
at tt, because a late pair still passes through E0 while the pre2, pre1 and post1 muxes already
select the even latches, so taps 0, 1 and 3 read the old bit. The tap timing degrades before the
bits fail. Within 10 ps of the late edge, taps 0 and 1 run about 60 and 40 ps late at tt, and the
five tap delays spread over 33 ps at slow_cold against 5 ps at the bench phase, so the phase must
stay well inside the window.

Bench
~~~~~

``python3 -m benches.clock_window`` (sign-off bench clock) runs the deck
``benches/clock_window.sp``: ser_8to2 and tap_retimer from the clock and data sources, the four
clk_buf on the quadrature phases and the pin wires as tx_slice connects them, and the driver's
segment gates as 1.5 fF a unit on the predriver outputs. The script writes only the corner, the
sources and the stop time into an include beside the deck. Two bytes (0x4B, then its complement
0xB4) switch every data pin and give unlike even and odd bits.

- A run moves the quadrature clocks against ck625, ck312 and the bytes, which is the same as
  moving ck625 and ck312 together against cki.
- A run passes when the 16 even and odd bits and the first 12 bits at each of the five
  predriver outputs are right. The tap bits are read on the grid of the bench phase, so a pair
  taken on the neighbouring I edge counts as errors.
- The bench phase is run first. Its first-latch setup and hold, less the clk_buf delay, give the
  first trial at each edge. The step starts at 10 ps and doubles until the verdict changes, and
  the last interval is then halved down to 10 ps.
- An edge is the last passing shift, so the true edge lies less than 10 ps beyond it. A negative
  shift is ck625 and ck312 earlier. The margin is the smaller distance from the bench phase to an
  edge.
- If the bench phase fails, a passing shift is first sought on a 160 ps grid within one I period.
  A scan with no passing shift, or with no failing shift within one I period, stops with an error
  and prints no figure.

Window
~~~~~~

The bench phase is 110 ps (ck625) and 840 ps (ck312) after an I rise at the clock sources. The
figures below are transistor simulations of the schematic leaves. tt, slow and fast come from
``signoff sim signoff/orcfirdriver.toml clock --corner C``, which judges the row clock_margin
(at least 150 ps), run again with the present clk_buf and the drawn tap_main. The crossings of
``benches/spice.py`` come from ``SIGNOFF_CORNER=C python3 -m benches.clock_window``, outside
sign-off, and were run with the first clk_buf only.

.. list-table::
   :header-rows: 1

   * - corner
     - early edge (ps)
     - late edge (ps)
     - window (ps)
     - margin (ps)
     - runs
     - CPU (s)
   * - tt
     - -316
     - +463
     - 779
     - 316
     - 9
     - 228
   * - slow
     - -406
     - +274
     - 680
     - 274
     - 11
     - 249
   * - fast
     - -248
     - +530
     - 778
     - 248
     - 9
     - 224
   * - slow_cold
     - -421
     - +286
     - 707
     - 286
     - 11
     - 380
   * - fast_hot_low
     - -298
     - +469
     - 767
     - 298
     - 7
     - 275
   * - slow_passives_fast
     - -414
     - +298
     - 712
     - 298
     - 9
     - 327
   * - fast_passives_slow
     - -264
     - +515
     - 779
     - 264
     - 9
     - 377

With the first clk_buf at every corner (tt -321 to +448 ps, slow -428 to +264 ps, fast -256 to
+523 ps), the window common to every corner and crossing ran from -256 to +264 ps about the bench
phase, so a ck625 rise at the clock sources could lie from 146 ps before to 374 ps after an I
rise, with ck312 rising 730 ps after ck625, and the bench phase lay 256 ps inside its nearer edge.
This is the figure in the datasheet. With the present clk_buf, tt, slow and fast alone give a
common window of -248 to +274 ps, and the crossings have not been run again.

Until this bench ran, the phases were 260 ps and 990 ps. The late edge then lay 110 ps after the
bench phase at slow (138 ps at slow_cold, 149 ps at slow_passives_fast), while the early edge lay
410 ps or more before it at every corner and crossing. Both phases were moved by -150 ps to the
middle of that common window (-410 to +110 ps). The ser_8to2 and tap_retimer figures under
Results were taken at the former phases. At the new phases both benches still give every bit in
order at tt, with at least 150 ps of setup and hold at the first latches (554 and 225 ps in the
clock bench).
