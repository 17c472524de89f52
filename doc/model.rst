Equaliser model
===============

The tap codes come from a time-domain solution of the target response, repeated over a
sweep of the relative offset tau2, following Chen et al., "Transmitter Equalizer
Optimization for 10-Gb/s Data Transmission through Lossy Backplane" (sections III and
IV). The solver lives in ``model/fir.py``, the tap edges and their superposition in
``model/edges.py``, the budget in ``model/budget.py`` and the pulse superposition in
``model/eye_model.py``.

Tap solution
------------

Each tap is described by its far-end pulse per unit of weight: a one-UI pulse on that tap
at the pad, through the channel to the far-end termination, formed from the tap's rising and
falling responses (see below). Tap n of the five-tap line is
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

The driver has T/2 taps only, so the T-spaced set is modelled from the same simulated taps:
tap n of the T-spaced set is tap n of the driver, with its own rising and falling responses and
its own code range, delayed by n T in place of n T/2. Each T-spaced tap therefore keeps the
clock-to-pad delay, duty and step per unit of the driver tap in its place. The responses are
those simulated with the mode's stored T/2 set applied, so the load of a T-spaced set's own
codes is not modelled.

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

Tap edges
---------

Each tap is described by two responses at the pad, per unit of weight: its response to a data
rise and its response to a data fall, with the code set of the mode applied to the driver
(``driver_pulse.tap_edges``). Time runs from the tap's own select-clock edge at its source, so
each response carries that tap's clock-to-pad delay. A tap with its sign set is simulated with
the complement at its mux, and its responses are divided by its signed units. Both responses of
every tap therefore start near 0, the rising one settles at about +1 step a unit and the falling
one at about -1 step, whatever the sign. A tap stored at zero is simulated with its 1-unit
segment switched to it (one unit taken from main), so its responses are never zero and the sweep
can give it a code again.

The rising response is the one launched by the select clock's rise (the even input of the final
mux) and the falling one by its fall (the odd input), the two edges of a one-UI pulse. The model
uses them for every data rise and fall, so a rise launched through the odd input is taken to
have the timing of one launched through the even input.

We take the responses with the code set applied because a tap's delay depends on the load that
the code gives it. Main drives 49 units in long mode and 67 in short mode, never the 84 of a
pulse bench with every side tap off.

Far-end edges
-------------

``edges.far_end_edges`` carries every rising and falling response through ``model.channel``.
The channel model is driven by the open-circuit voltage behind 100 Ohm, so the pad response is
doubled. Reflections from the channel input back onto the pad capacitance are not modelled.

A step does not return to zero, and the channel model takes its input through an FFT with zero
padding. To keep the settled level independent of that padding, the pad response is held at its
last value out to 32 ns, passed through the channel as its sample-to-sample changes (which
return to zero), and the far-end step is the running sum of the result. One idle sample goes
ahead of the changes, because the channel model takes a first sample that is not 0 as a level
held since long before, which the running sum would turn into a ramp. Beyond the 32 ns record
each far-end response is held at its last value. The tests check this against a first-order
channel with a known step response, and check that a far-end rise plus the far-end fall one UI
later equals the far-end pulse of the same pad pulse through the long channel.

The FIR solver still works on one-UI pulses, formed from the far-end edges as
rise(t) + fall(t - UI) for every tap (``edges.pulses``).

Edge superposition
------------------

For a code set with signed units w_n, the far-end response of the FIR to one data rise is

   U(t) = sum over n of w_n R_n(t - n T/2)

and to one data fall D(t) = sum over n of w_n F_n(t - n T/2), where R_n and F_n are the far-end
rising and falling responses of tap n. The far-end waveform of a bit sequence b_k is

   v(t) = sum over k of [b_k > b_(k-1)] U(t - k T) + [b_k < b_(k-1)] D(t - k T) - U(inf)/2

with the bits before and after the sequence taken as 0. The last term refers the waveform to
the middle of its NRZ levels, half the level that a long run of ones settles to, so that a
slicer at 0 V applies. With a driver whose falling response is exactly the negative of its
rising one, v(t) is the sum of one equalised pulse for every 1, as before, and a test checks
that both give the same waveform to 1e-12 V.

Crosstalk is added as before: each aggressor pattern is superposed from its own far-end
crosstalk pulse and bits, at its own delay after the victim's bit grid.

Lane comparison
---------------

``lane_bench.model_lane_waveform`` builds the model's waveform of the lane's own run. It
simulates the tap edges at the corner with the lane's long-mode codes and trim applied
(``lane_bench.corner_codes``), carries them through the long channel, and superposes them at
every transition of the lane's victim bits, placed at the lane's launch time of bit 0 on the
pre2 select clock. Both aggressor waveforms, as the lane drives them, go through the channel's
crosstalk paths and are added. The lane's own eye definition and alignment are then applied to
this waveform.

Short-channel lane
------------------

The ``lane_short`` bench (``python3 -m benches.lane_bench lane_short``) proves the short mode
on transistors. It runs the same slice as the lane, with the drawn blocks extracted, through the
short ladder (``channel_short``) with both aggressors switching, and it refuses a netlist
without every extracted block in the same way. The short-mode tap pins and the trim come from the
same tx_logic run at the corner that gives the lane its long-mode pins. One function writes the
deck of both benches, so the two decks differ only in the title line, the ladder and the length
of the run.

Each channel's own delay sets the run-in: the first bit's arrival at the far end and 3 spare
bits. This gives 26 bits on the short channel against 39 on the long one. Both compare 128 bits
and run 2 bits past them, so the short lane simulates 156 bits and the long one 169. The
short lane prints errors, bits, eye height, eye width, energy and its CPU time. The comparison
with the model is made on the long lane alone.

Its rows are the project's own and apply at every corner: no errors, at least 127 bits compared,
an eye height of at least 250 mVppd and an eye width of at least 0.45 UI.

Each corner below is from the clean-clone run of ``.ci/run``, with the four drawn blocks
extracted, 128 bits compared of 156 simulated. Energy covers every supply of
the slice with the short-mode codes and calibration off. CPU time is the transient alone, with
other simulations sharing the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - zpu, zpd
     - errors
     - eye height (mVppd)
     - eye width (UI)
     - energy (pJ/bit)
     - CPU-s (a bit)
   * - tt
     - 25, 23
     - 0
     - 689.4
     - 0.947
     - 7.41
     - 549 (3.52)
   * - slow
     - 45, 44
     - 0
     - 662.2
     - 0.906
     - 6.50
     - 525 (3.37)
   * - fast
     - 9, 11
     - 0
     - 714.7
     - 0.908
     - 8.38
     - 577 (3.70)

