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
impedance trim.

## Block diagram

```
word[15:0] @156.25M -> tx_prbs / tx_gearbox (RTL, 16:8) -> d[7:0] @312.5 Mb/s
  -> sg13g2_buf_2 x8 -> ser_8to2 (ser_mux2 at 312.5 and 625 MHz) -> even, odd @1.25 Gb/s
  -> tap_retimer (rt_latch on I, Ib, Q, Qb; sign_swap) -> final_mux / tap_main x5
  -> predrv_tap -> sst_driver (seg_select, sst_unit x18 pairs) -> pad_esd -> txp, txn
  -> coupled RLGC channel with two aggressor pairs -> 100 Ohm, 200 fF a side
clk_buf x4 (cki, ckib, ckq, ckqb) feed the retimer; two more inside ser_8to2
```

| tap | delay | phase | name | code | segments (units) |
|---|---|---|---|---|---|
| 0 | 0 | I | pre2 | 4 bit + sign | 1, 2, 4, 8 |
| 1 | T/2 | Q | pre1 | 4 bit + sign | 1, 2, 4, 8 |
| 2 | T | I | main | fixed 8 + every unselected segment | 8 |
| 3 | 3T/2 | Q | post1 | 4 bit + sign | 1, 2, 4, 8 |
| 4 | 2T | I | post2 | 5 bit + sign | 1, 2, 4, 8, 16 |

## Results

Every figure below comes from a transistor simulation of the schematic
leaves (no layout is drawn yet) or from the model, as the source column
says. They are from one run of `signoff run signoff/orcfirdriver.toml` (as
in `.ci/run`), which runs the benches lane, model and driver at every corner
and channel at tt. `signoff sim signoff/orcfirdriver.toml BENCH --corner C`
repeats one of them. The
lane carries PRBS7 through the long channel with both aggressors switching,
and compares 128 bits after its lead-in out of 180 simulated. A short run
proves no low error rate, and ngspice's devices are silent in transient, so
a count of zero errors is a count and not a rate.

| row | figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| lane_prbs_tt, lane_prbs | errors in 128 bits | 0 | 0 | 0 | 0 | schematic |
| lane_eye_height | far-end eye height (mVppd) | 60 at slow | 159 | 128 | 175 | schematic |
| lane_eye_width | far-end eye width (UI) | 0.45 at slow | 0.733 | 0.676 | 0.691 | schematic |
| lane_energy | energy (pJ/bit), clock buffers included | 14 at tt | 5.88 | 5.05 | 6.72 | schematic |
| model_agreement | model against lane eye height on the same bits (%) | 20 at slow | 10.4 | 16.1 | 6.4 | model and schematic |
| short_eye_model | short-channel eye, short-mode codes, both aggressors (mVppd) | 250 | 508 | 477 | 547 | model (peak distortion) |
| return_loss | worst Sdd11 to 1.25 GHz (dB) | -12 | -16.2 | -16.9 | -15.6 | schematic |
| deemphasis_max | largest post-tap de-emphasis (dB) | 9 | 11.18 | 10.97 | 11.34 | schematic |
| deemphasis_step | largest step up to 9 dB (dB) | 1 | 0.58 | 0.63 | 0.59 | schematic |
| deemphasis_zero | post tap off (dB) | ±0.2 | 0.00 | 0.00 | 0.00 | schematic |
| channel_long_loss, channel_short_loss | Sdd21 loss at 1.25 GHz (dB) | 13.5 to 14.5, 3.5 to 4.5 | 14.01, 4.00 | | | ladder (.ac) |
| channel_long_fext, channel_short_fext | FEXT of each aggressor (dB) | -31 to -29 | -30.12, -30.02 | | | ladder (.ac) |
| channel_ladder_pulse | ladder pulse against FFT of S21 (% of peak) | 5 | 2.29 | | | ladder and model |

The impedance rows wait for the calibration loop (see `signoff/pending`).
Until then the trim is set by hand at each corner, the code nearest 50 Ohm
in the impedance sweep (`python3 -m benches.impedance`):

| corner | zpu | zpd | pull-up | pull-down |
|---|---|---|---|---|
| tt | 26 | 24 | 49.8 Ohm | 50.1 Ohm |
| slow | 45 | 45 | | |
| fast | 10 | 12 | | |

The register values of both modes are solved once, at tt, and every corner
loads them (`model/codes.json`, made by `make codes`):

| mode | pre2 | pre1 | main | post1 | post2 | tau2 (UI) | S (1/V) |
|---|---|---|---|---|---|---|---|
| long | +3 | -11 | 49 | 0 | -21 | -0.0875 | 4.59 |
| short | +1 | -4 | 67 | +1 | -11 | -0.0875 | 1.40 |

The T/2 set needs a larger S than a T-spaced five-tap set on both channels,
because its target also fixes the edge samples (`doc/plots/tau2_sweep.png`).
The stretch rows (timing margin and edge-jitter spread) are not computed
yet.

Plots in `doc/plots`: `channel_loss.png` (model, from the channel files),
`tau2_sweep.png` (model, fed by transistor driver pulses at tt, made by
`make plots`), `lane_eye_tt.png` and `lane_eye_slow.png` (schematic
transistor lane, 128 bits compared of 180 simulated, made by
`python3 -m model.plot_eye` on the lane run folder).

## Use

Set-up, then the typical lane (prints its figures), then the tests:

```
python3 -m pip install -r requirements.txt && make build
make lane
make test
```

`make test` is the test command. `make codes` solves the register values of
both modes on transistor driver pulses at the typical corner and writes
`model/codes.json` (a generated file, committed with its generator).
`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

The project needs these tools on the PATH: ngspice (45), Icarus Verilog,
Yosys, and `signoff`, the sign-off command of this machine. Only a run of
`signoff run signoff/orcfirdriver.toml` whose last line is SIGNOFF PASS is
signed off. While any item stands in `signoff/pending` the run ends SIGNOFF
OPEN. The IHP SG13G2 kit is read from `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | leaf subcircuits, one a file |
| circuits/levels | ser_8to2, tap_retimer, sst_driver, tx_slice (they only connect leaves) |
| channel | channel parameter files and the ladder generator |
| rtl, tb | SystemVerilog logic and its Icarus benches |
| model | channel S-parameters, tau2 sweep and codes, eye and lane measurements |
| benches | ngspice benches and the scripts behind the sign-off benches |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds inputs written here |
| doc | design review, design notes, plots |

## Calibration, as it will be built

The calibration blocks are not built yet. These rules bind them:

- The pull-down replica pulls zq against an off-chip 600 Ohm to vdd and is
  compared with vdd/4. The pull-up replica pulls its own pin against a
  second off-chip 600 Ohm to vss and is compared with 3 vdd/4, so each
  replica works at the driver's own drop.
- cal_out is high when the replica node is above its reference, in both
  searches. tx_zcal adds pull-down fingers on a high cal_out and removes
  pull-up fingers on a high cal_out.
- A search keeps the code it ends on. cal_fail is set only if one more
  compare at an end code still shows the reference beyond it.
