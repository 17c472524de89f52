SST driver
==========

Design
------

Each leg (txp, txn) is 84 units of 4.2 kOhm in 18 segments. Each segment is one seg_select and one
unit cell of its weight (sst_unit1, sst_unit2, sst_unit4, sst_unit8 or sst_unit16), and one code_bus
serves all 18. The txp and txn halves of a segment share one instance of each, because their data is
complementary: a shared static switch carries the current of one half at a time, which halves the
trim and enable switches. The whole driver holds 1164 MOSFETs and 252 rppd.

A unit leg is a base branch and six binary trim branches in parallel. Each branch is its own rppd
(60 %) with a pull-up and a pull-down switch (40 %), and trim branch k has 2^k a of the base
conductance (a = 1.5 %). A trim branch is a data switch in series with a static trim switch gated
by cpu (zpu inverted once in code_bus) or zpd. The enable switches in series with the supplies turn
every branch off when oe is low. Branches that would need a resistor longer than 60 um keep that
length and put the rest of their resistance in the trim switch with a longer L, never in the data
switch.

Trim branch k of a segment of weight w has w 2^k a of one unit's base conductance, so the trim
branches of the five weights form one binary ladder of ten drawn sizes, and branch k of weight w is
drawn exactly as branch k + 1 of weight w/2. A switch at 0.1 V behaves as rho (L + dL) / W (1575 Ohm
and dL = 0.033 um for PMOS, 392 Ohm and dL = 0.145 um for NMOS, per 0.13 um of L and 1 um of W),
and the fingers are kept at 0.5 to 1 um (PMOS) and 0.3 to 0.6 um (NMOS), where the resistance per
width is flat within 3 %. The data switch takes 3/4 of the branch switch resistance or less, and the
trim switch the rest. Every width and length lies on the 5 nm grid.

.. list-table:: Drawn trim branch sizes (um; w/l, and fingers where more than one)
   :header-rows: 1

   * - size
     - conductance
     - weights (branch)
     - rppd
     - PMOS trim
     - PMOS data
     - NMOS trim
     - NMOS data
   * - 0
     - a
     - 1 (0)
     - 0.5/60
     - 0.5/13.855
     - 0.5
     - 0.5/55.93
     - 0.3
   * - 1
     - 2 a
     - 1 (1), 2 (0)
     - 0.5/60
     - 0.5/6.175
     - 0.5
     - 0.5/25.035
     - 0.3
   * - 2
     - 4 a
     - 1 (2), 2 (1), 4 (0)
     - 0.5/60
     - 0.5/2.335
     - 0.5
     - 0.5/9.585
     - 0.3
   * - 3
     - 8 a
     - 1 to 8
     - 0.5/56.25
     - 0.5/0.495
     - 0.5
     - 0.5/2.19
     - 0.3
   * - 4
     - 16 a
     - 1 to 16
     - 0.5/28.125
     - 0.5/0.15
     - 0.5
     - 0.5/0.795
     - 0.3
   * - 5
     - 32 a
     - 1 to 16
     - 0.5/14.065
     - 1.88, 2 fingers
     - 0.625
     - 0.57
     - 0.3
   * - 6
     - 64 a
     - 2 to 16
     - 0.5/7.03
     - 3.76, 4 fingers
     - 1.25, 2 fingers
     - 1.575, 3 fingers
     - 0.525
   * - 7
     - 128 a
     - 4 (5), 8 (4), 16 (3)
     - 0.96/6.75
     - 7.52, 8 fingers
     - 2.505, 3 fingers
     - 3.15, 6 fingers
     - 1.05, 2 fingers
   * - 8
     - 256 a
     - 8 (5), 16 (4)
     - 1.92/6.75
     - 15.04, 16 fingers
     - 5.01, 6 fingers
     - 6.325, 11 fingers
     - 2.1, 4 fingers
   * - 9
     - 512 a
     - 16 (5)
     - 3.84/6.75
     - 30.07, 31 fingers
     - 10.01, 11 fingers
     - 12.6, 21 fingers
     - 4.2, 7 fingers