The lane's eye is larger than the model's ``short_eye_mvppd`` (519, 512 and 540 mVppd at tt,
slow and fast), because the model takes every pattern and both aggressors at their worst phase,
while the lane sees 128 bits of PRBS7 with the aggressors at the bench's phase.
``doc/plots/lane_short_eye_slow.png`` is drawn from the slow run by ``python3 -m model.plot_eye
FOLDER --corner slow --channel short``.

Worst-case eye
--------------

The term of each transition depends only on a bit and the one before it. The lowest and highest
far-end level at an instant over every bit pattern therefore come from a search along the bit
chain with two states, the previous bit (``edges.extremes``). Bits more than the 32 ns record
before the instant are taken as steady. The worst-case eye height of bit 0 at an instant is the
lowest level with bit 0 at 1 less the highest level with bit 0 at 0. With symmetric edges this
equals the usual peak distortion of the equalised pulse (cursor less the sum of every other
UI-spaced sample), which a test checks, and a second test checks the search against every
pattern of a short response with unequal edges.

Budget
------

The model bench (``python3 -m benches.lane_bench model``, bench ``model``) gives the budget of
both channels at every corner, each with the stored code set of its mode. Every figure is named
with its channel (``long_`` or ``short_``) in front.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - how it is computed
   * - ``cursor_less_isi_mvppd``
     - mVppd
     - the largest worst-case eye height without crosstalk, over instants 1 ps apart within a UI
       either side of the peak of the data pulse U(t) + D(t - T)
   * - ``fext1_bench_mvppd``, ``fext2_bench_mvppd``
     - mVppd
     - sum of \|x(t + k T)\| over k for the aggressor's far-end crosstalk pulse x, at the victim's
       best instant, with the aggressor at the bench's phase
   * - ``fext1_worst_mvppd``, ``fext2_worst_mvppd``
     - mVppd
     - the same sum at the aggressor's worst phase, over a UI in 1 ps steps
   * - ``eye_mvppd``
     - mVppd
     - cursor less ISI less both worst-phase crosstalk costs
   * - ``duty_ps``
     - ps
     - largest difference between the 50 % pad crossings of the rising and falling responses of
       one tap
   * - ``tap_timing_ps``
     - ps
     - largest distance of a tap's mean 50 % pad crossing (rise and fall) from the middle of the
       five, where a common delay puts the T/2 slots

The aggressor's crosstalk pulse is the far-end response to a one-UI pulse of 2 vdd (the bench
drives each leg from 0 to vdd behind 50 Ohm) with 50 ps edges. At the bench's phase its
transitions are centred on the select edges of the victim's main tap, as the lane places them.
Because every aggressor phase is searched, the worst-phase cost does not depend on the victim's
sampling instant, so the eye with both aggressors at their worst phase is exactly cursor less
ISI less the two costs. Duty and tap timing are taken at the pad from the responses that the
model uses, so they are the errors that the far-end figures already contain.

``short_eye_mvppd`` (short channel, short-mode codes, both aggressors at their worst phase) is
the figure of the row ``short_eye_model``, which needs at least 250 mVppd.

Stretch figures
---------------

Both are for the long channel with the long-mode codes and are printed without a channel
prefix, together with the random jitter they assume (``rj_tx_ps_rms`` and ``rj_clock_ps_rms``).

``timing_margin_ui`` is an estimate of the timing margin at a bit error rate of 1e-12. It
assumes 1 ps rms random jitter at the transmitter and 1 ps rms on the sampling clock, and no
other noise. We take the worst-case eye height with both aggressors at their worst phase at
every instant, find the stretch of instants around the best one where it is above 0, and
subtract 2 Q sigma from its width, with Q = 7.03 for 1e-12 and sigma = 1.41 ps, the root sum
of the two jitters (0.05 UI in all). A closed eye gives a width of 0, so the figure is then
-0.05 UI. The estimate is pessimistic, because it takes every ISI and crosstalk term at its
worst sign at once, which no bit pattern at 1e-12 needs to do.

``edge_jitter_ui`` is the peak-to-peak spread of the far-end crossings of the slicer level,
without crosstalk, over every bit pattern. Between the best instants of bit -1 and bit 0 we take
the band of levels of all patterns with a rising transition there, and of all with a falling
one. The earliest crossing is where the band's top first reaches the slicer level, the latest
where its bottom last leaves it, and the figure spans both edges together. A band that already
straddles the level at either end gives a whole UI.

``python3 -m model.plot_bathtub`` (``make bathtub``) simulates the slow corner's tap edges with
the long-mode codes and draws ``doc/plots/bathtub_long_slow.png``: the worst-case eye height
against the sampling instant without crosstalk, with both aggressors at the bench phase and at
their worst phase, and the error rate estimated from the last of these with the same random
jitter.

Edge-spread bound
-----------------

The edge-spread stretch row (``edge_jitter_model``, at most 0.15 UI) is out of reach for the
driver's five T/2 taps on the long channel. ``make spread_bound`` (``python3 -m model.spread_bound RUN --corner
slow``) searches continuous weights of the five taps on the slow tap edges of one model run for
the least ``edge_jitter_ui``, taken at the best instant of each set's eye as the stretch figure
takes it, under a floor on the eye without crosstalk. It uses scipy's differential evolution with
a fixed seed (``spread_bound.SEED``), 150 generations of 12 members a searched weight and no
polishing, and the stored long set and every long preset are among the first members. Two
weight spaces are searched:

- ``free``, any five weights whose magnitudes sum to 84 units with main positive, so another tap
  can carry the cursor;
- ``ranges``, every side tap within its code range and main the rest, which is never under 8
  units.

The floors are 60 and 100 mVppd and 110 mVppd, just above the 108 mVppd that both aggressors take
at their worst phase at slow, so that a set meeting the last keeps its eye open with crosstalk. A
floor that no set meets is printed as such and bounds nothing. The result is the least spread
that the search found, not a proof that no set does better. Every set is judged on the tap edges
simulated with the stored long set applied, so the load of its own codes is not modelled.

The table is from ``make spread_bound`` on ``build/runs/model_slow`` (``signoff sim
signoff/orcfirdriver.toml model --corner slow``, schematic sst_driver with the extracted
tap_main, tap_side, tap_post2 and clk_buf), 48924 sets judged in 813 CPU-s. Every figure is from
the model, by peak distortion, with 1 ps rms TX and 1 ps rms clock random jitter in the margin.

