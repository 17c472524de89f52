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

T/2 against T-spaced
--------------------

The model bench sets the stored T/2 set of each mode beside the smallest-S T-spaced set, on
both channels and at every corner (``model/compare.py``). The T-spaced set is solved on the
corner's own tap edges with its own target and window, the same code ranges, and the same
scaling by 84/S and rounding (see Tap solution), so each set has its own smallest-S codes.
Both sets are then judged as the budget and the stretch figures judge the stored set, each with
its taps at its own spacing. The figures are printed only and have no row.

.. list-table::
   :header-rows: 1

   * - figure (CH is long or short, SET is half_baud or baud)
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
       for the T-spaced set the smallest S that fits the ranges
   * - ``CH_baud_tau2_ui``, ``CH_baud_TAP_units``
     - UI, units
     - tau2 and the signed units of the T-spaced set

The long channel's T/2 figures are the budget's ``long_cursor_less_isi_mvppd`` and
``long_eye_mvppd`` and the two stretch figures. The table below is from the model bench of the
clean-clone run of ``.ci/run`` at each corner, with the stored sets solved on the drawn blocks as
extracted (long -2, -6, 53, -15, -8 and short -1, 0, 72, -6, -5) and the trim tx_logic finds
there. The tap edges are transistor simulations of the schematic ``sst_driver`` with the extracted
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
   * - long, T-spaced
     - tt, slow, fast
     - 193.3, 182.2, 202.7
     - 79.6, 74.2, 83.4
     - 0.269, 0.277, 0.251
     - 0.337, 0.334, 0.347
     - 3.91, 4.12, 3.69
     - +2, -11, 53, -15, -3 (tt and slow); +2, -10, 54, -15, -3 (fast)
   * - short, T/2
     - tt, slow, fast
     - 657.3, 643.9, 684.9
     - 519.0, 512.5, 539.6
     - 0.065, 0.066, 0.058
     - 0.799, 0.800, 0.802
     - 1.30, 1.32, 1.25
     - -1, 0, 72, -6, -5
   * - short, T-spaced
     - tt, slow, fast
     - 759.7, 712.7, 798.9
     - 621.3, 581.3, 653.6
     - 0.048, 0.056, 0.047
     - 0.822, 0.817, 0.822
     - 1.19, 1.27, 1.13
     - +0, +0, 75, -6, -3 (tt and fast); +0, -1, 73, -7, -3 (slow)

At slow on the long channel the T/2 set buys 0.021 UI of edge spread (0.256 against 0.277 UI)
and pays for it with S. Its S of 5.18 against 4.12 leaves 47 mVppd less eye without crosstalk
(135.5 against 182.2 mVppd) and with both aggressors at their worst phase (27.5 against 74.2
mVppd), and the narrower T/2 eye gives 0.210 UI of timing margin against 0.334 UI. The T-spaced
set would meet the timing-margin stretch row at every corner and the T/2 set at none, while
neither set meets the edge-spread row. The T/2 set's gain in spread is 0.017 UI at tt and
0.015 UI at fast. On the short channel both sets leave eyes far above the specification's
250 mVppd and spreads of 0.05 to 0.07 UI. Note that both long sets take post1 at the end of
its 15-unit range.

The T-spaced taps are the driver's own, placed T apart and simulated with the stored T/2 set
applied (see Tap solution). A driver built with T-spaced taps would load and time them
differently, which these figures do not include.

``make compare`` (``python3 -m model.plot_compare RUN --corner slow``) draws
``doc/plots/t2_against_t_slow.png`` from the tap edges of one model run, read back from the
run folder's ``pad.txt`` files (``compare.run_far_edges``, which refuses edges simulated with
another code set). It shows the worst-case eye height of both sets on both channels against the
sampling instant, without crosstalk and with both aggressors at their worst phase, and the
error rate estimated from the latter with the same random jitter. The plot in the folder is
drawn from the slow model run of the same clean-clone run (``make compare COMPARE_RUN=`` its
``build/signoff/orcfirdriver`` folder), and its figures are the table's.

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
far end answers with its count over a window of 4096 bits, and the preset with the smallest count
is kept (the lower index on a tie). The preset table, ``model/presets.json``, is written by ``make
presets`` (``benches/make_presets.py``), and the model's count of every preset at every corner,
``model/train_counts.json``, by ``make counts``. Both are generated and committed with their
generator named in them.

