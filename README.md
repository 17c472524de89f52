# orcfirdriver

orcfirdriver is a 2.5 GBd NRZ transmitter slice for a line-card ASIC that
drives a backplane. It takes a 16-bit word at 156.25 MHz and drives a
differential pad on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -20 to 105 °C).
One port serves a short trace (0.3 m, 4 dB at 1.25 GHz) and a long one
(1.1 m with two connectors, 14 dB).

The equaliser is a five-tap FIR with taps T/2 apart, clocked from quadrature
1.25 GHz phases, so that ISI at the data centres and jitter at the edges are
suppressed together. Its coefficients come from a sweep of the relative
offset tau2 that keeps the set with the smallest sum of |c_n| (Chen et al.,
"Transmitter Equalizer Optimization for 10-Gb/s Data Transmission through
Lossy Backplane", sections III and IV). The taps drive a segmented
source-series-terminated driver of 84 units of 4.2 kOhm a leg with 6-bit
impedance trim, which the slice calibrates itself against two off-chip
600 Ohm resistors.

## Block diagram

```
word[15:0] @156.25M -> tx_logic (tx_prbs, tx_gearbox 16:8) -> d[7:0] @312.5 Mb/s
  -> sg13g2_buf_2 x8 -> ser_8to2 (ser_mux2 at 312.5 and 625 MHz) -> even, odd @1.25 Gb/s
  -> tap_retimer (rt_latch on I, Ib, Q, Qb; sign_swap) -> tap_side x3, tap_main, tap_post2
  (final mux and predriver) -> sst_driver (code_bus, seg_select and sst_unit1..16 x18 pairs) -> pad_esd -> txp, txn
  -> coupled RLGC channel with two aggressor pairs -> 100 Ohm, 200 fF a side
clk_buf x4 (cki, ckib, ckq, ckqb) feed the retimer; two more inside ser_8to2

tx_logic (tx_regs, tx_zcal, tx_seq) -> tap codes, zpu[5:0], zpd[5:0], oe, cal_en, cal_pu, cal_ck
tx_logic (tx_train, preset tables in tx_regs) <-> far end: bc_req out, bc_valid and bc_count[15:0] in
  zq_replica (21 units, zqd pulled down, zqu pulled up) -> zq_sel <- zq_vref (vdd/4, 3 vdd/4)
  zq_sel -> zq_cmp (NMOS and PMOS integrating preamplifiers, StrongARM) -> cal_out, cal_valid -> tx_zcal
  board: 600 Ohm from zqd to vdd, 600 Ohm from zqu to vss
```

| tap | delay | phase | name | code | segments (units) |
|---|---|---|---|---|---|
| 0 | 0 | I | pre2 | 4 bit + sign | 1, 2, 4, 8 |
| 1 | T/2 | Q | pre1 | 4 bit + sign | 1, 2, 4, 8 |
| 2 | T | I | main | fixed 8 + every unselected segment | 8 |
| 3 | 3T/2 | Q | post1 | 4 bit + sign | 1, 2, 4, 8 |
| 4 | 2T | I | post2 | 5 bit + sign | 1, 2, 4, 8, 16 |

ck625 and ck312 come from outside the slice with a fixed phase to cki. In
the benches a ck625 rise comes 110 ps and a ck312 rise 840 ps after an I
rise. The data path keeps its bit order for ck625 rises from 146 ps before
to 374 ps after an I rise at every corner and crossing (clock interface
section of the data path notes).

## Results

`doc/datasheet.rst` holds every figure with its limit, its value at each
corner, its source (transistors, extracted layout, model, logic or flow),
its bench and, for the lanes, the bits simulated. The headline figures
below come from the same run, one `.ci/run` on a clean clone (54.7 minutes
on 8 cores, SIGNOFF PASS for the five configurations it had then), whose
`signoff run` runs every bench of each configuration at its corners. CI now
also runs the output stage's configuration, which ends SIGNOFF OPEN on its
pad-capacitance rows.
Transistor figures of the slice use the extracted layouts of tap_main,
tap_side, tap_post2 and clk_buf and the schematics of the other leaves
(signoff's own table calls such a run schematic, because those leaves have
no layout in the slice). The output stage (seg_select at its five weights
and sst_unit1 to 16) is drawn too, and its leg-resistance and pad-capacitance
figures come from its own extracted layout (`signoff/output_stage.toml`), but
the slice still simulates its schematics, because the drawn floorplan's loads
break the return loss and the tap timing (signoff/pending, output_stage_in_slice).
The calibration, comparator and zq_vref benches hold no drawn block. Both lanes compare 128 bits of PRBS7 after
their run-in, with both aggressors switching, out of 169 simulated bits on
the long channel and 156 on the short one. A short run proves no low error
rate, and ngspice's devices are silent in transient, so a count of zero
errors is a count and not a rate.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| long lane errors in 128 bits, long-mode codes | 0 | 0 | 0 | 0 | transistors |
| long lane eye height (mVppd) | 60 at slow | 130 | 130 | 166 | transistors |
| long lane eye width (UI) | 0.45 at slow | 0.750 | 0.655 | 0.693 | transistors |
| model against long lane eye height (%) | 20 at slow | | 8.2 | | model and transistors |
| short lane errors in 128 bits, short-mode codes | 0 | 0 | 0 | 0 | transistors |
| short lane eye height (mVppd) | 250 | 689 | 662 | 715 | transistors |
| short lane eye width (UI) | 0.45 | 0.947 | 0.906 | 0.908 | transistors |
| short-channel eye, short-mode codes (mVppd) | 250 | 519 | 512 | 540 | model |
| trained long lane at slow (long preset 6 kept, -3, 57, -24): errors, eye (mVppd), width (UI) (own) | 0, 150, 0.55 | | 0, 188, 0.704 | | transistors |
| model against trained long lane eye height (%, own) | 20 at slow | | 6.2 | | model and transistors |
| back-channel count difference from the committed table (own; 354 to 614 since, pending) | 2 | 0 | 0 | 0 | model |
| energy, long-mode codes (pJ/bit) | 14 at tt | 8.22 | 7.15 | 9.35 | transistors |
| pull-up, pull-down impedance after calibration at the same corner (Ohm) | 45 to 55 | 50.36, 50.71 | 50.17, 50.49 | 50.36, 50.62 | transistors, then logic |
| comparator offset, 3-sigma band over 8 samples (mV) | ±5 | -3.93 to +3.63 | | | transistors |
| tap skew, pulse width error (ps) | 10, 10 | 8.02, 9.65 | 8.75, 8.96 | 4.61, 4.60 | transistors |
| clk_buf out to outb crossing, six buffers in the slice (ps, own) | 2 | 0.88 | 1.25 | 0.98 | transistors |
| return loss to 1.25 GHz (dB) | -12 | -16.4 | -16.8 | -15.8 | transistors, schematic output stage with estimated wire loads; drawn output stage: -11.4 at fast, missed, pending |
| largest post-tap de-emphasis, largest step (dB) | 9, 1 | 11.19, 0.59 | 10.98, 0.63 | 11.35, 0.59 | transistors |
| logic flow: route violations; setup and hold slack at slow and fast (ns) | 0; 0 | 0; 0.04, 0.32, 0.90, 0.11 | | | flow |

Every row of the specification is met with the schematic output stage. With
the drawn output stage the return loss misses -12 dB at fast (-12.2, -13.2
and -11.4 dB at tt, slow and fast), which stands in `signoff/pending` as
output_stage_in_slice beside the drawn unit cells' pad-capacitance rows.
The model's two stretch rows are missed (timing margin 0.210 UI at slow
against 0.3, edge spread 0.256 UI against 0.15). Beside the smallest-S
T-spaced five-tap set at slow (model, peak distortion), the stored T/2 set
spreads the long channel's edges 0.021 UI less (0.256 against 0.277 UI), and
that is all it buys: it leaves 47 mVppd less eye with both aggressors at
their worst phase (27.5 against 74.2 mVppd) and 0.12 UI less timing margin
(0.210 against 0.334 UI), because its larger S (5.18 against 4.12 at slow)
leaves less cursor above the crosstalk. On the short channel both sets
leave over 500 mVppd. Training weighs that trade on the far end's count at
three instants, and at slow keeps long preset 6, the T/2 target on pre2, main
and post2 (-3, 57, -24). Its model timing margin is 0.362 UI against preset
0's 0.210, which meets the stretch row, and its transistor lane at slow gives
187.6 mVppd and 0.704 UI against 129.6 and 0.655. These figures of the
project's own stand in `signoff/pending` as well:

- The long transistor lane costs 901 to 982 CPU-s for 169 bits (5.33 to 5.81 a bit)
  with all 8 cores loaded, against the 4 a bit that the design review set
  (design notes, lane).
- The whole of CI takes 54.7 minutes against its 30-minute aim (design
  notes, sign-off time).
- Under device mismatch (64 fixed-seed samples at tt) tap_skew and
  pulse_width_error lie over 10 ps in 44 and 59 samples (worst 22.0 and
  23.9 ps), because each side tap's pulse width varies by 5.7 to 6.7 ps rms
  against nominal margins of 2.0 and 0.35 ps (design notes, tap timing
  under mismatch).
- With their own codes applied at slow and only the taps they drive judged,
  six sets of an earlier table of eight presets a mode gave eight tap-timing
  figures over 10 ps (10.06 to 11.91 ps). `make presets` has dropped those
  sets, and the seven long and three short presets that the table holds met
  10 ps in the same run. A tap's pad timing follows its share of the
  leg through the slow gate edges of seg_select. A three-inverter gate
  drive removed most of that but parted the segment weights by up to 17 ps,
  and it is not in the design (design notes, tap timing that follows the
  code, and tap timing on the driven taps).
- The count table has not been made again since the selects' schematics
  and two unit cells' base resistors changed, and the model's counts differ
  from it by 354 to 614 over the corners against 2 (train_counts_current).