.. list-table::
   :header-rows: 1

   * - weights, floor (mVppd)
     - least set found (pre2, pre1, main, post1, post2)
     - edge spread (UI)
     - eye, no crosstalk (mVppd)
     - eye, both aggressors (mVppd)
     - timing margin (UI)
   * - free, 60
     - +5.5, -24.6, +41.1, -0.1, -12.6
     - 0.159
     - 60.0
     - -48.0
     - -0.050
   * - free, 100
     - +3.7, -19.6, +45.6, +0.0, -15.1
     - 0.194
     - 100.0
     - -8.0
     - -0.050
   * - free, 110
     - +3.4, -18.7, +46.7, -0.0, -15.2
     - 0.202
     - 110.0
     - 2.0
     - 0.065
   * - ranges, 60
     - +2.3, -15.0, +44.6, -15.0, -7.1
     - 0.177
     - 72.6
     - -35.4
     - -0.050
   * - ranges, 100
     - +2.4, -15.0, +46.4, -6.2, -14.0
     - 0.200
     - 100.0
     - -8.0
     - -0.050
   * - ranges, 110
     - +2.4, -15.0, +47.0, -3.0, -16.5
     - 0.206
     - 110.0
     - 2.0
     - 0.091

Within the code ranges no set found spreads the edges by less than 0.177 UI, and none whose eye
stays open with both aggressors by less than 0.206 UI. Free weights do little better at 100 and
110 mVppd, and at 60 mVppd the figure depends on the search. A run with 15 members a weight
(``python3 -m model.spread_bound build/runs/model_slow --space free --floor 60 --iterations 150
--population 15``, 189 CPU-s) found the set +3.8, -10.0, +0.0, +42.7, -27.5 with 0.139 UI at
60.1 mVppd. That set puts the cursor on post1 with main below 0.05 units, needs 43 units of post1
against its range of 15, and leaves the eye closed with both aggressors at their worst phase
(-47.9 mVppd). The least free set found that
keeps the eye open with crosstalk spreads the edges by 0.202 UI.

Against the row's 0.15 UI, the best kept set at slow is the stored long set at 0.256 UI (the
kept preset 7 gives 0.276 UI), and the project's recorded attempts on the solver reached
0.216 UI at best (design notes, section Stretch rows). The row therefore stays printed as missed.

Tap mismatch on the eye
-----------------------

``make eye_mismatch`` (``python3 -m model.eye_mismatch RUN --corner slow``) judges each mode's
stored set and the preset that training keeps at slow, the pick of the slow counts in
``model/train_counts.json``, with every tap's rising and falling far-end response moved in time by
its own Gaussian offset. Each of 64 draws from a fixed seed (``eye_mismatch.SEED``) takes ten
independent offsets, and both sets of a mode see the same draws. A response is moved by linear
interpolation on its 1 ps grid. Each set is judged as ``compare.set_figures`` judges it: eye
without crosstalk and with both aggressors at their worst phase, 1e-12 timing margin and edge
spread, printed as nominal, min, mean and max over the draws. The kept preset is judged on the tap
edges simulated with the stored set applied, as the model bench judges every preset.

The sigmas come from the 64 mismatch samples of ``make tap_timing_mismatch`` at tt. That target
writes the sigma of every tap's rise_de and fall_do slot error, both modes, to
``build/runs/tap_timing_mismatch/edge_sigmas.json``, and ``make eye_mismatch
MISMATCH_SIGMAS=FILE`` reads it. Without the file the figures recorded from that run apply: 4.75
ps rms for each edge of a side tap (the middle of the 4.5 to 5.0 ps recorded) and 2.5 ps rms for
each edge of main. The sigmas are measured at tt and applied at slow.

The table is from ``make eye_mismatch`` on ``build/runs/model_slow`` (the run of the edge-spread
bound above) with the recorded sigmas, 16 CPU-s. Every figure is from the model, by peak
distortion.

.. list-table::
   :header-rows: 1

   * - mode, set
     - eye, no crosstalk (mVppd)
     - eye, both aggressors (mVppd)
     - timing margin (UI)
     - edge spread (UI)
   * - long, stored (-2, -6, 53, -15, -8)
     - 135.5; 131.5, 135.7, 137.9
     - 27.5; 23.5, 27.7, 29.9
     - 0.210; 0.194, 0.210, 0.222
     - 0.256; 0.232, 0.252, 0.290
   * - long, preset 7 (-3, 0, 57, 0, -24)
     - 190.1; 184.5, 190.1, 192.9
     - 82.1; 76.5, 82.1, 84.9
     - 0.362; 0.361, 0.362, 0.363
     - 0.276; 0.255, 0.274, 0.313
   * - short, stored (-1, 0, 72, -6, -5)
     - 643.9; 643.0, 643.8, 644.1
     - 512.5; 511.6, 512.3, 512.7
     - 0.800; 0.798, 0.799, 0.801
     - 0.066; 0.057, 0.070, 0.093
   * - short, preset 4 (-1, 0, 76, 0, -7)
     - 713.2; 711.9, 713.0, 713.8
     - 581.7; 580.5, 581.6, 582.4
     - 0.808; 0.806, 0.808, 0.809
     - 0.067; 0.057, 0.071, 0.093

Each cell gives the nominal figure, then the min, mean and max over the 64 draws. Mismatch takes
at most 6 mVppd from either long set's eye and 0.016 UI from its margin, and moves the edge spread
by -0.024 to +0.037 UI. On the short channel no eye moves by more than 2 mVppd.

T/2 against T-spaced
--------------------

The model bench sets the stored T/2 set of each mode beside two T-spaced sets, on both channels and
at every corner (``model/compare.py``):

- ``baud``, the smallest-S five-tap T-spaced set. It is a stand-in: the driver has no taps 2T from
  main, so tap n of the T/2 line is placed n T from pre2 in its place.
- ``three_tap``, the smallest-S set of preset family 3 (see Training presets), which the driver
  does drive: the T target on pre2, main and post2 at their own T/2 places (T apart), pre1 and
  post1 at 0 units (``compare.three_tap_codes``, ``fir.solve`` with ``taps=(0, 2, 4)``).

Each T-spaced set is solved on the corner's own tap edges with its own target and window, the same
code ranges, and the same scaling by 84/S and rounding (see Tap solution), so each set has its
own smallest-S codes. All three sets are then judged as the budget and the stretch figures judge
the stored set, each with its taps at its own spacing (T for the stand-in, the driver's T/2 for
the other two). The figures are printed only and have no row.

.. list-table::
   :header-rows: 1

   * - figure (CH is long or short, SET is half_baud, baud or three_tap)
     - unit
     - how it is computed
   * - ``CH_SET_cursor_less_isi_mvppd``
     - mVppd
     - worst-case eye height without crosstalk, as ``cursor_less_isi_mvppd``
   * - ``CH_SET_eye_mvppd``
     - mVppd
     - the same less both aggressors at their worst phase, as ``eye_mvppd``
   * - ``CH_SET_edge_spread_ui``
     - UI
     - spread of the far-end crossings over every pattern, as ``edge_jitter_ui``
   * - ``CH_SET_timing_margin_ui``
     - UI
     - the 1e-12 estimate with 1 ps rms TX and 1 ps rms clock jitter, as ``timing_margin_ui``
   * - ``CH_SET_sum_abs``
     - 1/V
     - S. For the T/2 set it is the S of the solve at the stored tau2 on the corner's edges,
       for the two T-spaced sets the smallest S that fits the ranges
   * - ``CH_baud_tau2_ui``, ``CH_baud_TAP_units``, ``CH_three_tap_tau2_ui``, ``CH_three_tap_TAP_units``
     - UI, units
     - tau2 and the signed units of each T-spaced set