The table of a mode is built as follows:

- Preset 0 is the stored set of the mode (``model/codes.json``), the set that the sequencer loads
  and that the binding lanes prove at every corner. It enters whatever its window eye.
- The other presets come from the tt sweep of tau2 (81 points from -0.5 to +0.5 UI) on tap
  edges simulated at tt with preset 0 applied and tap_main as extracted. Every point whose set,
  scaled by 84/S and rounded, fits the code ranges is a candidate.
- Candidates are taken in order of rising S. A candidate whose tau2 lies less than 0.05 UI from a
  preset already taken is rejected, and one whose codes equal a preset already taken is skipped.
- A candidate then enters only if the model's window eye (below), with both aggressors at the
  bench phase, is at least 75 mVppd and 0.5 UI at tt, slow and fast in long mode, or at least
  250 mVppd and 0.5 UI at all three in short mode.
- A mode holds at most eight presets, and fewer if fewer candidates pass.

``make presets`` simulates the tap edges of both modes at tt, slow and fast with preset 0 applied
and the trim that tx_logic finds at the corner, and refuses to run if tx_logic loads another set
than ``model/codes.json``. Each preset in the file carries its codes, tau2, S and its window eye
height and width at each corner (``slow_eye_mvppd`` is the slow one).

Count model
-----------

The window is 4096 victim bits of PRBS15 from tx_prbs's generator with its reset seed 0x7fff,
after 96 bits of run-in from the same generator, which puts every counted bit beyond the 32 ns
reach of the responses. Both aggressors run PRBS15 from the bench's two seeds at the bench phase.
The victim is superposed from the corner's rising and falling far-end tap responses of the mode,
simulated with preset 0 applied. Every other preset reuses those responses with its own weights.
This is an approximation, because a tap's delay depends on the load that its code gives it, and
the counts of presets other than 0 carry it.

Before the superposition each tap's rising and falling responses are scaled to the mean of their
settled levels. The simulated pair settles 0.1 to 0.5 mV apart, and over the window this would
otherwise move the level at every pair of transitions.

The far end looks at each bit over one UI centred on the peak of the data pulse, in 400 instants
1 ps apart. The window eye height at an instant is the lowest one less the highest zero, and every
bit is sampled at the instant of the largest height. The window eye width is the UI less the
peak-to-peak spread of the zero crossings over the window, as in the lane. With v_k the noiseless
sample and s_k = +1 for a sent one and -1 for a zero, the margin of bit k is s_k v_k, and the count
is the expected number of bits whose margin with Gaussian noise added lies below th:

   N = sum over the 4096 bits of Phi((th - s_k v_k) / sigma), rounded half up.

The far end counts against the sent bit, which its PRBS checker knows, so a bit decided wrong
counts as well, and the count never falls as the eye closes. No random draw is made.

- sigma is 4 mV rms at the far-end input. This is the order of a CMOS slicer's input-referred
  noise, and it spreads each bit's share over about 12 mV either side of th, so that a change of
  the model well under a mV moves a count by a fraction of a bit.
- th is set for each mode by ``make presets``, as the smallest whole mV at which every preset of
  the mode counts at least one bit at every corner. This puts th near the half eye of the best
  preset at its best corner (fast) and above the half eye of the others, so the count of every
  preset is non-zero and grows as its eye closes.
- The failing count of a mode is the count of preset 0's slow window with its samples scaled
  about zero until the window eye is the limit eye (60 mVppd long, 250 mVppd short), with the
  same th and sigma. tx_train sets train_fail when the smallest count is above it.

The flag is an approximation. A count ranks presets, and the failing count catches a gross loss of
eye, not every eye under the limit. In short mode the limit eye is far below the window eye of
every short preset, so every margin of the scaled window lies below th, the failing count is 4096
and train_fail cannot be set in short mode (design notes, training presets and counts).

Model bench counts
------------------