The slice has 2662 MOSFETs as the lane counts them, each drawn finger of an
extracted block counting as one.

The trim that tx_logic finds at each corner (zcal bench, on the
transistor figures of that corner):

| corner | zpu | zpd | pull-up | pull-down |
|---|---|---|---|---|
| tt | 25 | 23 | 50.36 Ohm | 50.71 Ohm |
| slow | 45 | 44 | 50.17 Ohm | 50.49 Ohm |
| fast | 9 | 11 | 50.36 Ohm | 50.62 Ohm |

The register values of both modes are solved once, at tt, on tap edges
simulated with the drawn blocks as extracted and each mode's own set applied,
and every corner loads them from tx_regs (`model/codes.json` and
`rtl/tx_codes.svh`, made by `make codes`). The sets were solved again once
tap_main was drawn, in four rounds over two runs of `make codes`, again
once tap_side, tap_post2 and clk_buf were drawn, where each mode gave back
its stored set in the first round, and again once tap_main and clk_buf were
mended for the temperature crossings, where the long set moved in the first
round and gave itself back in the second:

| mode | pre2 | pre1 | main | post1 | post2 | tau2 (UI) | S (1/V) |
|---|---|---|---|---|---|---|---|
| long | -2 | -6 | 53 | -15 | -8 | -0.100 | 4.82 |
| short | -1 | 0 | 72 | -6 | -5 | +0.088 | 1.30 |

Short mode stores pre1 at 0, so its response is simulated with the 1-unit
segment switched to it. The T/2 set needs a larger S than a T-spaced
five-tap set on both channels, because its target also fixes the edge
samples (`doc/plots/tau2_sweep.png`).

Plots in `doc/plots`: `channel_loss.png` (model, from the channel files),
`tau2_sweep.png` (model, fed by transistor tap edges at tt, made by
`make plots`), `bathtub_long_slow.png` (model, peak distortion over every
bit pattern on transistor tap edges at slow, made by `make bathtub`),
`t2_against_t_slow.png` (model, peak distortion, the T/2 and T-spaced sets
on both channels from the tap edges of the clean-clone run's model bench at
slow, made by `make compare`), `train_counts.png` (model, each preset's
expected count over the 4096-bit window at each corner, made by
`make counts_plot` on an earlier table of eight presets a mode and numbered
as in that table),
`lane_eye_tt.png` and `lane_eye_slow.png` (long-channel transistor lane
with the four drawn blocks extracted, 128 bits compared of 169 simulated) and
`lane_short_eye_slow.png` (short-channel lane, 128 of 156), made by
`python3 -m model.plot_eye` on the lane run folders of the clean-clone run,
and `tap_main_layout.png`, `tap_side_layout.png`, `tap_post2_layout.png` and
`clk_buf_layout.png` (the drawn blocks, from the built GDS by
`make layout_plot`).