The long channel's T/2 figures are the budget's ``long_cursor_less_isi_mvppd`` and
``long_eye_mvppd`` and the two stretch figures. The table below is from the tap edges of the model
runs of one ``make counts`` (``build/counts``, tt, slow and fast), read back with
``compare.run_far_edges`` and judged by ``compare.comparison``; at slow the model bench of ``make
compare`` printed the same figures. The stored sets are long -2, -6, 53, -15, -8 and short -1, 0,
72, -6, -5 (solved on the drawn blocks as extracted), with the trim tx_logic finds at the corner.
The tap edges are transistor simulations of the schematic ``sst_driver`` with the extracted
tap_main, tap_side, tap_post2 and clk_buf, and every figure after them is from the model, by peak
distortion.

.. list-table::
   :header-rows: 1

   * - channel, set
     - corner
     - eye, no crosstalk (mVppd)
     - eye, both aggressors (mVppd)
     - edge spread (UI)
     - timing margin (UI)
     - S (1/V)
     - codes (pre2, pre1, main, post1, post2)
   * - long, T/2
     - tt, slow, fast
     - 142.3, 135.5, 149.4
     - 28.6, 27.5, 30.1
     - 0.252, 0.256, 0.236
     - 0.208, 0.210, 0.206
     - 4.82, 5.18, 4.49
     - -2, -6, 53, -15, -8
   * - long, T-spaced five-tap stand-in
     - tt, slow, fast
     - 193.3, 182.2, 202.7
     - 79.6, 74.2, 83.4
     - 0.269, 0.277, 0.251
     - 0.337, 0.334, 0.347
     - 3.91, 4.12, 3.69
     - +2, -11, 53, -15, -3 (tt and slow); +2, -10, 54, -15, -3 (fast)
   * - long, three-tap (family 3)
     - tt, slow, fast
     - 194.9, 177.8, 196.5
     - 81.3, 69.8, 77.1
     - 0.280, 0.289, 0.269
     - 0.348, 0.344, 0.332
     - 3.57, 3.76, 3.41
     - -7, 0, 56, 0, -21 (tt); -8, 0, 55, 0, -21 (slow); -8, 0, 56, 0, -20 (fast)
   * - short, T/2
     - tt, slow, fast
     - 657.3, 643.9, 684.9
     - 519.0, 512.5, 539.6
     - 0.065, 0.066, 0.058
     - 0.799, 0.800, 0.802
     - 1.30, 1.32, 1.25
     - -1, 0, 72, -6, -5
   * - short, T-spaced five-tap stand-in
     - tt, slow, fast
     - 759.7, 712.7, 798.9
     - 621.3, 581.3, 653.6
     - 0.048, 0.056, 0.047
     - 0.822, 0.817, 0.822
     - 1.19, 1.27, 1.13
     - +0, +0, 75, -6, -3 (tt and fast); +0, -1, 73, -7, -3 (slow)
   * - short, three-tap (family 3)
     - tt, slow, fast
     - 738.3, 713.2, 794.9
     - 600.0, 581.7, 649.6
     - 0.066, 0.067, 0.062
     - 0.805, 0.808, 0.810
     - 1.16, 1.24, 1.10
     - -1, 0, 76, 0, -7 (tt and slow); 0, 0, 78, 0, -6 (fast)

At slow on the long channel the T/2 set buys 0.033 UI of edge spread against the three-tap set
(0.256 against 0.289 UI) and pays for it with S: 5.18 against 3.76 leaves 42 mVppd less eye
without crosstalk (135.5 against 177.8 mVppd) and with both aggressors at their worst phase (27.5
against 69.8 mVppd), and the narrower T/2 eye gives 0.210 UI of timing margin against 0.344 UI.
The three-tap set gives the driver as much as the five-tap stand-in (whose two outer taps it does
not have): within 4.4 mVppd of eye at slow, more at tt, 6 mVppd less at fast. It would meet the
timing-margin stretch row (0.3 UI) at every corner and the T/2 set at none, while no set meets
the edge-spread row (0.15 UI). On the short channel every set leaves an eye far above the
specification's 250 mVppd and a spread of 0.05 to 0.07 UI.

Every set is judged on the tap edges simulated with the stored T/2 set applied (see Tap
solution). The three-tap set moves every unit of pre1 and post1 to main, whose delay follows its
load, and a driver built with T-spaced taps would load and time them differently; these figures
include neither.

``make compare`` (``python3 -m model.plot_compare RUN --corner slow``) draws
``doc/plots/t2_against_t_slow.png`` from the tap edges of one model run, read back from the
run folder's ``pad.txt`` files (``compare.run_far_edges``, which refuses edges simulated with
another code set). It shows the worst-case eye height of the three sets on both channels against
the sampling instant, without crosstalk and with both aggressors at their worst phase, and the
error rate estimated from the latter with the same random jitter. The plot in the folder is
drawn by ``make compare`` from its own slow model run (``build/runs/model_slow``, run after ``make
counts`` on the committed tables, ``train_table_diff`` 0), whose figures are the slow column
above.

Register values
---------------

``make codes`` (``benches/make_codes.py``) solves both modes at tt. Each round simulates the
tap edges with the stored code set of each mode applied, runs the tau2 sweep on the pulses of
the far-end edges, and stores the new sets. A new round starts from the sets just stored, until
a round gives back the sets it was simulated with, for three rounds at most. ``model/codes.json``
records the number of rounds and whether the sets repeated.

The stored sets were first solved on the extracted tap_main in four rounds over two runs of
``make codes``. The long set went from +2, -12, 51, 0, -19 (solved before tap_main was drawn) to
-1, -9, 52, -15, -7 and then -2, -6, 52, -15, -9, which the third round gave back. Once tap_main
and clk_buf were mended for the temperature crossings, the first round moved it to -2, -6, 53,
-15, -8, which the second round gave back (``model/codes.json`` records two rounds). The short set went
from 0, 0, 73, -1, -10 to 0, -2, 72, -3, -7, -1, +1, 72, -5, -5 and -1, 0, 72, -6, -5, which the
first round of the second run gave back. The table below is an earlier run, on the circuits
before the tap-timing repairs (with the tt hand trim, zpu 26 and zpd 24), which took all three
rounds and did not repeat. Its sets were not stored.

