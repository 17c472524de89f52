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
  -> tap_retimer (rt_latch on I, Ib, Q, Qb; sign_swap) -> final_mux / tap_main x5
  -> predrv_tap -> sst_driver (seg_select, sst_unit x18 pairs) -> pad_esd -> txp, txn
  -> coupled RLGC channel with two aggressor pairs -> 100 Ohm, 200 fF a side
clk_buf x4 (cki, ckib, ckq, ckqb) feed the retimer; two more inside ser_8to2

tx_logic (tx_regs, tx_zcal, tx_seq) -> tap codes, zpu[5:0], zpd[5:0], oe, cal_en, cal_pu, cal_ck
  zq_replica (21 units, zqd pulled down, zqu pulled up) -> zq_sel <- zq_vref (vdd/4, 3 vdd/4)
  zq_sel -> zq_cmp (StrongARM, NMOS and PMOS pairs) -> cal_out, cal_valid -> tx_zcal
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

## Calibration and bring-up

tx_seq resets the slice, calibrates, loads the tap codes of the selected
mode from tx_regs, enables the output and raises ready. Each step is timed
out at 1024 word clocks. tx_zcal searches zpd and then zpu, MSB first, six
decisions each taken 8 word clocks after the trial code and only on
cal_valid, so a calibration takes 110 word clocks.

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

## Drawn block

tap_main (main's final 2:1 mux and predriver, 20 devices in 72 fingers) is
drawn by a KLayout script on the kit's PCells (`layout/tap_main.py`, built
by `make layout` as part of `make build`). `signoff/tap_main.toml` signs it
off alone: DRC in the kit's deck, LVS against `circuits/tap_main.spice`,
extraction, and its edge and duty rows into the main inputs of all 84
driver units and 40 fF of wire a side. `signoff/orcfirdriver.toml` names its
layout, so the lane, model, driver and clock benches simulate the extracted
block at every corner, and the lane refuses a netlist that does not hold it.
The block is 25.86 by 15.20 um (393 um2). Floorplan, sizes and figures are
in `doc/layout.rst`.

The lane, driver, model and zcal benches take their trim from tx_logic
itself at each corner: the replica, reference, selector and comparator are
simulated as transistors at the corner, and tx_logic then runs in Icarus
from reset to ready against a model with exactly those figures. The tap
codes are tx_regs's reset values for the mode. No bench sets a code by
hand. The register map and the sequencer are in `doc/logic.rst`.

## Results

Every figure below comes from a transistor simulation, from the model, or
from logic simulation, as the source column says. Transistor figures of the
slice configuration use the schematic leaves and the extracted layout of
tap_main, which is the only drawn block (signoff's own table calls such a
run schematic, because the other leaves have no layout). They are from one
run of `.ci/run` on a clean clone, whose `signoff run` runs every bench of
both configurations at tt, slow and fast (channel at tt, logic once,
mismatch rows over 8 samples at tt), and took 69.7 minutes.
`signoff sim signoff/orcfirdriver.toml BENCH --corner C` repeats one of
them. The lane carries PRBS7 through the long channel with both aggressors
switching, and compares 128 bits after its lead-in out of 180 simulated. A
short run proves no low error rate, and ngspice's devices are silent in
transient, so a count of zero errors is a count and not a rate. Rows marked
own are the project's own, beside the specification's.