## Calibration and bring-up

tx_seq resets the slice, calibrates, loads the tap codes of the selected
mode from tx_regs, enables the output and raises ready. Each step is timed
out at 1024 word clocks. tx_zcal searches zpd and then zpu, MSB first, six
decisions each taken 8 word clocks after the trial code and only on
cal_valid. cal_out and cal_valid are registered on the word clock first,
so each decision takes 10 word clocks and a calibration 122.

- The pull-down replica pulls zqd against 600 Ohm to vdd and is compared
  with vdd/4. The pull-up replica pulls zqu against 600 Ohm to vss and is
  compared with 3 vdd/4, so each replica works at the driver's own drop.
- cal_out is high when the replica node is above its reference, in both
  searches. tx_zcal adds pull-down fingers and removes pull-up fingers on a
  high cal_out.
- A search keeps the code it ends on. cal_fail is set only if one more
  compare at an end code still shows the reference beyond it. A wait of
  1024 word clocks for cal_valid sets cal_timeout and keeps the codes.
  Neither stops the sequence, so the output is still enabled.
- cal_en is low outside calibration, which cuts the replicas and the
  reference string (about 3.6 mW while on).

## Training

tx_regs holds up to eight presets a mode; the table holds seven long and
three short. Preset 0 is the stored set, which the sequencer loads and
every binding row is proven on. The others come from four families (the
T/2 or the T target, on all five taps or on pre2, main and post2 alone),
each from its own tau2 sweep, and are admitted only with a model eye of at
least 75 mVppd at slow (250 mVppd at every corner in short mode) and 0.5 UI
at tt, slow and fast. After ready, a write to TRAIN starts tx_train, which
loads each preset in turn, lets the line settle for 64 word clocks, asks
the far end over the back channel
(bc_req and bc_tag out, bc_valid, bc_count[15:0] and bc_count_tag in) for
its count of bits with too little margin over 4096 bits at three sampling
instants, takes only an answer whose tag matches the request, and keeps the
preset of the smallest count once a verify request at half the mode's limit
eye confirms it. At slow it keeps long preset 6 (-3, 57, -24), whose
transistor lane gives 188 mVppd against preset 0's 130. train_done,
train_timeout, train_fail, the kept preset, every preset's last count and
the verify counts can be read back. The presets (`model/presets.json`,
`make presets`) and the model's count of every preset at each corner
(`model/train_counts.json`, `make counts`) are generated files, committed
with their generators, and the model bench fails sign-off
(train_counts_current) when the counts it computes move more than 2 from
the committed table. The logic bench closes training in Icarus around the
table of each corner, and a configuration of its own
(`signoff/lane_trained.toml`) runs the long transistor lane at slow with the
set that training picks there.

## Drawn blocks

Four leaves are drawn by short KLayout scripts on the kit's PCells and built
by `make layout` as part of `make build`: tap_main (main's final 2:1 mux
and predriver), tap_side (those of pre2, pre1 and post1) and tap_post2
(those of post2), all three from `layout/tap.py` and its size table, and
clk_buf (`layout/clk_buf.py`), whose out and outb paths are drawn as mirror
images. The kit layers, contacts, vias and rails of both scripts are in
`layout/draw.py`. Each block is signed off alone in its own configuration
of kind analog (`signoff/tap_main.toml`, `signoff/tap_side.toml`,
`signoff/clk_buf.toml`): DRC in the kit's deck, LVS against its schematic,
extraction, and its rows into its real next stage (the tap leaves' 20-80 %
edge at most 70 ps and duty error at most 10 ps; clk_buf's out to outb
crossing at most 2 ps and duty error at most 10 ps). Each has a planted
layout slip that its LVS catches. Both slice configurations name all four
layouts, so every bench that holds a drawn block simulates its extracted
netlist at every corner, and the lane and model benches refuse a netlist
without all four.