.. list-table::
   :header-rows: 1

   * - round
     - long (pre2, pre1, main, post1, post2)
     - short (pre2, pre1, main, post1, post2)
   * - applied in round 1 (stored)
     - +3, -11, 49, 0, -21
     - +1, -4, 67, +1, -11
   * - 1
     - +3, -15, 47, +1, -18
     - +2, -4, 67, -1, -10
   * - 2
     - +3, -15, 46, +2, -18
     - +1, -3, 67, +1, -12
   * - 3
     - +3, -15, 47, +1, -18
     - +2, -5, 66, -1, -10

The long set moves between two sets that differ by one unit of post1 (with main), and the short
set moves its 1-unit taps, post1 changing sign from round to round. Each of these taps sits near
a rounding boundary, and its own unit changes the load and so the timing that the next round
solves on. Post1 of the long set, stored at 0, gets a code from the first round, because its
1-unit segment gives it a response.

Results
-------

The budget below is from the model bench (``signoff run signoff/orcfirdriver.toml`` in one
clean-clone run of ``.ci/run``) at each corner, with the codes tx_regs loads (long -2, -6, 53,
-15, -8 and short -1, 0, 72, -6, -5, solved by ``make codes`` on the drawn blocks as extracted)
and the trim tx_logic finds at the corner. The tap edges are transistor simulations of the
schematic ``sst_driver`` with the extracted tap_main, tap_side, tap_post2 and clk_buf. Every
figure after the pad edges is from the model. The stretch figures are estimates that assume 1 ps
rms TX and 1 ps rms clock random jitter and no other noise.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - ``long_cursor_less_isi_mvppd`` (mVppd)
     - 142.3
     - 135.5
     - 149.4
   * - ``long_fext1_bench_mvppd``, ``long_fext2_bench_mvppd`` (mVppd)
     - 45.0 each
     - 41.5 each
     - 33.2 each
   * - ``long_fext1_worst_mvppd``, ``long_fext2_worst_mvppd`` (mVppd)
     - 56.8 each
     - 54.0 each
     - 59.7 each
   * - ``long_eye_mvppd``, both aggressors at their worst phase (mVppd)
     - 28.6
     - 27.5
     - 30.1
   * - ``long_duty_ps``, ``long_tap_timing_ps`` (ps)
     - 4.0, 1.5
     - 7.9, 3.4
     - 1.6, 1.4
   * - ``short_eye_mvppd``, both aggressors (mVppd, row short_eye_model)
     - 519.0
     - 512.5
     - 539.6
   * - ``short_duty_ps``, ``short_tap_timing_ps`` (ps)
     - 8.2, 2.0
     - 6.0, 2.8
     - 4.1, 1.6
   * - ``timing_margin_ui`` (estimate, stretch row, at least 0.3)
     - 0.208
     - 0.210
     - 0.206
   * - ``edge_jitter_ui`` (stretch row, at most 0.15)
     - 0.252
     - 0.256
     - 0.236

The sets solved on the extracted tap_main leave less cursor than those solved before it was
drawn: at slow, cursor less residual ISI is 136 mVppd against 157 and the worst-phase eye
28 mVppd against 37. Crosstalk at its worst phase takes 108 mVppd, so both stretch rows are
missed (printed, gating nothing). The smallest-S rule chose these sets, and the binding lane
rows hold with them. Drawing the side taps and clk_buf left every figure within 1.5 mVppd and
0.006 UI. Duty and tap timing of the pad edges, as the model reads them, are 7.9 ps and 3.4 ps in
long mode at slow.

``doc/plots/bathtub_long_slow.png`` is from one run of ``make bathtub`` (``python3 -m
model.plot_bathtub --corner slow``) with ``PLOT_RUN`` set to the ``build/signoff/orcfirdriver``
folder of the clean-clone run, so it takes the slow tap edges of that run's model bench, simulated
with the stored sets. It gives the same cursor less ISI (135.5 mVppd), eye (27.5 mVppd) and timing
margin (0.210 UI) as the model bench at slow.

``make plots`` (``python3 -m model.plot_sweep``) writes ``doc/plots/tau2_sweep.png`` (S against
tau2 for both sets on both channels, with the chosen set marked) from tap edges simulated at tt
with the stored set of each mode applied and the trim tx_logic finds there, and prints the
figures below. ``--ideal-driver`` feeds it ideal pad pulses instead (1.2 Vppd for 84 units,
50 ps edges), and the plot title says which was used. Eye heights are by peak distortion of the
model; the crosstalk column has both aggressors at the common delay, swept in 25 ps steps over a
UI, that gives the smallest eye.

.. list-table::
   :header-rows: 1

   * - channel
     - smallest S, T/2 set (1/V)
     - smallest S, T-spaced set (1/V)
     - chosen tau2 (UI)
     - codes of the solve on the stored set (pre2, pre1, main, post1, post2)
     - eye, no crosstalk (mVppd)
     - eye, both aggressors (mVppd)
   * - long
     - 4.82 (4.51 at -0.438 UI does not fit the ranges)
     - 3.68
     - -0.100
     - -2, -6, 53, -15, -8
     - 148.9
     - 35.3
   * - short
     - 1.30
     - 1.19
     - +0.088
     - -1, 0, 72, -6, -5
     - 622.8
     - 503.7

The figures are from one run of ``make plots`` with ``PLOT_RUN`` set to the
``build/signoff/orcfirdriver`` folder of the clean-clone run, so the tap edges are those of its
model bench at tt, and the solve gives back the stored sets. The half-baud set needs a larger S
than the T-spaced set on both channels because its target also holds the edge samples. Each driver tap stands in for the T-spaced tap of its
place.

Training presets
----------------

tx_regs holds a table of up to eight code sets for each mode. Training loads each in turn, the
far end answers with its count (below), and the preset with the smallest count is kept (the lower
index on a tie). The preset table, ``model/presets.json``, is written by ``make presets``
(``benches/make_presets.py``), and the model's count of every preset at every corner,
``model/train_counts.json``, by ``make counts``. Both are generated and committed with their
generator named in them; ``make presets`` also writes ``rtl/tx_presets.svh`` (``make rtl_codes``).

The presets span the free choices that the paper names beside tau2 (section III): the target with
its sampling interval, and the taps that carry weight. Every family keeps the driver's five taps at
their real T/2 places, so every preset runs on the driver as built.

