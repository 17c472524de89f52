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

- the impedance sweep of the sst_driver (both legs, codes 0 to 63),
- the calibration: zq_replica, zq_vref, zq_sel and zq_cmp as transistors at the crossing, then
  tx_logic in Icarus against a model with exactly those figures, and the driver's own impedance
  at the codes it finds (from the sweep above); the benches that follow run at that trim,
- ser_8to2 with four bytes (32 bits) into the first retiming latches,
- tap_retimer into the sst_driver, once, with pre2 and post1 negative and pre1 and post2
  positive, so that every sign_swap is met in both states (120 bits at the five predriver
  outputs),
- the driver rows (return loss, de-emphasis sweep of post2).

The run without signs is left out, because the signed run covers every block that it does.
Any bench that stops is a failed row with its error, and the runner exits non-zero on any failed
row. The latch settling figure is taken from the same waveforms as the retimer bench's own
figures, at the five latch outputs that the bench records (E0, O1, E1, O2, E2). Each output edge
is set against the nearest edge of its mux's select clock that selects it, so a late edge is
negative.

Results
-------

The figures are from the schematic after the tap-timing repairs and with the calibration blocks,
from one run of ``make crossings``, whose ngspice runs took 1756 CPU seconds for all four
crossings. Every judged figure passes at every crossing (0 of 100 fail). Rows marked info carry
no limit of their own. The run came before the side taps' final mux and predriver (then the
leaves final_mux and predrv_tap) became the drawn leaves tap_side and tap_post2, so the table keeps
the old names. It was not run again after that change.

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
   * - sst_unit1, 2, 4, 8 and 16
     - code 63, highest leg (Ohm)
     - <= 45
     - 40.48
     -
     - 38.92
     -
     - pass
   * - sst_unit1, 2, 4, 8 and 16
     - largest trim step (%)
     - <= 2
     - 1.78
     - 1.72
     - 1.82
     - 1.65
     - pass
   * - sst_unit1, 2, 4, 8 and 16
     - pull-up code nearest 50 Ohm (Ohm)
     - 45 to 55
     - 49.83
     - 50.12
     - 49.91
     - 50.17
     - pass
   * - sst_unit1, 2, 4, 8 and 16
     - pull-down code nearest 50 Ohm (Ohm)
     - 45 to 55
     - 49.80
     - 49.81
     - 50.05
     - 50.30
     - pass
   * - zq_replica zq_vref zq_sel zq_cmp
     - cal_fail
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - zq_replica zq_vref zq_sel zq_cmp
     - cal_timeout
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - zq_replica zq_vref zq_sel zq_cmp
     - zpu found
     -
     - 38
     - 17
     - 34
     - 20
     - info
   * - zq_replica zq_vref zq_sel zq_cmp
     - zpd found
     -
     - 35
     - 25
     - 34
     - 22
     - info
   * - zq_replica zq_vref zq_sel zq_cmp
     - pull-up at the found code, worse leg (Ohm)
     - 45 to 55
     - 50.35
     - 50.12
     - 50.40
     - 50.17
     - pass
   * - zq_replica zq_vref zq_sel zq_cmp
     - pull-down at the found code, worse leg (Ohm)
     - 45 to 55
     - 50.24
     - 50.37
     - 50.52
     - 50.30
     - pass
   * - ser_mux2
     - bits out of order, of 32
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - clk_buf
     - I-Q error, ci to cq (ps)
     - -10 to 10
     - -5.42
     - -3.82
     - -5.50
     - -3.13
     - pass
   * - clk_buf
     - I-Q error, cib to cqb (ps)
     - -10 to 10
     - -8.92
     - -7.03
     - -9.98
     - -5.24
     - pass
   * - clk_buf
     - duty error (ps)
     - -10 to 10
     - 4.55
     - -4.28
     - -2.92
     - -1.69
     - pass
   * - rt_latch
     - first latch setup (ps)
     - >= 150
     - 497.08
     - 567.44
     - 501.14
     - 589.28
     - pass
   * - rt_latch
     - first latch hold (ps)
     - >= 150
     - 269.71
     - 218.47
     - 269.64
     - 199.74
     - pass
   * - rt_latch
     - settled before select, worst latch (ps)
     - >= 100
     - 210.87
     - 282.09
     - 204.32
     - 306.90
     - pass
   * - rt_latch
     - clock-to-q (ps)
     -
     - 188.27
     - 122.85
     - 196.46
     - 97.33
     - info
   * - sign_swap
     - errors, negated taps
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - predrv_tap
     - errors, pre2 pre1 post1 post2
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - tap_main
     - errors, main
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - final_mux
     - errors at five muxes, 120 bits
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - final_mux
     - taps off their T/2 slot
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - final_mux
     - tap delay spread (ps)
     -
     - 8.44
     - 16.32
     - 17.79
     - 7.98
     - info
   * - final_mux
     - output edge 20-80 % (ps)
     - <= 70
     - 57.53
     - 46.58
     - 62.08
     - 38.58
     - pass
   * - pad_esd
     - worst Sdd11 to 1.25 GHz (dB)
     - <= -12
     - -16.55
     - -16.02
     - -16.01
     - -16.13
     - pass
   * - seg_select
     - largest de-emphasis (dB)
     - >= 9
     - 10.92
     - 11.26
     - 10.86
     - 11.42
     - pass
   * - seg_select
     - largest step to 9 dB (dB)
     - <= 1
     - 0.63
     - 0.59
     - 0.63
     - 0.58
     - pass
   * - seg_select
     - post2 off (dB)
     - -0.2 to 0.2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - pass
   * - sst_unit1, 2, 4, 8 and 16
     - code 0, lowest leg (Ohm)
     - >= 55
     -
     - 63.05
     -
     - 65.46
     - pass

Failures and margins
--------------------

No block stopped working and no judged figure was missed, so no circuit was changed for the
crossings and no row was added to the sign-off configuration. The closest margins are these:

- The I-Q error from cib to cqb is -9.98 ps at slow_passives_fast against 10 ps, a pass by
  0.02 ps. It is -8.9 ps at slow_cold. This is clk_buf's outb lag, which also sets most of the
  driver's remaining pulse-width error at the slow corner.
- The final mux edge is 62.1 ps at slow_passives_fast against 70 ps. The retimer bench lets the
  time step grow to 20 ps inside these edges, so the 20 % and 80 % points are interpolated
  between samples 20 ps apart and the figure can be off by a few ps.
- The worst settling latch leaves 204 ps at slow_passives_fast and 211 ps at slow_cold against
  100 ps.
- The spread of the five tap delays at the predriver outputs reaches 17.8 ps at
  slow_passives_fast and 16.3 ps at fast_hot_low. It has no limit of its own. The 10 ps
  tap-timing rule applies at the pad, where the driver bench judges it at the three corners.

The window of the ck625 and ck312 phase against cki at the crossings is in the clock interface
section of the data path notes (from ``python3 -m benches.clock_window`` with SIGNOFF_CORNER set
to each crossing): the bench phase lies at least 264 ps inside it at every crossing.

Not run
-------

- The unsigned tap_retimer run, the tx_slice run and the driver's tap timing at the pad at the
  crossings.
- The lane and the model at the crossings, and any mismatch sample.