| block | size (um) | area (um2) |
|---|---|---|
| tap_main | 25.86 x 15.20 | 393.1 |
| tap_side | 25.35 x 10.00 | 253.5 |
| tap_post2 | 29.43 x 10.10 | 297.2 |
| clk_buf | 40.12 x 12.13 | 486.9 |

Floorplans, sizes and figures are in `doc/layout.rst`.

## Logic flow

tx_logic goes through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) by one short script, `flow/run_flow.sh`, with the design
settings, constraints and hooks beside it in `flow/`. ck312 (3.2 ns) is the
input clock, the word clock is generated behind the divider in tx_gearbox,
and cal_ck is a generated clock on its output port. The flow repairs and
times the slow and fast corners with a 5 % derate, and its last step times
each corner in a session of its own. The sign-off bench `flow` runs the
script and reads route violations and the four slacks from the flow's own
reports; `make flow` runs it by hand into `build/flow`. Nothing of the
flow's output is committed. Settings, clocks and exceptions are in
`doc/logic.rst`.

The lane, driver, model and zcal benches take their trim from tx_logic
itself at each corner: the replica, reference, selector and comparator are
simulated as transistors at the corner, and tx_logic then runs in Icarus
from reset to ready against a model with exactly those figures. The tap
codes are tx_regs's reset values for the mode. No bench sets a code by
hand. The register map and the sequencer are in `doc/logic.rst`.

## Use

Set-up, then the typical lane (prints its figures), then the tests:

```
python3 -m pip install -r requirements.txt && make build
make lane
make test
```

`make test` is the test command. `make codes` solves the register values of
both modes at the typical corner on transistor tap edges simulated with the
drawn blocks as extracted and each mode's stored set applied, repeats with the new
sets until each mode settles (three rounds at most), writes
`model/codes.json` and regenerates `rtl/tx_codes.svh`, the reset values of
tx_regs (both generated files, committed with their generators). After it,
`make presets` writes the preset table `model/presets.json` (and, through
`make rtl_codes`, `rtl/tx_presets.svh`), `make counts` runs the model bench
at the three corners and writes `model/train_counts.json`, and
`make counts_plot` draws `doc/plots/train_counts.png`. `make crossings` runs each block's
shortest bench at the four corner crossings (`doc/crossings.rst`),
`make clk_buf_mismatch` and `make cmp_offset_mismatch` run the clock
buffer's crossing and the comparator's offset over 64 fixed-seed mismatch
samples (results in the design notes), `make bathtub`, `make compare` and `make plots`
remake the model's plots, `make flow` runs
the logic's OpenROAD flow into `build/flow`, and `make signoff` runs the
whole sign-off of the slice, as CI does (`.ci/run`, which also runs the
tests, the trained lane's and the drawn block's configurations beside it).

The project needs these tools on the PATH: ngspice (45), Icarus Verilog,
Yosys, OpenROAD with its flow in `$FLOW_HOME`, KLayout (and its Python
module), Magic and Netgen, and `signoff`,
the sign-off command of this machine. Only a run of `signoff run` on a
configuration whose last line is SIGNOFF PASS is signed off. While any item stands in `signoff/pending` the run ends SIGNOFF
OPEN. The IHP SG13G2 kit is read from `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | leaf subcircuits, one a file |
| circuits/levels | ser_8to2, tap_retimer, sst_driver, tx_slice (they only connect leaves) |
| channel | channel parameter files and the ladder generator |
| layout | the drawing scripts of the drawn blocks (KLayout on the kit's PCells) and their plot |
| rtl, tb | SystemVerilog logic, its generated code include, and its Icarus benches with the calibration loop model |
| model | channel S-parameters, tap edges, tau2 sweep and codes, budget, eye and lane measurements |
| benches | ngspice benches and the scripts behind the sign-off benches |
| signoff | sign-off configuration, the locked limits and the pending list |
| flow | OpenROAD flow settings, constraints and hooks of tx_logic, and the script that runs it |
| tests | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc | datasheet, design review, design notes, block notes (calibration, logic, driver, data path, model, channel, crossings, layout), plots |