| row | figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| lane_prbs_tt, lane_prbs | errors in 128 bits, PRBS7, long channel, both aggressors | 0 | 0 | 0 | 0 | transistors, extracted tap_main, lane |
| lane_bits | bits compared (of 180 simulated) | 127 | 128 | 128 | 128 | transistors, extracted tap_main, lane |
| lane_eye_height | far-end eye height (mVppd) | 60 at slow | 141 | 159 | 189 | transistors, extracted tap_main, lane |
| lane_eye_width | far-end eye width (UI) | 0.45 at slow | 0.811 | 0.640 | 0.732 | transistors, extracted tap_main, lane |
| lane_energy | energy (pJ/bit), clock buffers included, calibration off | 14 at tt | 6.69 | 5.81 | 7.60 | transistors, extracted tap_main, lane |
| model_agreement | model against lane eye height on the same bits (%) | 20 at slow | 8.4 | 5.6 | 0.6 | model and lane |
| zcal_pullup | pull-up impedance at the found code, worse leg (Ohm) | 45 to 55 | 50.35 | 50.16 | 50.36 | schematic, zcal |
| zcal_pulldown | pull-down impedance at the found code, worse leg (Ohm) | 45 to 55 | 50.12 | 50.45 | 49.97 | schematic, zcal |
| zcal_pullup_mismatch, zcal_pulldown_mismatch | 8 mismatch samples at tt (Ohm) | 45 to 55 | 49.90 to 51.66, 49.05 to 50.82 |  |  | schematic, zcal |
| zcal_trim_step (own) | largest trim step, either leg (%) | 2 | 1.56 | 1.73 | 1.63 | schematic, zcal |
| zcal_code0, zcal_code63 (own) | code 0 at fast, code 63 at slow (Ohm) | at least 55, at most 45 |  | 43.1 | 57.3 | schematic, zcal |
| zcal_comparator_offset (own) | comparator offset, mean and 3 sigma of 8 samples (mV) | ±5 | -8.5 to +6.3 (missed) |  |  | schematic, zcal |
| return_loss | worst Sdd11 to 1.25 GHz (dB) | -12 | -16.2 | -16.8 | -15.6 | transistors, extracted tap_main, driver |
| deemphasis_max | largest post-tap de-emphasis (dB) | 9 | 11.18 | 10.98 | 11.34 | transistors, extracted tap_main, driver |
| deemphasis_step | largest step up to 9 dB (dB) | 1 | 0.58 | 0.63 | 0.58 | transistors, extracted tap_main, driver |
| deemphasis_zero | post tap off (dB) | ±0.2 | 0.00 | 0.00 | 0.00 | transistors, extracted tap_main, driver |
| tap_skew (own) | worst tap edge from its T/2 slot, both modes (ps) | 10 | 6.4 | 11.1 (missed) | 4.3 | transistors, extracted tap_main, driver |
| pulse_width_error (own) | worst one-UI pad pulse from 400 ps, both modes (ps) | 10 | 6.7 | 18.4 (missed) | 5.7 | transistors, extracted tap_main, driver |
| clock_margin (own) | bench phase of ck625 and ck312 from the nearer window edge (ps) | 150 | 320 | 256 | 255 | transistors, extracted tap_main, clock |
| short_eye_model | short-channel eye, short-mode codes, both aggressors (mVppd) | 250 | 537 | 516 | 557 | model (peak distortion) |
| timing_margin_model (stretch) | estimated timing margin at 1e-12, long channel, crosstalk (UI) | 0.3 | 0.269 | 0.266 | 0.274 | model (estimate) |
| edge_jitter_model (stretch) | spread of far-end edge crossings, long channel (UI) | 0.15 | 0.220 | 0.219 | 0.201 | model |
| logic_bench | failed checks of the logic bench, 235 checks | 0 | 0 |  |  | logic simulation |
| logic_cal_unreachable | references beyond the trim range that set cal_fail | 2 | 2 |  |  | logic simulation |
| logic_reset | output bits unknown after reset, four start states | 0 | 0 |  |  | logic simulation |
| channel_long_loss, channel_short_loss | Sdd21 loss at 1.25 GHz (dB) | 13.5 to 14.5, 3.5 to 4.5 | 14.01, 4.00 |  |  | ladder (.ac) |
| channel_long_fext, channel_short_fext | FEXT of each aggressor (dB) | -31 to -29 | -30.12, -30.02 |  |  | ladder (.ac) |
| channel_ladder_pulse | ladder pulse against FFT of S21, long and short (% of peak) | 5 | 2.29, 1.46 |  |  | ladder and model |
| tap_main_edge | 20-80 % edge of outp and outn into 84 units and 40 fF (ps) | 70 | 45.1 | 61.7 | 34.1 | extracted layout, tap_main |
| tap_main_duty | rising less falling delay from the select clock (ps) | 10 | 4.2 | 5.5 | 2.3 | extracted layout, tap_main |