Switches without a length are at 0.13 um. The base branch of weight w has w times the widths of
one unit's base (PMOS 0.98 um, NMOS 0.41 um, rppd 0.5 um by 6.75 um), rounded to the grid, and the
enable switches are 32 times the base switch. Each weight is its own cell, because signoff keeps of a cell's file only the
subcircuits that its own subcircuit reaches, so the ladder sizes are written out in each of the five
files.

seg_select selects tap or main with two tristate inverters, one on each input, and drives both
the pull-up and pull-down data switches of its half from one inverter (gate driver). The select
is static, so it sits at the output of each tristate and the idle input does not couple into the
gate driver. Because every input of a segment sees the same gate whatever the select, a predriver
carries all of its segments at every tap code (main about 150 fF with its wire, a 15-unit tap about
40 fF). The txp half takes tapn and mainn, so that its gate driver, which inverts, turns the pull-up
on while tap is high.

Static gates
------------

code_bus makes every static inversion of the driver once: cpu0..cpu5 from zpu0..zpu5, oeb from oe,
and the complement of each of the 17 magnitude bits, which its segment's tristate selects take
beside the bit itself. The main segment's select is tied high and its complement low, so it needs
no inverter. code_bus also carries the estimated wire of each line: the trim, zpd and enable lines
run along the 84 units at 4 um a unit and drop 2 um into each segment (74 fF each), and each
select pair runs from code_bus, at the pre2 end, to the middle of its segment (0.8 fF for pre2's
1-unit segment to 61 fF for post2's 16-unit one). Its inverters are 1 um PMOS and 0.5 um NMOS (2 um
and 1 um for oeb, which drives 2.6 mm of enable gate), so each static line is held firmly against
the coupling of the gates that switch beside it. Before, seg_select held eight minimum inverters
(selb, oeb and cpu0..cpu5) in each of the 18 segments, 288 MOSFETs that the lane evaluated at every
time point. code_bus has 48.

The other static gates that repeat in each segment stay there:

- The trim and enable switches carry their own segment's current. A switch shared between
  segments would carry the sum of the currents of taps that switch at different times, so the drop
  across it would move one tap's level with another tap's data.
- The select devices of the two tristates sit in series with the segment's own data path, between
  its predriver input and its gate driver.
- The main segment's idle tristate carries no signal, but it loads the main predriver exactly as the
  main input of a side segment does, and tap_main is sized for that load.
- zq_replica keeps its own code inverters, because it is a block of its own with code lines that
  reach it 100 um from the driver's bus.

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
- The clocked devices of every final mux sit at the supplies. With them at y, a node
  inside a stack kept an earlier bit and was dumped onto y at the select edge, which moved the edge
  with the data history.

