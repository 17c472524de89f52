Drawn tap_main
==============

Design
------

tap_main (the final 2:1 mux of the main tap and its predriver, 20 transistors) is the first block
of the slice that we draw. The layout is a short KLayout script, ``layout/tap.py``, that places
the kit's nmos and pmos PCells (library SG13_dev) and draws every wire, contact and via itself.
The same script draws the side taps (see below) from a size table at its top, and the cell is
named on the command line (``klayout -zz -n sg13g2 -rd cell=tap_main -r layout/tap.py``).
``make layout`` writes ``build/gds/tap_main.gds`` with the side taps' files, and ``make build``
runs it. When the side taps were added, tap_main's GDS from this script had the same geometry as
that of the earlier script for tap_main alone (``strmxor`` found no differences). The kit layers,
contacts, vias and supply rails of this script and of clk_buf's are in ``layout/draw.py``, which
changed no shape of either block (a KLayout XOR of every layer before and after gives zero
differences for all four cells).

Floorplan
---------

The block is one row of pmos above one row of nmos, with a 3 um channel between them for the
gates and the signal tracks. The supply rails run along the top (vdd) and the bottom (vss), and
each carries its own tap along the whole block, an n+ well tap under vdd and a p+ substrate tap
under vss, so the block ties its own well and substrate. The stages are placed from left to
right in signal order:

.. list-table::
   :header-rows: 1

   * - stage
     - pmos (fingers x um)
     - nmos (fingers x um)
     - input track
   * - mux, de and do sides
     - 8 x 0.68 in one diffusion
     - 8 x 0.315 in one diffusion
     - de, do, ck, ckb
   * - q inverter
     - 2 x 2.67
     - 2 x 0.97
     - y
   * - mp inverter (txp leg)
     - 2 x 5.71
     - 2 x 1.56
     - q
   * - qb inverter
     - 2 x 4.31
     - 2 x 1.37
     - q
   * - mn inverter (txn leg)
     - 2 x 2.74
     - 2 x 1.61
     - qb
   * - outp stage
     - 10 x 3.0
     - 10 x 1.28
     - mp
   * - outn stage
     - 10 x 3.0
     - 10 x 1.89
     - mn

Each mux input is an inverter (the data devices, at the supplies) that drives y through a pass
gate (the clock devices, at y). The mux shares one diffusion per type between its eight devices,
two fingers each, in the order vdd, de, deb, ckb, y, ckb, deb, de, vdd, do, dob, ck, y, ck, dob,
do, vdd for the pmos and with ck and ckb exchanged for the nmos. The data columns are the same in
both rows, so the de and do poly runs straight across the channel, and the clocks change columns
in the channel on Metal1 and Metal2, as the data do in the side taps' clocked inverters.

The two halves are wired as mirror images about the middle supply strip, because the inverter
outputs deb and dob swing whenever their data change and each couples into y. y rises from its
straps to the channel on one Metal3 column over that strip, deb and dob each join their pmos and
nmos straps on a Metal3 column at the outer end of their half, the ck track is drawn as long as the
ckb track, and the y track leaves for the q inverter past one clock stub of each phase. The
extracted netlist gives y 0.71 fF to deb and 0.76 fF to dob, and 0.38 and 0.37 fF to ck and ckb.

The block is 25.86 um by 15.20 um, 393 um2 (``make layout`` prints it, and the sign-off's
``tap_main.area_um2`` agrees).

Wiring
------

- Every inverter's poly fingers run across the channel and are joined by a poly bar at the level
  of their input track, with one contact and one Via1 to that track.
- Drains are joined on Metal2 straps across the middle of each diffusion, and the pmos and nmos
  straps of a stage by a Metal3 strip, which also carries the output to its track. The mux
  fingers are too short for two straps in a diffusion, so the y straps sit just below the nmos
  and just above the pmos diffusion and are reached by Metal1 on the y strips, which on the
  0.315 um nmos fingers are as wide as the strap pads.
- The channel holds three Metal2 tracks at 0.5 um pitch, and no net needs more than one of them
  at any place.
- The output stages carry about 190 fF each. Their drains are strapped on 0.66 um Metal2 with two
  Via2 a drain, and joined by a Metal3 plate over the whole stage, which is also the port.
- The rails are 1.5 um of Metal1 and Metal2 with a Via1 every 0.48 um. Every source strip runs
  straight into its rail on Metal1.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - ckb
     - Metal2
     - upper channel track over the mux
   * - ck
     - Metal2
     - lower channel track over the mux
   * - de, do
     - Metal1
     - pads on the data poly bars at the left and right ends of the mux
   * - outp, outn
     - Metal3
     - plates over the two output stages
   * - vdd, vss
     - Metal2 (and Metal1)
     - top and bottom rails