The model's stretch figures are estimates. The timing margin at 1e-12
assumes 1 ps rms of random jitter at the transmitter and 1 ps rms on the
clock, and takes every ISI and crosstalk term at its worst sign at once.
Three rows are missed after three recorded attempts each and stand in
`signoff/pending` with their best figures (design notes): tap_skew and
pulse_width_error at slow, and the comparator offset. The lane's cost also
stays over the 4 CPU-s a simulated bit that the design review set: in the
run above it took 1788, 1667 and 1860 CPU-s for 180 bits at tt, slow and
fast (9.9, 9.3 and 10.3 a bit), of which the slice alone needs about 5.5 a
bit (design notes, CPU time of the lane).

The trim that tx_logic finds at each corner (zcal bench, on the
transistor figures of that corner):

| corner | zpu | zpd | pull-up | pull-down |
|---|---|---|---|---|
| tt | 25 | 24 | 50.35 Ohm | 50.12 Ohm |
| slow | 45 | 44 | 50.16 Ohm | 50.45 Ohm |
| fast | 9 | 12 | 50.36 Ohm | 49.97 Ohm |

The register values of both modes are solved once, at tt, on tap edges
simulated with each mode's own set applied, and every corner loads them
from tx_regs (`model/codes.json` and `rtl/tx_codes.svh`, made by
`make codes`, which took three rounds: the short set repeated, and the long
set alternated with +2 -12 51 -1 -18, so the one of smaller S was kept):

| mode | pre2 | pre1 | main | post1 | post2 | tau2 (UI) | S (1/V) |
|---|---|---|---|---|---|---|---|
| long | +2 | -12 | 51 | 0 | -19 | -0.050 | 4.46 |
| short | 0 | 0 | 73 | -1 | -10 | -0.100 | 1.28 |

These sets were solved before tap_main was drawn, and were not solved again
on the extracted block. Long mode stores post1 at 0 and short mode pre2 and
pre1, so their responses are simulated with the 1-unit segment switched
to them. The T/2 set needs a larger S than a T-spaced five-tap set on both
channels, because its target also fixes the edge samples (`doc/plots/tau2_sweep.png`).

Plots in `doc/plots`: `channel_loss.png` (model, from the channel files),
`tau2_sweep.png` (model, fed by transistor tap edges at tt, made by
`make plots`), `bathtub_long_slow.png` (model, peak distortion over every
bit pattern on transistor tap edges at slow, made by `make bathtub`),
`lane_eye_tt.png` and `lane_eye_slow.png` (transistor lane with the
extracted tap_main, 128 bits compared of 180 simulated, made by
`python3 -m model.plot_eye` on the lane run folders of the clean-clone run),
and `tap_main_layout.png` (the drawn block, from the built GDS by
`make layout_plot`).

## Use

Set-up, then the typical lane (prints its figures), then the tests:

```
python3 -m pip install -r requirements.txt && make build
make lane
make test
```

`make test` is the test command. `make codes` solves the register values of
both modes at the typical corner on transistor tap edges simulated with each
mode's stored set applied, repeats with the new sets until each mode settles
(three rounds at most), writes `model/codes.json` and regenerates
`rtl/tx_codes.svh`, the reset values of tx_regs (both generated files,
committed with their generators). `make crossings` runs each block's
shortest bench at the four corner crossings (`doc/crossings.rst`),
`make bathtub` and `make plots` remake the model's plots, and
`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

The project needs these tools on the PATH: ngspice (45), Icarus Verilog,
Yosys, KLayout (and its Python module), Magic and Netgen, and `signoff`,
the sign-off command of this machine. Only a run of `signoff run` on a
configuration whose last line is SIGNOFF PASS is signed off. While any item stands in `signoff/pending` the run ends SIGNOFF
OPEN. The IHP SG13G2 kit is read from `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | leaf subcircuits, one a file |
| circuits/levels | ser_8to2, tap_retimer, sst_driver, tx_slice (they only connect leaves) |
| channel | channel parameter files and the ladder generator |
| layout | the drawn tap_main (KLayout script on the kit's PCells) and its plot |
| rtl, tb | SystemVerilog logic, its generated code include, and its Icarus benches with the calibration loop model |
| model | channel S-parameters, tap edges, tau2 sweep and codes, budget, eye and lane measurements |
| benches | ngspice benches and the scripts behind the sign-off benches |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc | design review, design notes, block notes (calibration, logic, driver, data path, model, channel, crossings), plots |