.. list-table::
   :header-rows: 1

   * - family
     - target, sampled at
     - taps that carry weight
     - window (samples before, after)
   * - 1
     - 1 at the cursor, 0.5 at the two edge samples; T/2
     - all five (preset 0, the stored set, and its neighbours)
     - 4, 8
   * - 2
     - 1 at the cursor, 0 at the other data centres; T
     - all five
     - 2, 4
   * - 3
     - 1 at the cursor, 0 at the other data centres; T
     - pre2, main and post2 (T apart); pre1 and post1 held at 0 units
     - 2, 4
   * - 4
     - 1 at the cursor, 0.5 at the two edge samples; T/2
     - pre2, main and post2; pre1 and post1 held at 0 units
     - 4, 8

Families 3 and 4 are solved by ``fir.solve`` with ``taps=(0, 2, 4)``: the constrained least
squares runs on the columns of the weighted taps alone, and the others get exactly 0. A test
checks it on a first-order channel, where main and post2 T apart cancel every sample after the
cursor exactly (S = (1 + a)/(1 - a)).

The table of a mode is built as follows:

- Each family is solved by its own tau2 sweep (81 points from -0.5 to +0.5 UI) on the tap edges
  that ``make presets`` simulates at tt with preset 0 applied and the drawn blocks as extracted
  (``presets.family_sweep``). Every point whose set, scaled by 84/S and rounded (``fir.codes``),
  fits the code ranges is a candidate of its family, and each family's candidates are taken in
  order of rising S.
- A candidate is rejected when its tau2 lies less than 0.05 UI from a preset of its own family
  already taken, skipped when its codes equal any preset already taken, and otherwise enters only
  if its window eye (below), with both aggressors at the bench phase, passes admission: in long
  mode at least 75 mVppd at slow (60 mVppd over 0.8, the agreement margin) and at least 0.5 UI at
  tt, slow and fast; in short mode at least 250 mVppd and 0.5 UI at all three.
- Before its eye is judged, a candidate other than preset 0 must have tap timing at slow in the
  last ``make preset_reuse`` (``build/preset_reuse/summary.json``), with tap_skew and
  pulse_width_error each at most 10 ps over the taps it drives. A set over 10 ps is rejected with
  its figures, and a set that the run did not simulate is rejected too. A summary that is missing,
  garbled, from another corner, or made on other drawn blocks or another output stage (seg_select,
  the units, code_bus, sst_driver) stops the run. Preset 0 is judged by the driver bench's rows.
  A regeneration therefore runs ``make presets PRESETS_ARGS=--no-timing`` first (the table then
  says that tap timing was not judged), then ``make preset_reuse`` and ``make presets`` again.
- Fill order: preset 0 is the stored set of the mode (``model/codes.json``, family 1), whatever
  its eye. Then the first admitted candidate of families 2, 3 and 4 (each family's smallest-S
  admitted set). Then, while the table has room, one further admitted candidate of each family in
  turn (1, 2, 3, 4, and again), so that every family gets its neighbours alike.
- The table is then ordered by family, and within a family in the order taken. Preset 0 stays
  the stored set, and a tie of counts, which keeps the lower index, keeps a T/2 set of family 1
  over every other family, as the plan's table order has it.
- A mode holds at most eight presets, and fewer if fewer candidates pass.

``make presets`` simulates the tap edges of both modes at tt, slow and fast with preset 0 applied
and the trim that tx_logic finds at the corner, one mode after the other (five tap runs at a
time), and refuses to run if tx_logic loads another set than ``model/codes.json``.
``PRESETS_ARGS=--reuse`` reads back the pad edges of the last run in ``build/presets`` instead.
Each preset in the file carries its codes, its family, tau2, S and its window eye height and width
at each corner (``slow_eye_mvppd`` is the slow one); the file names the families and the count's
sampling instants.

Admission was changed with the families: the code before them asked for the long eye at all three
corners, which the plan asks at slow alone.

Count model
-----------

The window is 4096 victim bits of PRBS15 from tx_prbs's generator with its reset seed 0x7fff,
after 96 bits of run-in from the same generator, which puts every counted bit beyond the 32 ns
reach of the responses. Both aggressors run PRBS15 from the bench's two seeds at the bench phase.
The victim is superposed from the corner's rising and falling far-end tap responses of the mode,
simulated with preset 0 applied. Every other preset reuses those responses with its own weights.
This is an approximation, because a tap's delay depends on the load that its code gives it (a
family 3 or 4 set moves every unit of pre1 and post1 to main), and the counts of presets other
than 0 carry it.

Before the superposition each tap's rising and falling responses are scaled to the mean of their
settled levels. The simulated pair settles 0.1 to 0.5 mV apart, and over the window this would
otherwise move the level at every pair of transitions.

The far end looks at each bit over one UI centred on the peak of the data pulse, in 400 instants
1 ps apart. The window eye height at an instant is the lowest one less the highest zero, and the
best instant is that of the largest height. The far end counts at three instants, its best and
0.1 UI (40 ps) either side, the wander of its clock recovery, and returns the sum, so a narrower
eye counts more and the edge spread is weighed. The window eye width is the UI less the
peak-to-peak spread of the zero crossings over the window, as in the lane. With v_k,j the
noiseless sample of bit k at instant j and s_k = +1 for a sent one and -1 for a zero, the margin
is s_k v_k,j, and the count is the expected number of bit-instants whose margin with Gaussian
noise added lies below th:

   N = sum over the three instants and the 4096 bits of Phi((th - s_k v_k,j) / sigma), rounded half up once.

``counts.window_count(samples, threshold_v, sigma_v)`` gives N for a ``counts.Window`` (its
``margins`` hold one row an instant; ``height_v`` and ``width_ui`` are its eye) and refuses a
window without exactly three rows. N is at most 3 x 4096 = 12288, so bc_count's 16 bits hold it.
The far end counts against the sent bit, which its PRBS checker knows, so a bit decided wrong
counts as well, and the count never falls as the eye closes. No random draw is made.

- sigma is 4 mV rms at the far-end input. This is the order of a CMOS slicer's input-referred
  noise, and it spreads each bit's share over about 12 mV either side of th, so that a change of
  the model well under a mV moves a count by a fraction of a bit.
- th is set for each mode by ``make presets``, as the smallest whole mV at which every preset of
  the mode counts at least one bit-instant at every corner. This puts th near the half eye of the
  best preset at its best corner and above the half eye of the others, so the count of every
  preset is non-zero and grows as its eye closes.
- The verify count of a window (``counts.verify_count``) is its three-phase count at the mode's
  verify threshold, half the limit eye (30 mV long, 125 mV short), with the same sigma. The
  reference count of a mode (``counts.reference_count``) is the verify count of preset 0's slow
  window with its samples scaled about zero until the window eye is the limit eye (60 mVppd long,
  250 mVppd short). tx_train verifies the preset that ranks first and sets train_fail when its
  verify count is above the reference.