``doc/plots/tap_main_layout.png`` shows the drawn layers (``make layout_plot``).

Sizes and fingers
-----------------

The kit's model takes a single wide finger as much slower than the same width in fingers. At
slow, into 200 fF from a 50 ps input, a 48 um pmos of one finger gave a 91 ps rising edge and ten
fingers of 4.8 um gave 35 ps. The schematic therefore carries the finger count of every drawn
device (``ng``), and the sizes are set on those fingers.

main was sized while the other taps' final muxes and predrivers were still schematics with
single-finger devices, and it must reach the pad at the same time as they do. Its delay in the driver bench, where clk_buf
drives the select clocks of main and the side taps, depends far more on the mux width than the
tap_main bench (45 ps clock edges) shows, because a narrow mux stack follows the slower clk_buf
edge. We therefore set the mux width on main's pad edges in the driver bench's setting (long
codes, main alone), and fitted the later stages by least squares on the schematic with ``ng`` and
a lumped 140 fF load at tt, slow and fast so that each output's rising and falling delays are
equal.

The pass-gate mux replaced a pair of clocked inverters with their data devices at y. There the
idle input, which changes half a phase after the select edge, kicked y through the gates of its
data devices while y was still settling, and the y rise through ck came 6 to 7 ps after the same
edge through ckb at slow and slow_cold (design notes, tap_main duty at the temperature
crossings). The pass gates are stronger than the clocked inverters at the same width, so the mux
was narrowed to 0.76 of the pmos and 0.70 of the nmos finger, which puts main's pad edges back
with the side taps in the driver bench, and the pmos to nmos ratio of the mux sets each output's
rise against its fall over the five corners. The later stages kept their sizes. In the driver
bench main's pad edges lie -4.5 to +2.0 ps from the slot at tt, -8.7 to +2.9 ps at slow and -1.3
to +2.6 ps at fast.

Drawn at the single-finger block's widths, the extracted layout missed both rows (81 ps edge and
47 ps duty error at slow), because its pmos stages became much stronger than its nmos stages.
Two resizes met both rows but put main's pad edges 18 to 23 ps early (mux at full width) and
about 20 ps late (mux at 0.62 of it) in the driver bench (design notes, drawn tap_main).

Testbench and load
------------------

``benches/tap_main.sp`` loads outp and outn with their real next stage, the main inputs of the
18 seg_select instances of the driver at their weights (84 units; the main segment takes each
output on both of its inputs), and 40 fF of wire a side. The selects are set at the long-mode
codes (pre2 +2, pre1 -12, main 51, post1 0, post2 -19), each with its select complement as
code_bus makes it, and the other taps' inputs are held static, because only the main inputs load this block. An AC
check of that load at slow gave 162 to 178 fF a side with the wire (outp at 0 V and at vdd). seg_select comes from its own
schematic by an include, because it is not a cell of this block and has no layout.

de, do, ck and ckb are driven from 1.25 GHz sources with 45 ps edges behind 150 Ohm, ck and ckb
complementary. outp repeats 0 1 1 0 1 1 0 0 on the bit slots, so each select edge launches a
rising and a falling output edge, and the figures are taken in the third repetition (from 6.4 ns):

- edge_ps is the worst 20-80 % edge of outp and outn, rising and falling.
- duty_error_ps compares every rising delay of an output with every falling one, each from the
  50 % crossing of the clock that launched it, and takes the largest difference of either output.
  A difference between the de and do paths is counted as well as one between the edges.

Results
-------

Extracted figures come from ``signoff run signoff/tap_main.toml`` (SIGNOFF PASS), on the netlist
that Magic extracts from the drawn layout (devices in fingers, wire capacitance included), at the
three sign-off corners and the two temperature crossings of the locked limits (slow_cold: ss,
1.14 V, -20 C; fast_hot_low: ff, 1.14 V, 105 C). Schematic figures of the single-finger block,
before the resize, come from ``signoff sim signoff/tap_main.toml tap_main --schematic --corner C``.

.. list-table::
   :header-rows: 1

   * - row
     - limit (ps)
     - netlist
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
   * - tap_main_edge
     - 70
     - extracted
     - 45.1
     - 61.6
     - 34.1
     - 55.2
     - 45.4
   * - tap_main_duty
     - 10
     - extracted
     - 3.0
     - 2.7
     - 0.8
     - 4.4
     - 4.9
   * - tap_main_edge
     - 70
     - schematic, single-finger block
     - 72.0 (missed)
     - 103.4 (missed)
     - 52.5
     -
     -
   * - tap_main_duty
     - 10
     - schematic, single-finger block
     - 4.9
     - 9.5
     - 10.0
     -
     -

