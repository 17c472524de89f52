Crossed corners
===============

Crossings
---------

The three sign-off corners pair slow transistors with low supply, high temperature and
worst-case passives, and fast transistors with the opposite. The specification's ranges
(1.14 to 1.26 V, -20 to 105 C) also allow the combinations below, which we run on the short
benches beside the corners. They are defined in benches/spice.py and leave the locked corners
unchanged.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - vdd (V)
     - temperature (C)
     - res, cap, hbt
     - diodes
   * - slow_cold
     - ss
     - 1.14
     - -20
     - wcs
     - ss
   * - fast_hot_low
     - ff
     - 1.14
     - 105
     - bcs
     - ff
   * - slow_passives_fast
     - ss
     - 1.14
     - 105
     - bcs
     - ss
   * - fast_passives_slow
     - ff
     - 1.26
     - -20
     - wcs
     - ff

The sign-off cannot cross res, cap or hbt against the transistors, so these crossings are run by
the project's own runner and not by a row of the sign-off configuration.

Runner
------

``make crossings`` runs ``python3 -m benches.crossings``, which simulates the schematic leaves at
each crossing in turn, one ngspice run at a time, and writes build/crossings/summary.txt. Names
of crossings on its command line restrict it to those. It calls the existing bench functions
with SIGNOFF_CORNER set to the crossing and the sign-off variables cleared, so every deck takes
the crossing's model sections from the benches' own header. At each crossing it runs:

- the impedance sweep of the sst_driver (both legs, codes 0 to 63), whose codes nearest 50 Ohm
  on txp then trim the driver in the benches that follow,
- ser_8to2 with four bytes (32 bits) into the first retiming latches,
- tap_retimer into the sst_driver, once, with pre2 and post1 negative and pre1 and post2
  positive, so that every sign_swap is met in both states (120 bits at the five predriver
  outputs),
- the driver rows (return loss, de-emphasis sweep of post2).

The run without signs is left out, because the signed run covers every block that it does.
Any bench that stops is a failed row with its error, and the runner exits non-zero on any failed
row. The calibration blocks and the driver's tap timing at the pad are not built yet and have
no rows. The runner's bench list is where they join.

The latch settling figure is new in this runner. It is taken from the same waveforms as the
bench's own figures, at the five latch outputs that the bench records (E0, O1, E1, O2, E2). Each
output edge is set against the nearest edge of its mux's select clock that selects it, so a late
edge is negative. These five cover the four clock phases of the retimer.

Results
-------

The figures are from the schematic, from one run of ``make crossings``, whose ngspice runs took
1246 CPU seconds for all four crossings. Every judged figure passes at every crossing. Rows
marked info carry no limit of their own.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - limit
     - slow_cold
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - result
   * - sst_unit
     - code 0, lowest leg (Ohm)
     - 55 or more
     -
     - 63.05
     -
     - 65.46
     - pass
   * - sst_unit
     - code 63, highest leg (Ohm)
     - 45 or less
     - 40.48
     -
     - 38.92
     -
     - pass
   * - sst_unit
     - largest trim step (%)
     - 2
     - 1.78
     - 1.72
     - 1.82
     - 1.65
     - pass
   * - sst_unit
     - pull-up, code nearest 50 Ohm (Ohm)
     - 45 to 55
     - 49.83
     - 50.12
     - 49.91
     - 50.17
     - pass
   * - sst_unit
     - pull-down, code nearest 50 Ohm (Ohm)
     - 45 to 55
     - 49.80
     - 49.81
     - 50.05
     - 50.30
     - pass
   * - ser_mux2
     - bits out of order, of 32
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - clk_buf
     - I-Q error, ci to cq (ps)
     - ±10
     - -6.40
     - -6.56
     - -7.56
     - -4.63
     - pass
   * - clk_buf
     - I-Q error, cib to cqb (ps)
     - ±10
     - -8.31
     - -7.47
     - -9.52
     - -5.07
     - pass
   * - clk_buf
     - duty error (ps)
     - ±10
     - 3.63
     - -5.22
     - -3.35
     - -2.39
     - pass
   * - rt_latch
     - first latch setup (ps)
     - 150 or more
     - 349
     - 418
     - 353
     - 439
     - pass
   * - rt_latch
     - first latch hold (ps)
     - 150 or more
     - 420
     - 368
     - 420
     - 349
     - pass
   * - rt_latch
     - settled before its mux selects it, worst latch (ps)
     - 100 or more
     - 172
     - 292
     - 184
     - 314
     - pass
   * - rt_latch
     - clock-to-q (ps)
     -
     - 172
     - 112
     - 176
     - 90
     - info
   * - sign_swap
     - errors, negated taps (pre2, post1)
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - predrv_tap
     - errors, pre2 pre1 post1 post2
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - tap_main
     - errors, main
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - final_mux
     - errors at the five muxes, of 120
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - final_mux
     - taps off their T/2 slot by more than UI/4
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - final_mux
     - tap delay spread at the predriver outputs (ps)
     -
     - 4.0
     - 13.2
     - 12.5
     - 5.9
     - info
   * - final_mux
     - output edge 20-80 % (ps)
     - 70
     - 60.0
     - 51.1
     - 65.1
     - 39.1
     - pass
   * - pad_esd
     - worst Sdd11, 10 MHz to 1.25 GHz (dB)
     - -12
     - -16.51
     - -16.00
     - -16.26
     - -16.11
     - pass
   * - seg_select
     - largest de-emphasis (dB)
     - 9 or more
     - 10.92
     - 11.26
     - 10.86
     - 11.42
     - pass
   * - seg_select
     - largest step up to 9 dB (dB)
     - 1
     - 0.63
     - 0.60
     - 0.63
     - 0.58
     - pass
   * - seg_select
     - post2 off (dB)
     - ±0.2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - pass