The predrivers of tap_side and tap_post2 follow units + 21 (20 fF of wire and the tap's segments),
and the sizes of tap_main set main into the same slot as the side taps.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - parameter
   * - code_bus
     - zpu0..zpu5 zpd0..zpd5 oe pre2_m0..pre2_m3 pre1_m0..pre1_m3 post1_m0..post1_m3 post2_m0..post2_m4
       cpu0..cpu5 oeb pre2_m0b..post2_m4b vdd vss
     -
   * - seg_select
     - tap main tapn mainn sel selb gp gn vdd vss
     - weight
   * - sst_unit1, sst_unit2, sst_unit4, sst_unit8, sst_unit16
     - gp gn cpu0..cpu5 zpd0..zpd5 oe oeb padp padn vdd vss
     -
   * - pad_esd
     - pad vdd vss
     -

tap and main feed the txp half and tapn and mainn the txn half. gp and gn are the data gates
(low pulls the pad up), cpu the inverted pull-up codes, and each magnitude bit's complement
(pre2_m0b and so on) is the selb of its segment.

Figures
-------

Impedance with the pad loaded by 50 Ohm to vdd/2, from the driver sweep of the zcal bench
(``signoff sim signoff/orcfirdriver.toml zcal --corner C --samples 0``), schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - pull-up code 0 / 63 (Ohm)
     - pull-down code 0 / 63 (Ohm)
     - largest step pull-up / pull-down
     - code nearest 50 Ohm (zpu, zpd)
   * - tt
     - 69.7 / 35.6
     - 69.0 / 34.9
     - 1.53 % / 1.56 %
     - 26 (49.8 Ohm), 24 (50.2 Ohm)
   * - slow
     - 84.9 / 43.1
     - 86.3 / 42.9
     - 1.56 % / 1.74 %
     - 45, 45
   * - fast
     - 57.3 / 29.3
     - 59.4 / 30.2
     - 1.52 % / 1.63 %
     - 10, 12

Both legs give the same figures, and every sweep falls with the code. The calibration found
zpu 25, 45 and 9 and zpd 24, 44 and 11 at tt, slow and fast, where the driver reads 50.36, 50.17
and 50.36 Ohm pulling up and 50.16, 50.49 and 50.62 Ohm pulling down.

Driver rows at the codes that tx_logic sets at the corner, from ``signoff sim
signoff/orcfirdriver.toml driver --corner C`` (``python3 -m benches.driver_pulse rows``), schematic
with the extracted tap_main:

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
     - -16.8 dB
     - 10.98 dB
     - 0.63 dB
     - 0.00 dB
   * - fast
     - -15.8 dB
     - 11.35 dB
     - 0.59 dB
     - 0.00 dB

The same bench prints the driver's MOSFET count (1164). Every tap is switched alone through its
own final mux and predriver from a clk_buf fed through 50 Ohm with 50 ps edges, with the stored
code set of each mode applied (a tap stored at zero gets its 1-unit segment from main). The slot
of a code set is the mean of all five taps' rising and falling delays from their select edge, both
mux inputs included. The skew is the worst distance of any edge from that slot, and the pulse width
is taken at half the step on a one-UI pulse, through each mux input first. Main alone is run at 8
and at 84 units.

.. list-table::
   :header-rows: 1

   * - corner
     - tap skew (limit 10 ps)
     - pulse width error (limit 10 ps)
     - main, 84 less 8 units
     - main at 8 or 84 units from the slot
   * - tt
     - 8.5 ps
     - 9.6 ps
     - 7.8 ps
     - 7.7 ps
   * - slow
     - 8.9 ps
     - 9.3 ps
     - 12.7 ps
     - 13.2 ps
   * - fast
     - 6.3 ps
     - 5.4 ps
     - 4.2 ps
     - 8.6 ps

These figures come from the clean-clone sign-off run (``signoff sim signoff/orcfirdriver.toml
driver --corner C`` repeats them), with tap_main, tap_side, tap_post2 and clk_buf as extracted
from their layouts. The data devices of each seg_select input are skewed, the txp half's pmos one
way and nmos the other and the txn half's the other way round: main's by 4.5 % and the tap
input's by 7.55 % in the 1-unit segment, 6.2 % in weights 2 and 4 and 6.65 % in 8 and 16. The
idle taps hold the pad at a level that depends on the mode, and at slow that makes the pulses of
positive taps long and those of negative taps short in long mode and the other way round in short
mode, by up to 15 ps. The skews set main and the side taps of both modes either side of the
target, and the q inverters of tap_side and tap_post2 set the side taps' delays against main's.
Main at 8 units is a minority of the leg and at 84 the whole of it, so its pad edge differs by
the switch saturation described above even with a constant predriver load.

The worst edges are short-mode post1's rise through do at tt (8.5 ps early), short-mode post2's
rise through do at slow (8.9 ps early) and short-mode main's rise through de at fast (6.3 ps
late). The worst pulses are short-mode post1's through do at tt (409.6 ps), short-mode pre1's
through do at slow (390.9 ps, pre1 stored at 0 and carried by its 1-unit segment) and short-mode
main's through de at fast (394.6 ps). Both limits are met at every corner, with 0.4 ps of margin
on the pulse width at tt and 0.7 ps at slow.