The worst duty error is that of outp at fast_hot_low, which rises 4.9 ps after it falls. The
rise/fall balance moves with the corner (outp falls 2 to 4 ps after its rise at tt and
slow_cold), and the mux's pmos to nmos ratio centres that spread. The same edge through ck and
through ckb lies at most 2.8 ps apart (slow_cold), because the idle input's change still reaches y
through about 0.7 fF of wire from its inverter output. The load's main-input data devices carry the pulse-width skew of the driver
(4.5 %, see the side taps below). The delays from the select clock are 244 to 273 ps at tt, 343 to
382 ps at slow, 179 to 198 ps at fast, 341 to 381 ps at slow_cold and 219 to 244 ps at
fast_hot_low.

The extracted netlist (``signoff extract signoff/tap_main.toml tap_main`` writes
``build/extracted/tap_main.spice``) keeps the schematic's subcircuit name and port order. It begins
with the line ``* tap_main, extracted by Magic`` and holds one flat device for
each finger and its wire capacitors (Cw0 onwards), where the schematic has 20 named devices.

In the slice
------------

``signoff/orcfirdriver.toml`` names the layout of tap_main, so every bench of that configuration
that holds tap_main (lane, model, driver, clock) simulates the extracted block, at every corner.
The lane checks the netlist that it is given before it simulates, and stops with an error and no
figure if tap_main is not in it as extracted. The 40 fF a side of wire from tap_main to the 18
segments stays in tap_retimer as an estimate, because that wire is routed at the slice level and
not in this block.

DRC and LVS
-----------

The same run gives zero errors in the kit's KLayout DRC deck (antenna and density rules are not
run on this block), an LVS match of the drawn block against ``circuits/tap_main.spice`` (Magic and
Netgen, 20 devices after parallel fingers are merged), and the extraction.

Planted fault
-------------

``tests/faults/tap_main_output_via.patch`` places the Via2 pairs of both output stages twice on
the pmos drain strap and never on the nmos strap, so the pull-downs of outp and outn are left off
their Metal3 plates. The sign-off run plants it in a copy, remakes the GDS with ``make layout`` and
expects LVS to fail, which it does.

Drawn tap_side and tap_post2
============================

Design
------

tap_side (the final mux and predriver of pre2, pre1 and post1) and tap_post2 (those of post2) have
tap_main's stages and floorplan, so ``layout/tap.py`` draws them too. Their mux is a pair of
clocked inverters with the data devices at y, in the order vdd, ckb, eh, de, y, de, eh, ckb, vdd,
ck, oh, do, y, do, oh, ck, vdd for the pmos, with the clock poly straight across the channel and de
and do changing columns in it. Otherwise only the size table differs: the fingers and finger
widths of each device group. ``make layout`` writes
``build/gds/tap_side.gds`` and ``build/gds/tap_post2.gds``.

Floorplan
---------

The stages sit in tap_main's order, with the same channel, tracks and rails. Each mux device is
drawn as two fingers in the shared diffusions, at the width of the former single-finger device,
so the select clocks drive the same gate width as before. The q inverter is a single finger on each side.

.. list-table::
   :header-rows: 1

   * - stage
     - tap_side pmos
     - tap_side nmos
     - tap_post2 pmos
     - tap_post2 nmos
   * - mux (fingers x um, one diffusion)
     - 8 x 1.6
     - 8 x 0.8
     - 8 x 1.6
     - 8 x 0.8
   * - q inverter
     - 1 x 0.62
     - 1 x 0.33
     - 1 x 0.73
     - 1 x 0.40
   * - mp inverter (txp leg)
     - 2 x 1.18
     - 2 x 0.58
     - 2 x 1.45
     - 2 x 0.74
   * - qb inverter
     - 2 x 0.45
     - 2 x 0.43
     - 2 x 0.67
     - 2 x 0.60
   * - mn inverter (txn leg)
     - 2 x 0.88
     - 2 x 0.70
     - 2 x 1.26
     - 2 x 0.90
   * - outp stage
     - 10 x 1.0
     - 10 x 0.5
     - 14 x 1.0
     - 14 x 0.5
   * - outn stage
     - 10 x 1.0
     - 10 x 0.5
     - 14 x 1.0
     - 14 x 0.5

tap_side is 25.35 um by 10.00 um (253.5 um2) and tap_post2 29.43 um by 10.10 um (297.2 um2), as
``make layout`` prints them, and the sign-off's ``tap_side.area_um2`` and ``tap_post2.area_um2``
agree. The ports are those of tap_main, on the same layers and in the same
places. ``doc/plots/tap_side_layout.png`` and ``doc/plots/tap_post2_layout.png`` show the drawn
layers (``make layout_plot``).