The model bench prints, at every corner, the count of every preset of both modes from the same
tap edges that its budget uses, with the codes that tx_logic loads. Those must equal preset 0 of
each mode, or the bench stops.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``long_preset0_count`` ... , ``short_preset0_count`` ...
     - count of each preset over the 4096-bit window
   * - ``long_train_preset``, ``short_train_preset``
     - index that the smallest count picks, the lower index on a tie
   * - ``long_fail_count``, ``short_fail_count``
     - failing count from the bench's own slow window (slow only)
   * - ``train_table_diff``
     - largest absolute difference between the bench's counts and ``model/train_counts.json`` at
       its corner over both modes, and at slow also between its failing counts and those of
       ``model/presets.json``

The project's own row ``train_counts_current`` holds ``train_table_diff`` to at most 2 counts at
every corner, so a table that was not generated again after a change of the circuits, the codes
or the model fails sign-off. A table without the corner or a mode, or with another number of
counts than the mode has presets, stops the bench. ``make counts`` runs ``signoff sim
signoff/orcfirdriver.toml model --corner tt,slow,fast -j 1 --out build/counts``. Each model run
writes its counts into its run folder before it reads the table, so a table of another length can
be written again, and ``benches/make_counts.py`` checks them against the counts the run printed
where it printed any.

Training results
----------------

The tables below are from one run of ``make presets`` and one of ``make counts`` on the stored sets
solved at tt with the drawn blocks as extracted (long -2, -6, 53, -15, -8 and short -1, 0, 72, -6,
-5). The tap edges are transistor simulations of the schematic ``sst_driver`` with the extracted
tap_main, tap_side, tap_post2 and clk_buf at each corner, and every figure after the pad edges is
from the model, over the 4096-bit window.

.. list-table:: Presets (window eye height in mVppd and width in UI, both aggressors at the bench phase)
   :header-rows: 1

   * - mode, preset
     - codes (pre2, pre1, main, post1, post2)
     - tau2 (UI)
     - S (1/V)
     - tt
     - slow
     - fast
   * - long 0
     - -2, -6, 53, -15, -8
     - -0.1000
     - 4.822
     - 97.8, 0.590
     - 102.4, 0.602
     - 134.5, 0.541
   * - long 1
     - 0, -11, 53, -10, -10
     - -0.0500
     - 4.909
     - 86.1, 0.610
     - 105.4, 0.591
     - 132.0, 0.537
   * - short 0
     - -1, 0, 72, -6, -5
     - +0.0875
     - 1.296
     - 662.5, 0.956
     - 659.7, 0.892
     - 704.3, 0.878
   * - short 1
     - -5, +13, 56, -7, -3
     - +0.0375
     - 1.433
     - 597.1, 0.914
     - 580.7, 0.872
     - 636.6, 0.854
   * - short 2
     - +1, -6, 60, +7, -10
     - +0.1375
     - 1.521
     - 547.5, 0.946
     - 566.4, 0.876
     - 611.7, 0.864

Long mode holds two presets and short mode three. Every other point of each sweep fell outside
the code ranges, lay within 0.05 UI of a preset or missed the eye limits. The thresholds are
62 mV (long) and 347 mV (short), and the failing counts 2692 (long) and 4096 (short, see above).

.. list-table:: Counts over the 4096-bit window (model, make counts)
   :header-rows: 1

   * - corner
     - long presets 0, 1
     - long pick
     - short presets 0, 1, 2
     - short pick
   * - tt
     - 94, 155
     - 0
     - 177, 1441, 3588
     - 0
   * - slow
     - 24, 30
     - 0
     - 313, 3445, 4081
     - 0
   * - fast
     - 1, 1
     - 0 (tie)
     - 1, 474, 2273
     - 0

Training picks preset 0 in both modes at every corner, so the trained lane at slow runs the same
long set as the binding lanes. Long preset 1 has the larger slow window eye (105.4 against 102.4
mVppd) and still the larger count (30 against 24), because the count weighs the whole lower tail
of the margins and not only the worst bit. At fast both long presets count one bit, and the tie
goes to preset 0.

``doc/plots/train_counts.png`` (``make counts_plot``, ``python3 -m model.plot_counts``) draws these
counts from ``model/train_counts.json`` with the chosen preset of each corner marked and the
failing count of each mode.