The ranking threshold lies above half the limit eye in both modes, so at th almost every
bit-instant of the scaled window counts (all 12288 in short mode), and a ranking count cannot tell
a set at the limit from a worse one. At the verify threshold the scaled window's worst bits sit at
the threshold at the best instant, so the reference counts are 49 (long) and 650 (short), and the
flag is an approximation of an eye below the limit, not a bound on it (design notes, training
presets and counts).

Model bench presets
-------------------

The model bench prints, at every corner, the figures of every preset of both modes from the same
tap edges that its budget uses, with the codes that tx_logic loads. Those must equal preset 0 of
each mode, or the bench stops. Every preset runs on the driver's physical taps, so its peak
distortion figures are taken with the T/2 tap spacing (``compare.set_figures``); preset 0's are
the budget's and stretch figures.

.. list-table::
   :header-rows: 1

   * - figure (CH is long or short, k the preset)
     - meaning
   * - ``CH_presetk_cursor_less_isi_mvppd``, ``CH_presetk_eye_mvppd``
     - worst-case eye without crosstalk and with both aggressors at their worst phase (mVppd)
   * - ``CH_presetk_edge_spread_ui``, ``CH_presetk_timing_margin_ui``
     - edge spread and 1e-12 timing margin, as the stretch figures (UI)
   * - ``CH_presetk_sum_abs``
     - S of the preset, from the table (1/V)
   * - ``CH_presetk_count``, ``CH_presetk_verify_count``
     - three-phase count over the 4096-bit window at the ranking threshold and at the verify
       threshold
   * - ``CH_train_preset``
     - index that the smallest count picks, the lower index on a tie
   * - ``CH_pick_timing_margin_ui``, ``CH_pick_edge_spread_ui``, ``CH_pick_eye_mvppd``
     - the picked preset's stretch figures and eye, beside preset 0's (``CH_preset0_...``)
   * - ``CH_pick_verify_count``, ``CH_verify_reference_count``
     - verify count of the picked preset, and the mode's reference count: from the bench's own
       slow window at slow, from ``model/presets.json`` elsewhere
   * - ``train_table_diff``
     - largest absolute difference between the bench's counts and verify counts and
       ``model/train_counts.json`` at its corner over both modes, and at slow also between its
       reference counts and those of ``model/presets.json``

The project's own row ``train_counts_current`` holds ``train_table_diff`` to at most 2 counts at
every corner, so a table that was not generated again after a change of the circuits, the codes
or the model fails sign-off. A table without the corner or a mode, or with another number of
counts than the mode has presets, stops the bench. ``make counts`` runs ``signoff sim
signoff/orcfirdriver.toml model --corner tt,slow,fast -j 1 --out build/counts`` with
``MODEL_MODE_JOBS=1`` (the two modes' tap runs one after the other, five at a time, or
``TAP_JOBS`` at a time where that is set). Each model
run writes its counts and preset figures into its run folder before it reads the table, so a
table of another length can be written again, and ``benches/make_counts.py`` checks them against
the counts the run printed where it printed any, writes the table and prints every preset's
figures.

Training results
----------------

The tables below are from one run of ``make presets`` (958 CPU-s) and one of ``make counts``
(1024 CPU-s, three model runs) on this machine, on the stored sets solved at tt with the drawn
blocks as extracted (long -2, -6, 53, -15, -8 and short -1, 0, 72, -6, -5). The tap edges are
transistor simulations of the schematic ``sst_driver`` with the extracted tap_main, tap_side,
tap_post2 and clk_buf at each corner, and every figure after the pad edges is from the model: the
window eyes and counts over the 4096-bit window with both aggressors at the bench phase, the other
figures by peak distortion with both aggressors at their worst phase. ``make presets`` and ``make
counts`` simulated the same edges and gave the same counts.

.. list-table:: Presets (window eye height in mVppd and width in UI, both aggressors at the bench phase)
   :header-rows: 1

   * - mode, preset
     - family
     - codes (pre2, pre1, main, post1, post2)
     - tau2 (UI)
     - S (1/V)
     - tt
     - slow
     - fast
   * - long 0
     - 1
     - -2, -6, 53, -15, -8
     - -0.1000
     - 4.822
     - 97.8, 0.590
     - 102.4, 0.602
     - 134.5, 0.541
   * - long 1
     - 1
     - 0, -11, 53, -10, -10
     - -0.0500
     - 4.909
     - 86.1, 0.610
     - 105.4, 0.591
     - 132.0, 0.537
   * - long 2
     - 2
     - 0, -10, 52, +1, -21
     - -0.1625
     - 4.491
     - 115.5, 0.641
     - 125.6, 0.593
     - 159.4, 0.566
   * - long 3
     - 2
     - 0, -9, 51, -9, -15
     - -0.2125
     - 5.119
     - 98.3, 0.585
     - 96.6, 0.568
     - 125.6, 0.548
   * - long 4
     - 3
     - -7, 0, 56, 0, -21
     - -0.0625
     - 3.567
     - 155.8, 0.683
     - 165.5, 0.620
     - 201.6, 0.597
   * - long 5
     - 3
     - -9, 0, 56, 0, -19
     - -0.0125
     - 3.590
     - 148.6, 0.701
     - 164.3, 0.610
     - 192.2, 0.599
   * - long 6
     - 4
     - -1, 0, 57, 0, -26
     - -0.2000
     - 3.493
     - 171.6, 0.615
     - 165.6, 0.625
     - 189.4, 0.587
   * - long 7
     - 4
     - -3, 0, 57, 0, -24
     - -0.1500
     - 3.506
     - 168.4, 0.643
     - 169.3, 0.637
     - 200.0, 0.591
   * - short 0
     - 1
     - -1, 0, 72, -6, -5
     - +0.0875
     - 1.296
     - 662.5, 0.956
     - 659.7, 0.892
     - 704.3, 0.878
   * - short 1
     - 1
     - -5, +13, 56, -7, -3
     - +0.0375
     - 1.433
     - 597.1, 0.914
     - 580.7, 0.872
     - 636.6, 0.854
   * - short 2
     - 1
     - +1, -6, 60, +7, -10
     - +0.1375
     - 1.521
     - 547.5, 0.946
     - 566.4, 0.876
     - 611.7, 0.864
   * - short 3
     - 2
     - +9, -14, 40, +13, -8
     - +0.2250
     - 2.183
     - 311.3, 0.853
     - 399.1, 0.762
     - 424.2, 0.764
   * - short 4
     - 3
     - -1, 0, 76, 0, -7
     - -0.0125
     - 1.158
     - 738.3, 0.956
     - 732.0, 0.895
     - 792.4, 0.881
   * - short 5
     - 3
     - 0, 0, 77, 0, -7
     - -0.0625
     - 1.177
     - 749.3, 0.957
     - 738.4, 0.894
     - 807.2, 0.882
   * - short 6
     - 4
     - 0, 0, 75, 0, -9
     - +0.0750
     - 1.209
     - 718.9, 0.955
     - 706.3, 0.899
     - 766.9, 0.881
   * - short 7
     - 4
     - -3, 0, 74, 0, -7
     - +0.1250
     - 1.250
     - 698.2, 0.951
     - 695.2, 0.898
     - 745.7, 0.881

