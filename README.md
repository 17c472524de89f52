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

RESULTS_TABLE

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