Two details of the script matter only for these cells:

- A finger under 0.3 um comes from the kit's PCell as a dog bone (0.3 um high at its contacts,
  with a wider gate pitch). The script places such a device 30 nm to the left, so that its gate
  lines up with the pmos above, and takes its source strip into the rail from inside the
  diffusion. Only a single finger may be that narrow. The final sizes have none, and the
  handling stays for the next resize.
- On a finger under 0.4 um the drain strap's Via1 pad and the strip together are under the
  Metal1 minimum area, so the pad is drawn over the whole strip.

Sizes
-----

The former single-finger schematics of these blocks gave 20-80 % edges of 91 to 100 ps at slow
into their segments, above the 70 ps limit, so the last stages are wider (10 and 14 fingers of
1 um pmos and 0.5 um nmos). The faster edges and the drawn fingers made the blocks earlier, and
the driver bench showed main late against the side taps already with the single-finger blocks,
so the delay is put back in a small q inverter, which also sets each block against main in the
driver bench. The first predriver stages set each output's rise against its fall within the duty
row. The pad pulse of a side tap is set in the driver instead, by the skew of the tap inputs' data
devices in seg_select (see In the slice). The attempts are in the design notes (drawn side
taps).

Testbench and load
------------------

``benches/tap_side.sp`` holds both blocks, each with its own sources: ck, ckb, de and do at
1.25 GHz with 45 ps edges behind 150 Ohm, with the pattern and measurements of the tap_main
bench. Each output drives its real next stage, the tap inputs of every seg_select of its tap at
the full code (weights 1, 2, 4 and 8 for tap_side, and 16 more for tap_post2), each select and
its complement set as the code bus makes them, plus 20 fF of wire a side. The main inputs are
held static. The rows take the worst of both blocks:

- tap_side_edge (``tap_side.edge_ps``, at most 70 ps) is the worst 20-80 % edge of outp and outn.
- tap_side_duty (``tap_side.duty_error_ps``, at most 10 ps) is tap_main's duty figure.

The bench prints each block's own figures too (``side_edge_ps``, ``post2_edge_ps``,
``side_duty_error_ps`` and ``post2_duty_error_ps``).

Results
-------

Extracted figures from ``signoff run signoff/tap_side.toml`` (SIGNOFF PASS), on the netlists
that Magic extracts from the drawn layouts:

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - limit
     - tt
     - slow
     - fast
   * - tap_side_edge, worst of both
     - 70
     - 48.1
     - 67.9
     - 35.4
   * - tap_side_duty, worst of both
     - 10
     - 3.5
     - 7.8
     - 3.9
   * - side_edge_ps
     -
     - 48.1
     - 67.9
     - 35.3
   * - post2_edge_ps
     -
     - 47.8
     - 66.9
     - 35.4
   * - side_duty_error_ps
     -
     - 3.0
     - 7.7
     - 3.9
   * - post2_duty_error_ps
     -
     - 3.5
     - 7.8
     - 2.8

At the two temperature crossings of the locked limits the same run gives tap_side_edge 62.3 and
47.0 ps and tap_side_duty 5.3 and 4.6 ps (slow_cold, fast_hot_low), against 70 and 10.

The same run gives zero DRC errors in the kit's KLayout deck for both cells, an LVS match of
each against its schematic (Magic and Netgen, "Circuits match uniquely"), and the extraction.
The edge at slow leaves 2.1 ps. Most of the duty error at slow is the difference between the
same edge launched through ck and through ckb (about 5 ps). It is the idle input's kick through
its data devices that tap_main had (design notes, tap_main duty at the temperature crossings):
with de and do changing 100 ps later in the bench, the two lie within 0.5 ps.

In the slice
------------

``signoff/orcfirdriver.toml`` and ``signoff/lane_trained.toml`` name the layouts of tap_side and
tap_post2 beside tap_main's, so every bench that holds them simulates the extracted blocks, and
the lane stops with an error if any drawn block is not in its netlist as extracted. The 20 fF a
side of wire from each side tap to its segments stays in tap_retimer as an estimate.

Tap timing with tap_main, tap_side, tap_post2 and clk_buf extracted, stored codes of both modes,
from the driver bench of the clean-clone sign-off run (figures in ps):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - tap_skew_ps
     - 10
     - 8.02
     - 8.75
     - 4.61
   * - pulse_width_error_ps
     - 10
     - 9.65
     - 8.96
     - 4.60