Both tables are full. Family 1 has 9 long and 12 short points that fit the code ranges, family 2
15 and 1, family 3 45 and 63, family 4 53 and 57; every other point lay within 0.05 UI of a preset
of its family, repeated a preset's codes or found no room (no long candidate was refused for its
eye). Family 4's smallest S on the long channel (3.49) is below family 3's (3.57). The lone short
family 2 set passes admission (233 mVppd by peak distortion, 311 to 424 mVppd of window eye) and
counts almost every bit-instant. The ranking thresholds are 74 mV (long) and 327 mV (short), and
the reference counts at the verify thresholds of 30 and 125 mV are 49 (long) and 650 (short).

The figures of every preset at each corner, from the model runs of ``make counts`` (eye without
crosstalk, eye with both aggressors at their worst phase, both in mVppd; edge spread and 1e-12
timing margin in UI; three-phase count):

.. list-table:: Long mode
   :header-rows: 1

   * - preset (family)
     - tt
     - slow
     - fast
   * - 0 (1)
     - 142.3, 28.6, 0.252, 0.208; 1566
     - 135.5, 27.5, 0.256, 0.210; 1018
     - 149.4, 30.1, 0.236, 0.206; 275
   * - 1 (1)
     - 140.1, 26.4, 0.241, 0.206; 1887
     - 132.9, 24.9, 0.246, 0.205; 1270
     - 147.6, 28.3, 0.226, 0.205; 320
   * - 2 (2)
     - 166.4, 52.7, 0.232, 0.316; 764
     - 157.5, 49.5, 0.243, 0.316; 319
     - 175.7, 56.4, 0.221, 0.316; 134
   * - 3 (2)
     - 140.4, 26.7, 0.220, 0.255; 2417
     - 133.5, 25.5, 0.231, 0.248; 2206
     - 147.8, 28.4, 0.203, 0.258; 701
   * - 4 (3)
     - 194.9, 81.3, 0.280, 0.348; 82
     - 187.5, 79.5, 0.288, 0.347; 73
     - 204.0, 84.6, 0.264, 0.348; 2
   * - 5 (3)
     - 180.8, 67.1, 0.291, 0.316; 116
     - 173.4, 65.5, 0.300, 0.318; 63
     - 189.5, 70.1, 0.276, 0.315; 3
   * - 6 (4)
     - 194.0, 80.3, 0.269, 0.345; 41
     - 182.9, 74.9, 0.279, 0.345; 90
     - 204.5, 85.1, 0.257, 0.344; 1
   * - 7 (4)
     - 201.9, 88.2, 0.268, 0.362; 28
     - 190.1, 82.1, 0.276, 0.362; 40
     - 211.5, 92.1, 0.255, 0.362; 1
   * - pick
     - 7
     - 7
     - 6 (tie with 7)

.. list-table:: Short mode
   :header-rows: 1

   * - preset (family)
     - tt
     - slow
     - fast
   * - 0 (1)
     - 657.3, 519.0, 0.065, 0.799; 1967
     - 643.9, 512.5, 0.066, 0.800; 320
     - 684.9, 539.6, 0.058, 0.802; 35
   * - 1 (1)
     - 536.3, 398.0, 0.218, 0.664; 2869
     - 561.9, 430.4, 0.105, 0.717; 6304
     - 555.0, 409.7, 0.222, 0.659; 616
   * - 2 (1)
     - 588.7, 450.4, 0.057, 0.797; 7243
     - 565.3, 433.9, 0.065, 0.792; 9769
     - 613.1, 467.8, 0.065, 0.798; 1999
   * - 3 (2)
     - 371.2, 232.9, 0.287, 0.556; 12281
     - 391.7, 260.2, 0.173, 0.623; 12288
     - 378.9, 233.6, 0.321, 0.542; 12286
   * - 4 (3)
     - 738.3, 600.0, 0.066, 0.805; 14
     - 713.2, 581.7, 0.067, 0.808; 1
     - 771.7, 626.5, 0.059, 0.807; 29
   * - 5 (3)
     - 746.8, 608.5, 0.061, 0.810; 4
     - 717.1, 585.7, 0.065, 0.811; 2
     - 779.9, 634.6, 0.057, 0.811; 11
   * - 6 (4)
     - 708.6, 570.3, 0.063, 0.808; 1469
     - 691.4, 560.0, 0.060, 0.811; 8
     - 739.3, 594.0, 0.058, 0.809; 7
   * - 7 (4)
     - 691.1, 552.8, 0.078, 0.796; 60
     - 675.8, 544.3, 0.070, 0.801; 7
     - 720.7, 575.4, 0.071, 0.797; 137
   * - pick
     - 5
     - 4
     - 6

At slow in long mode training picks preset 7 (family 4, -3, 0, 57, 0, -24), the set with the
largest timing margin there: 0.362 UI and 0.276 UI of edge spread (``long_pick_timing_margin_ui``,
``long_pick_edge_spread_ui``) against preset 0's 0.210 and 0.256 UI, and 82.1 against 27.5 mVppd
of eye with both aggressors at their worst phase. It picks preset 7 at tt as well, and preset 6 at
fast, where presets 6 and 7 both count one bit-instant and the tie keeps the lower index (0.344
and 0.257 UI against preset 0's 0.206 and 0.236 UI). Preset 0 buys 0.02 to 0.04 UI of edge spread
against the three-tap sets (families 3 and 4) at slow and loses 38 to 55 mVppd of eye with both
aggressors at their worst phase, and the three-phase count ranks that loss above the gain: at tt
and slow its count is more than ten times that of every three-tap set.

In short mode training picks a three-tap set at every corner (presets 5, 4 and 6 at tt, slow and
fast), each within 0.003 UI of the largest timing margin of the mode. The short counts are
uneven from corner to corner (preset 6 counts 1469 at tt and 8 at slow) because the short eye is
flat over tens of ps, so a fraction of a mV of height moves the best instant by up to 25 ps, and
the early instant 40 ps before it then falls on the rising edge of some bits: preset 6 at tt
takes its best instant at 158 ps against 182 ps for preset 4, and its early instant alone counts
1469. This is the count as the plan defines it (the far end's best instant and 0.1 UI either
side), and it was not tuned.

``doc/plots/train_counts.png`` (``make counts_plot``, ``python3 -m model.plot_counts``) draws these
counts from ``model/train_counts.json`` with the chosen preset of each corner marked, each preset
labelled with its family.
