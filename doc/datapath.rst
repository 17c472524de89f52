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

The final mux is two clocked inverters with the clock devices at the output, then an inverter for
q and one more for qb. The one-inverter skew between q and qb is the same on both edges, so it
shifts the differential crossing by half of it and adds no duty error. predrv_tap is two
inverters per leg, both stages in proportion to the units the tap can drive (parameter units, 15
or 31). tap_main holds the main final mux and predriver, sized so its delay matches the other taps.

clk_buf makes out through two inverters and outb through an open pass gate and one inverter. The
pass gate (0.7 um n, 1.5 um p) is sized so that out and outb cross within 6 ps of each other at
every corner, since skew between ck and ckb of a final mux turns directly into a data-dependent
delay.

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
     - 8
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
   * - final_mux
     - de do ck ckb q qb vdd vss
     - 12
     - de while ck is high, do while low
   * - predrv_tap
     - in inb outp outn vdd vss
     - 8
     - outp follows in, outn follows inb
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
     - four clk_buf, ser_8to2, tap_retimer, sst_driver (1260), two pad_esd

The data path of tx_slice, the driver left out, holds 476 transistors.

Clock and data sources
----------------------

benches/sources.py sets one timing for every corner. I rises first at 1 ns, Q follows by 200 ps,
ck625 rises 260 ps and ck312 990 ps after an I rise. At tt the even and odd streams then change
about 400 ps after the first latch closes. The bytes are applied half a ck312 period ahead of the
ck312 rise that samples them, less 60 ps for the kit buffers. sample_312, sample_625, pair_start,
retime_edge and tap_bit_start give the edges of this plan, and AGGRESSOR_T0 is the start of the
first main bit at the clock sources. data_sources takes a supply net for its buffers (vdd unless
given).

Results
-------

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