The trim codes nearest 50 Ohm in each crossing's own sweep, used by the driver rows and the
retimer's driver load, lie well inside the range:

.. list-table::
   :header-rows: 1

   * - crossing
     - zpu
     - zpd
     - pull-up code 0 / 63 (Ohm)
     - pull-down code 0 / 63 (Ohm)
   * - slow_cold
     - 39
     - 36
     - 79.9 / 40.5
     - 78.7 / 39.0
   * - fast_hot_low
     - 17
     - 26
     - 63.1 / 32.3
     - 69.8 / 35.5
   * - slow_passives_fast
     - 35
     - 35
     - 77.0 / 38.9
     - 78.8 / 38.8
   * - fast_passives_slow
     - 20
     - 22
     - 65.5 / 33.5
     - 67.4 / 34.3

Both legs (txp and txn) gave the same figures at every crossing.

Failures and margins
--------------------

No block stopped working and no judged figure was missed, so no circuit was changed and no row
was added to the sign-off configuration. The closest margins are these:

- The I-Q error from cib to cqb is -9.52 ps at slow_passives_fast against ±10 ps. At the slow
  corner the same bench gives -9.21 ps, so the crossing adds 0.3 ps to a margin that is already
  thin at the corner.
- The final mux edge is 65.1 ps at slow_passives_fast against 70 ps (67.3 ps at slow). Note
  that the retimer bench lets the time step grow to 20 ps inside these edges, so the 20 % and
  80 % points are interpolated between samples 20 ps apart and the figure can be off by a few ps.
- The worst settling latch is E0 at slow_cold (172 ps) and slow_passives_fast (184 ps), because
  its input arrives from ser_8to2 late in its open half. The latches after it settle 189 ps or
  more before their mux selects them.
- The spread of the five tap delays at the predriver outputs reaches 13.2 ps at fast_hot_low
  and 12.5 ps at slow_passives_fast. The 10 ps tap-timing rule applies at the pad, where it
  waits for the driver timing work.

For comparison, the runner's retimer function was also called at the locked corners with their
hand trim codes. It gives a worst settling margin of 165 ps at slow, 280 ps at tt and 315 ps at
fast, and a tap delay spread of 4.8 ps, 8.6 ps and 10.3 ps.

Not run
-------

- The unsigned tap_retimer run, the tx_slice run and the driver pulses at the crossings.
- The lane and the model at the crossings, and any mismatch sample.
- Calibration (zq_replica, zq_vref, zq_cmp) and the tap timing at the pad, which are not built
  yet.
