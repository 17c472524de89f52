SST driver
==========

Design
------

Each leg (txp, txn) is 84 units of 4.2 kOhm in 18 segments, and each segment is one seg_select
and one sst_unit scaled by its weight. The txp and txn halves of a segment share one instance of
each, because their data is complementary: a shared static switch carries the current of one half
at a time, which halves the trim and enable switches and the code inverters. The whole driver holds
1404 transistors and 252 rppd.

A unit leg is a base branch and six binary trim branches in parallel. Each branch is its own rppd
(60 %) with a pull-up and a pull-down switch (40 %), and trim branch k has 2^k a of the base
conductance (a = 1.5 %). A trim branch is a data switch in series with a static trim switch gated
by zpu (inverted in seg_select) or zpd. The enable switches in series with the supplies turn every
branch off when oe is low. Branches that would need a resistor longer than 60 um keep that length
and put the rest of their resistance in the trim switch with a longer L, never in the data switch.

seg_select selects tap or main with two tristate inverters, one on each input, and drives both
the pull-up and pull-down data switches of its half from one inverter (gate driver). The select
is static, so it sits at the output of each tristate and the idle input does not couple into the
gate driver. Because every input of a segment sees the same gate whatever the select, a predriver
carries all of its segments at every tap code (main about 150 fF with its wire, a 15-unit tap about
40 fF). The txp half takes tapn and mainn, so that its gate driver, which inverts, turns the pull-up
on while tap is high.

Tap timing
----------

The FIR needs every tap's pad edges in their T/2 slots, whatever the code, the edge direction and
the clock edge that launches them. The path from the select clock to the pad is clk_buf, the final
mux (tap_main for main), the q and qb split, two predriver stages, the tristate and the gate driver
of seg_select, and the unit. The design rests on four points:

- The predriver load does not depend on the code, so a tap's delay does not move with its own
  code or with main's share of the units.
- A switch that turns on against the rest of the leg sees most of vdd and saturates, so it reaches
  half of its current late in its gate edge, and one that turns off reaches it early. The error
  scales with the gate edge, so the gate drivers run at a fanout of about 2.5.
- A 1-unit segment carries more gate than its weight (minimum-width trim switches) and reaches the
  pad later through its long trim resistors. The gate driver of each weight is sized so that the
  five weights cross at the pad within 3 ps of each other at every corner.
- The clocked devices of the final mux and tap_main sit at the supplies. With them at y, a node
  inside a stack kept an earlier bit and was dumped onto y at the select edge, which moved the edge
  with the data history.

predrv_tap follows units + 21 (20 fF of wire and the tap's segments), and its scale and the sizes of
tap_main set main into the same slot as the side taps.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - parameter
   * - seg_select
     - tap main tapn mainn sel zpu0..zpu5 zpd0..zpd5 oe gp gn cpu0..cpu5 oeb vdd vss
     - weight
   * - sst_unit
     - gp gn cpu0..cpu5 zpd0..zpd5 oe oeb padp padn vdd vss
     - weight
   * - pad_esd
     - pad vdd vss
     -

tap and main feed the txp half and tapn and mainn the txn half. gp and gn are the data gates
(low pulls the pad up), cpu the inverted pull-up codes. zpd passes through seg_select to the unit.

Figures
-------

Impedance with the pad loaded by 50 Ohm to vdd/2, from ``python3 -m benches.impedance``:

.. list-table::
   :header-rows: 1

   * - corner
     - pull-up code 0 / 63 (Ohm)
     - pull-down code 0 / 63 (Ohm)
     - largest step pull-up / pull-down
     - code nearest 50 Ohm (zpu, zpd)
   * - tt
     - 69.7 / 35.6
     - 68.9 / 34.8
     - 1.53 % / 1.56 %
     - 26 (49.8 Ohm), 24 (50.1 Ohm)
   * - slow
     - 84.9 / 43.1
     - 86.2 / 42.9
     - 1.56 % / 1.73 %
     - 45, 45
   * - fast
     - 57.3 / 29.3
     - 59.4 / 30.2
     - 1.52 % / 1.63 %
     - 10, 12

Both legs give the same figures, and every sweep falls with the code.

Driver rows at the hand codes, from ``python3 -m benches.driver_pulse rows``:

.. list-table::
   :header-rows: 1

   * - corner
     - worst Sdd11, 10 MHz to 1.25 GHz
     - largest de-emphasis
     - largest step to 9 dB
     - post2 off
   * - tt
     - -16.2 dB
     - 11.18 dB
     - 0.58 dB
     - 0.00 dB
   * - slow
     - -17.0 dB
     - 10.97 dB
     - 0.63 dB
     - 0.00 dB
   * - fast
     - -15.7 dB
     - 11.34 dB
     - 0.59 dB
     - 0.00 dB

Tap timing at the hand trim codes, from ``python3 -m benches.driver_pulse rows`` (the driver
bench, ``signoff sim signoff/orcfirdriver.toml driver --corner C``), schematic transistors. Every
tap is switched alone through its own final mux and predriver from a clk_buf fed through 50 Ohm
with 50 ps edges, with the stored code set of each mode applied (a tap stored at zero gets its
1-unit segment from main). The slot of a code set is the mean of all five taps' rising and falling
delays from their select edge, both mux inputs included. The skew is the worst distance of any
edge from that slot, and the pulse width is taken at half the step on a one-UI pulse, through each
mux input first. Main alone is run at 8 and at 84 units.

.. list-table::
   :header-rows: 1

   * - corner
     - tap skew (limit 10 ps)
     - pulse width error (limit 10 ps)
     - main, 84 less 8 units
     - main at 8 or 84 units from the slot
   * - tt
     - 10.5 ps
     - 7.2 ps
     - 14.2 ps
     - 14.9 ps
   * - slow
     - 13.6 ps
     - 16.8 ps
     - 20.2 ps
     - 20.4 ps
   * - fast
     - 12.2 ps
     - 8.7 ps
     - 8.1 ps
     - 14.6 ps

The figures include the clk_buf of the bench, whose outb rises 5 to 7 ps later after the source than
out does, so a tap's edges launched by ckb come that much later than those launched by ck. Main at
8 units is a minority of the leg and at 84 the whole of it, so its pad edge differs by the switch
saturation described above even with a constant predriver load.

The worst edges are main's in short mode (main 67 units, 10.5 to 13.6 ps late at the three
corners), and the worst pulses those launched through do of the positive side taps at slow
(383 ps). The skew limit is met at no corner, the pulse width limit at tt and fast.