The side taps' pad pulses are set by the skew of the tap inputs' data devices in seg_select
(7.55 % for the 1-unit segment, 6.2 % for weights 2 and 4, 6.65 % for 8 and 16) and main's by
its own (4.5 %). Without them the drawn side taps gave pulses of 378 to 418 ps at slow. The
margins are small (0.35 ps of pulse width at tt and 1.04 ps at slow), and the skews were set on
the stored sets. The bench also prints main_extreme_slot_ps (main's edge furthest from its slot),
which has no row: -9.21, -16.20 and +5.12 ps at tt, slow and fast in the same run. The 64
mismatch samples of ``make tap_timing_mismatch`` put tap_skew over 10 ps in 44 and
pulse_width_error in 59 (design notes, tap timing under mismatch).

Planted fault
-------------

``tests/faults/tap_side_mux_strap.patch`` draws the strap of oh and ol in the mux's do half from
strip 5 to strip 6 instead of strip 7, which shorts both nodes to y and leaves their second
strips open. The sign-off run plants it in a copy, remakes the GDS with ``make layout`` and
expects LVS of the side taps to fail, which it does.

Drawn clk_buf
=============

Design
------

clk_buf (the slice's clock buffer, 16 transistors) is the second drawn block. Like tap_main it is
a short KLayout script, ``layout/clk_buf.py``, on the kit's nmos and pmos PCells, with every wire,
contact and via drawn by the script. ``make layout`` and ``make build`` write
``build/gds/clk_buf.gds``. The crossing of out and outb is the figure that matters, so the two
paths are drawn as mirror images about the middle of the block.

Floorplan
---------

The block is one row of pmos over one row of nmos with a 3.5 um channel between them, and a rail
with its own tap along the top (vdd, n+ well tap) and the bottom (vss, p+ substrate tap), so the
block ties its own well and substrate. out's path (pass gate, second stage, output stage) lies
left of the axis and outb's path (first inverter, second stage, output stage) right of it, at
mirrored places. The two latch inverters sit on either side of the axis, and the output stages
at the two ends, so out and outb have the same wire and the same neighbours. The two second
stages have sizes of their own (the pass gate's path weighted to its pmos, the inverter's to its
nmos), so the halves are drawn at mirrored places rather than as exact mirror images. The
drawing script takes every size from one table.

.. list-table::
   :header-rows: 1

   * - stage, from the axis outwards
     - pmos (fingers x um)
     - nmos (fingers x um)
     - input
     - output
   * - latch inverter, left
     - 5 x 1.33
     - 3 x 1.83
     - a2 (T2)
     - b2
   * - latch inverter, right
     - 5 x 1.33
     - 3 x 1.83
     - b2 (T4)
     - a2
   * - pass gate, left (gates to vss and vdd)
     - 2 x 1.69
     - 2 x 1.385
     - in (T3)
     - b1
   * - first inverter, right
     - 3 x 1.42
     - 3 x 1.535
     - in (T3)
     - a1
   * - second stage, left
     - 8 x 1.825
     - 4 x 1.80
     - b1 (T2)
     - b2
   * - second stage, right
     - 7 x 1.715
     - 5 x 1.955
     - a1 (T2)
     - a2
   * - output stages, left and right
     - 15 x 2.035
     - 8 x 2.0
     - b2 and a2 (T1)
     - out and outb

The output pmos is drawn at 15 x 2.035 um (30.525 um), the nearest finger on the 5 nm grid to the
schematic's 30.56 um, which LVS accepts within its 1 %. Every other drawn width equals the
schematic's.

The block is 40.12 um by 12.13 um, 486.9 um2 (``make layout`` prints it, and the sign-off's
``clk_buf.area_um2`` gives 486.86).

Wiring
------

- The channel holds four Metal2 tracks at 0.5 um pitch. T1 carries b2 and a2 from the latch to
  the output stages, T2 carries b1 and a1 to the second stages, and T3 carries in from the pass
  gate across the axis to the first inverter.
- Each latch output crosses the axis to the other latch gate, a2 on T2 and b2 on T4. The two
  crossings are equally long, and in runs on T3 between them so that it couples into both.
- The drains of each stage are strapped on Metal2 across the middle of each diffusion and joined
  by a Metal3 column, which also carries the output to its tracks. Where the nmos row has fewer
  fingers than the pmos row it is centred under it, and the gates of both rows meet on a poly bar
  at the input track.
- The pass gate has in on its outer strips and b1 on its middle strip in both rows. Its pmos gate
  is tied to vss and its nmos gate to vdd, each by a Metal3 column from a contact in the channel
  to its rail.
- The output stages' drains are strapped on 0.66 um Metal2 with two Via2 a drain and joined by a
  Metal3 plate over the stage, which is also the port.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - in
     - Metal2
     - track T3 at the axis
   * - out
     - Metal3
     - plate over the left output stage
   * - outb
     - Metal3
     - plate over the right output stage
   * - vdd, vss
     - Metal2 (and Metal1)
     - top and bottom rails

``doc/plots/clk_buf_layout.png`` shows the drawn layers (``make layout_plot``).

Testbench and load
------------------

``benches/clk_buf_block.sp`` drives one clk_buf into the load of the Ib buffer in the slice:
seven rt_latch instances (four clocked by out, three by outb, each output with 5 fF of wire and
the next latch) and 30 fF of spine a side. rt_latch is read from its own schematic, because it is
not a cell of this block. Each latch's data changes about the middle of the phase in which it
holds, every period or every second period. The input comes from a 1.25 GHz source with 50 ps
edges behind 50 Ohm and 10 fF of pin wire. Every period after the first is measured:

- crossing_ps is the worst magnitude of outb's 50 % time less out's, over both edges
  (crossing_rise_ps and crossing_fall_ps give the signed worst of each).
- duty_error_ps is the worst magnitude of out's high time less half the period.

Results
-------

Figures come from ``signoff run signoff/clk_buf.toml`` on the extracted layout (devices in
fingers, wire capacitance included) in the clean-clone CI run, which ended SIGNOFF PASS at its
five corners with zero DRC errors and an LVS match against ``circuits/clk_buf.spice``. The
extracted netlist holds 96 finger devices and gives out and outb 8.82 fF of wire each, equal to
within 1 aF.

.. list-table::
   :header-rows: 1

   * - row
     - limit (ps)
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
   * - clk_buf_block_crossing
     - 2
     - 0.739
     - 1.004
     - 0.648
     - 1.094
     - 0.480
   * - clk_buf_block_duty
     - 10
     - 0.408
     - 2.203
     - 0.419
     - 2.283
     - 1.59

Drawn at the schematic's first sizes, the extracted block put out 2 ps late on its rise at
slow, and the pass gate pmos and the first inverter's pmos were widened on the drawn layout
(design notes, drawn clk_buf). The first drawn latch then missed the crossing at slow_cold
(2.162 ps); the seven attempts that led to the present sizes, with each one's crossings at the
five corners, are in the design notes (clk_buf crossing at the temperature crossings).

In the slice
------------

``signoff/orcfirdriver.toml`` names the layout of clk_buf beside those of the tap leaves, so every
slice bench that holds clk_buf simulates the extracted block. The slice's clock-buffer bench (six
extracted clk_buf with the extracted tap leaves and the schematics of rt_latch and ser_mux2, in
the clean-clone sign-off run, 63 clock periods a corner) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - netlist
     - tt
     - slow
     - fast
   * - clk_buf_crossing (ps, at most 2)
     - extracted clk_buf
     - 0.878
     - 1.254
     - 0.978
   * - worst duty error (ps)
     - extracted clk_buf
     - -0.56
     - -2.40
     - -0.54
   * - largest 20-80 % edge (ps)
     - extracted clk_buf
     - 21.1
     - 28.8
     - 15.5

The duty error of -2.4 ps at slow (out's high time short) shortens every tap's pad pulse through
de and lengthens those through do by about as much. A first-stage resize of the first drawn block
that took it to +0.5 ps lined up the taps' edges but widened the spread of the side taps' pulses,
so it was not kept (design notes, drawn side taps), and the latch and second stages sized for the
temperature crossings were fitted with the duty error held near its former value. The mean 20-80 %
edge of out is 18.8, 25.9 and 13.9 ps at tt, slow and fast; the block's own wire adds 8.8 fF to
each output.

Planted fault
-------------

``tests/faults/clk_buf_latch_crossing.patch`` draws the left latch's crossing on T2 in place of
T4, so b2 and a2 are shorted across the axis and the right latch gate is left open. The sign-off
run plants it in a copy, remakes the GDS with ``make layout`` and expects LVS to fail, which it
does.

Drawn output stage
==================

The output stage's ten leaves are drawn by ``layout/output_stage.py`` from two size tables: the
unit cells sst_unit1, 2, 4, 8 and 16 (below) and seg_select at each of its five weights,
seg_select1 to seg_select16, because the select's widths follow its weight. ``make layout``
writes the GDS. The configuration ``signoff/output_stage.toml`` (kind analog) holds the ten leaves
at tt, slow, fast, slow_cold and fast_hot_low, with rows of our own on the leaves alone. Its bench,
``benches/output_stage.sp``, simulates the extracted netlists.

The slice does not yet simulate these layouts. With them, and with the loads the floorplan below
gives the nets between leaves, the return loss and the tap timing miss their limits (see the
design notes, output stage in the slice), so the slice keeps the leaves' schematics with their
former wire estimates.

Floorplan
---------

The 18 segments stand in two columns of nine, pre2, pre1 and main on the left and post1 and post2
on the right. Each row is a select beside its unit, the select inward, and the left column is
mirrored, so the selects and the units' pad bars face a 10 um channel between the columns. The
pad bus runs down that channel to the pads, and the taps' data pairs come down it from the tap
cells above. ``python3 -m layout.floorplan`` reads the cell sizes from the GDS and prints the
lengths. At the slice's 0.2 fF/um they give:

.. list-table::
   :header-rows: 1

   * - net (a side)
     - length (um)
     - estimate (fF)
     - schematic estimate (fF)
   * - pad bus, with a stub past each select
     - 698
     - 139.6
     - 67.2 (units' straps)
   * - main's pair, both columns
     - 767
     - 153.4
     - 40
   * - pre2 and post1 pairs
     - 156
     - 31.3
     - 20
   * - pre1 pair
     - 336
     - 67.1
     - 20
   * - post2 pair
     - 378
     - 75.6
     - 20
   * - select to unit gate pair
     - 2
     - 0.4
     - 1.2 to 13.2 (with the gp wiring now inside the unit)

The two columns are 673 x 400 um. The leaves' areas are 224 to 457 um2 for the selects and
5144 to 15530 um2 for the unit cells, about 140,000 um2 for the 18 segments.

Results
-------

``signoff run signoff/output_stage.toml`` (extracted layout, five corners) gives zero DRC errors,
LVS matches for all ten leaves, and the planted fault is caught. The leg rows hold. The worst
leg match is 1.70 % for sst_unit2 (slow_cold), 2.36 % for sst_unit4 (fast), 2.00 % for sst_unit8
(slow) and 2.51 % for sst_unit16 (slow_cold), after sst_unit8's and sst_unit16's base resistors
were made 3.3 % and 4.2 % shorter (sst_unit16 was at 3.09 % at fast before). The leg resistances
come from DC and agree between schematic and extraction. The pad capacitance per unit misses its
3.1 fF at every corner:

.. list-table::
   :header-rows: 1

   * - cell
     - pad capacitance per unit, lowest to highest over the corners (fF)
   * - sst_unit1
     - 30.5 to 33.7
   * - sst_unit2
     - 17.1 to 18.7
   * - sst_unit4
     - 10.2 to 11.3
   * - sst_unit8
     - 6.6 to 7.6
   * - sst_unit16
     - 4.8 to 6.0

The plots ``doc/plots/sst_unit1_layout.png`` and ``doc/plots/seg_select8_layout.png`` are drawn
from the built GDS by ``python3 -m layout.plot_layout CELL``.

Planted fault
-------------

``tests/faults/output_stage_unit_resistor_pitch.patch`` places each flat resistor row of the unit
cells without its own width in the row pitch. The configuration's fault entry applies it to a
copy, remakes the GDS with ``make layout`` and expects DRC to fail, which it does (54 s).

Drawn unit cells
================

Design
------

The five unit cells sst_unit1, 2, 4, 8 and 16 are drawn by one function, ``draw_unit`` in
``layout/output_stage.py``, from the size table ``UNITS`` in the same file. The trim branches of
every weight take their sizes from one ladder of ten steps (branch k of sst_unitW is step
k + log2 W), and each weight adds its own enable switches and base branch. Every device of the
schematic is one kit PCell with the schematic's fingers, so the schematics are unchanged.
``make build/gds/sst_unitW.gds`` writes a cell.

The cells are built for a low height, because 84 of them a side are stacked in the segment
column and the column length sets the pad bus and the tap data nets.

Floorplan
---------

The top half of the cell has one pmos row under the vdd rail and one nmos row over the vss rail,
with the gates contacted inside an inner channel between the rows. The inner strips of a device
run on Metal1 into that channel and its outer strips into a channel of its own next to its rail,
so a track is a net and no strap sits on a diffusion. Each channel track is Metal2 at 0.5 um
pitch.

- The gp and gn devices of each branch are placed together, base branch first and branch 5
  last, and the static and enable switches follow the branches in both rows.
- gp and gn enter at the left edge on their Metal2 tracks in the pmos half of the inner channel.
  A Metal3 column at x = 0.6 um (gp) and 1.2 um (gn) joins them to their nmos half tracks.
- In each half of the inner channel the vp or vn track lies between the gp and gn tracks, with a
  free track on either side of it and another between gn and the branch node tracks. The free
  tracks cost 3 um of height and took gp of sst_unit1 from 22.5 fF to 15.4 fF.
- Each code gate drops on Metal3 below the vss rail and leaves on its own Metal2 line to the
  right edge, at 0.5 um pitch.

The bottom half holds the resistors on the left, beside the code lines.

- Resistors longer than 7.5 um lie flat, one to a row, with the pad end at x = 2.5 um. A Metal1
  lane over the body joins the other end to a Metal3 column that rises to the branch node tracks
  under the branch's own devices. Metal1 is used for the lane because Metal2 carries the code
  lines in the same rows. The bodies are 0.83 um apart (SalBlock space).
- The short wide resistors of sst_unit4, 8 and 16 stand under their branches, with their pad
  ends on two Metal2 buses 1.2 um apart that run left to the pad bars. ``standing_resistors``
  picks, for each weight, the set that gives the lower cell.
- padp and padn leave on two Metal3 bars at the left edge (x = 0.6 um and 1.2 um), which span
  the resistor rows only. The gp and gn columns sit at the same x higher up, so the pad bus of the
  column must run to the left of the cell and land on the bars.

.. list-table:: Resistors of each cell
   :header-rows: 1

   * - cell
     - flat
     - standing
   * - sst_unit1
     - 14
     - 0
   * - sst_unit2
     - 14
     - 0
   * - sst_unit4
     - 8
     - 6
   * - sst_unit8
     - 6
     - 8
   * - sst_unit16
     - 4
     - 10

Pins and sizes
--------------

Positions are from the lower left corner of the cell, in um. gp and gn are labelled at the left
end of their tracks (x = 0.1 um). The pad bars start at y = 1.64 um (padp) and 0.3 um (padn).

.. list-table::
   :header-rows: 1

   * - cell
     - width x height
     - area (um2)
     - gp, gn (left edge, y)
     - padp, padn bars (left edge, top y)
     - code lines (right edge, y)
   * - sst_unit1
     - 160.9 x 42.1
     - 6769
     - 33.9, 31.9
     - 17.9, 16.6
     - 11.3 to 17.8
   * - sst_unit2
     - 119.4 x 43.1
     - 5144
     - 34.9, 32.9
     - 18.6, 16.8
     - 12.3 to 18.8
   * - sst_unit4
     - 140.6 x 44.3
     - 6234
     - 36.2, 34.2
     - 12.9, 11.7
     - 13.6 to 20.1
   * - sst_unit8
     - 224.8 x 41.7
     - 9374
     - 33.5, 31.5
     - 10.2, 9.0
     - 10.9 to 17.4
   * - sst_unit16
     - 397.9 x 39.0
     - 15530
     - 30.8, 28.8
     - 7.5, 6.3
     - 8.2 to 14.7

The code lines are, from the top, cpu0 to cpu5, oeb, zpd0 to zpd5 and oe. The width of sst_unit8
and sst_unit16 is set by the enable switches (251 and 502 pmos fingers in one PCell), and that of
sst_unit1 by the long static nmos switches of its branches 0 to 2. These were not split.

Results
-------

DRC, LVS and extraction are signoff's, run on all five cells with
``signoff run build/units.toml --only drc,lvs,pex`` (a copy of the output stage configuration with
the unit cells alone). Every cell passes DRC and LVS. The capacitances below come from the
extracted layout and sum every capacitor on the net in signoff's netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - wiring (fF)
     - padp (fF)
     - padn (fF)
     - gp (fF)
     - gn (fF)
   * - sst_unit1
     - 515.0
     - 5.39
     - 5.06
     - 15.4
     - 20.4
   * - sst_unit2
     - 421.6
     - 5.54
     - 5.18
     - 15.9
     - 20.7
   * - sst_unit4
     - 467.3
     - 8.59
     - 8.51
     - 18.4
     - 23.6
   * - sst_unit8
     - 680.7
     - 9.50
     - 9.54
     - 22.8
     - 28.5
   * - sst_unit16
     - 1147.2
     - 12.26
     - 12.41
     - 32.1
     - 39.3

gp and gn are above 12 fF in sst_unit1 and above 30 fF in sst_unit16. Most of what is left is
coupling to the vp and vn shields and to the substrate under the gate bars, along the branch
part of the rows. No bench was run on the extracted cells.

Planted fault
-------------

``tests/faults/output_stage_unit_resistor_pitch.patch`` places each flat resistor row 0.83 um
below the top of the row above, without the row's own width. Applied to a copy and drawn again,
it fails DRC in all five cells (Sal.d in every cell, and M1.a in sst_unit2) and LVS in
sst_unit2, where the overlapping base branch bodies short padp to padn.
