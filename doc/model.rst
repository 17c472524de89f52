Equaliser model
===============

The tap codes come from a time-domain solution of the target response, repeated over a
sweep of the relative offset tau2, following Chen et al., "Transmitter Equalizer
Optimization for 10-Gb/s Data Transmission through Lossy Backplane" (sections III and
IV). The code lives in ``model/fir.py`` and the superposed eye in ``model/eye_model.py``.

Tap solution
------------

Each tap is described by its far-end pulse per unit of weight: a one-UI pulse on that tap
at the pad, through the channel to the far-end termination. Tap n of the five-tap line is
delayed by n T/2 (pre2, pre1, main, post1, post2). The cursor is placed tau2 after the peak
of the main tap's own pulse, and the equalised pulse is sampled every T/2 from the cursor.

.. list-table::
   :header-rows: 1

   * - set
     - taps
     - samples
     - target
     - window (samples before, after)
   * - half-baud (built)
     - 5, T/2 apart
     - T/2
     - 1 at the cursor, 0.5 at the two edge samples, 0 elsewhere
     - 4, 8
   * - T-spaced (comparison)
     - 5, T apart, main in the middle
     - T
     - 1 at the cursor, 0 elsewhere
     - 2, 4

Both windows span 2 UI before the cursor and 4 UI after it. The cursor row is an equality
constraint, so every solution has exactly 1 at the cursor. The other samples of the window
are met in the least-squares sense. S is the sum of the coefficient magnitudes before any
scaling. A smaller S gives a larger cursor for the same 84 units, which is why the sets
are ranked by S and not by the sum of the scaled codes (that sum is 84 for every set).

The sweep takes 81 points of tau2 from -0.5 UI to +0.5 UI. The structure repeats every
T/2 with the tap roles shifted, so a wider sweep only adds sets in which another tap
than main carries the cursor, and those fail the code ranges.

Codes
-----

The chosen coefficients are scaled by 84/S. The four side taps are rounded to whole units,
and main takes what is left, so every set uses all 84 units.

.. list-table::
   :header-rows: 1

   * - tap
     - magnitude
     - sign
   * - pre2, pre1, post1
     - 0 to 15
     - yes
   * - post2
     - 0 to 31
     - yes
   * - main
     - 84 less the others (at least 8)
     - never negative

The set that is kept is the one with the smallest S whose rounded codes fit these
ranges. A magnitude of 0 is never marked negative. ``fir.pins`` gives the static levels of
the tap pins of ``tx_slice`` for a code set.

Far-end pulses
--------------

``fir.far_end_taps`` takes the driver's tap pulses (pad voltage into a matched 100 Ohm
load, per unit) through ``model.channel``. The channel model is driven by the open-circuit
voltage behind 100 Ohm, so the pad pulse is doubled. Reflections from the channel input
back onto the pad capacitance are not modelled. The driver record is padded with its idle
level to 32 ns, because the channel model returns as many samples as it is given and the
long channel's delay and tail would otherwise be cut off. A driver pulse that has not
returned to within 2 % of its peak by the end of its record is refused.

Eye model
---------

``eye_model.far_end_waveform`` sums the tap pulses, each delayed by its place in the line
and weighted by its signed units, into one equalised pulse and adds it once for every 1 in
the bit sequence. Bits before the sequence are taken as 0. The waveform is then referred
to the middle of the NRZ levels by subtracting half of the settled level of a run of
ones, so that a slicer at 0 V applies. Each aggressor pattern is superposed from its own
far-end crosstalk pulse and bits, at its own delay after the victim's bit grid, and
centred the same way.

``eye_model.peak_distortion`` gives the worst-case eye height of an equalised pulse: at
each of 64 sampling phases over one UI around the peak, the cursor less the sum of the
magnitudes of every other UI-spaced sample and of every crosstalk sample, with the
largest over phases taken. It equals the lowest one less the highest zero over every bit
pattern, which the tests check against an exhaustive superposition.

Results
-------

``python3 -m model.plot_sweep`` writes ``doc/plots/tau2_sweep.png`` (S against tau2 for
both sets on both channels, with the chosen set marked) and prints the chosen codes.
``fir.choose_codes`` and the plot give S for full-scale taps, so 1/S is the cursor in
volts. By default the script simulates the driver's tap pulses at the corner in
``SIGNOFF_CORNER`` (tt when unset) and stops with an error when the driver bench is
missing. ``--ideal-driver`` feeds it ideal pad pulses instead (1.2 Vppd for 84 units,
50 ps edges), and the plot title says which was used.

A run of ``python3 -m model.plot_sweep`` at tt gave the figures below, from the model fed
by transistor driver pulses. It simulates the five tap pulses of ``sst_driver`` in ngspice
(about 4 CPU-minutes) and spends about 20 s in the model. The plot in
``doc/plots/tau2_sweep.png`` is from that run. The figures move whenever the channel
parameters or the driver change. Eye heights are by
peak distortion. The crosstalk column has both aggressors (a one-UI open-circuit pulse of
2 vdd behind 100 Ohm, as the bench's 0 to vdd sources behind 50 Ohm a leg give) at the
common delay, swept in 25 ps steps over a UI, that gives the smallest eye.

.. list-table::
   :header-rows: 1

   * - channel
     - smallest S, T/2 set (1/V)
     - smallest S, T-spaced set (1/V)
     - chosen tau2 (UI)
     - chosen S (1/V)
     - codes (pre2, pre1, main, post1, post2)
     - eye, no crosstalk (mVppd)
     - eye, both aggressors (mVppd)
   * - long
     - 4.60
     - 3.66
     - -0.0875
     - 4.60
     - +3, -11, 49, 0, -21
     - 157
     - 31
   * - short
     - 1.40
     - 1.26
     - -0.0875
     - 1.40
     - +1, -4, 67, +1, -11
     - 620
     - 508

The half-baud set needs a larger S than the T-spaced set on both channels because its
target also holds the edge samples. The long channel's peak-distortion eye with both
aggressors (31 mVppd) is below the 60 mVppd of the lane row, as the eye budget expected
for peak distortion. That row is judged on the lane's own 127 bits, not on this worst case.
