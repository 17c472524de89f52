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
on transistors. It runs the same slice as the lane, with the extracted tap_main, through the
short ladder (``channel_short``) with both aggressors switching, and it refuses a netlist
without the extracted block in the same way. The short-mode tap pins and the trim come from the
same tx_logic run at the corner that gives the lane its long-mode pins. One function writes the
deck of both benches, so the two decks differ only in the title line, the ladder and the length
of the run.

Each channel's own delay sets the run-in: the first bit's select edge, 0.8 ns to the pad,
the ladder's delay and 8 spare bits. This gives 31 bits on the short channel against 44 on the
long one. Both compare 128 bits, so the short lane simulates 167 bits and the long one 180. The
short lane prints errors, bits, eye height, eye width, energy and its CPU time. The comparison
with the model is made on the long lane alone.

Its rows are the project's own and apply at every corner: no errors, at least 127 bits compared,
an eye height of at least 250 mVppd and an eye width of at least 0.45 UI.

Each corner below is one run of ``signoff sim signoff/orcfirdriver.toml lane_short --corner C``
with the extracted tap_main, 128 bits compared of 167 simulated. Energy covers every supply of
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
     - 25, 24
     - 0
     - 678.8
     - 0.957
     - 5.80
     - 1320 (7.9)
   * - slow
     - 45, 44
     - 0
     - 691.3
     - 0.905
     - 5.10
     - 1218 (7.3)
   * - fast
     - 9, 12
     - 0
     - 771.4
     - 0.912
     - 6.55
     - 1548 (9.3)

The lane's eye is larger than the model's ``short_eye_mvppd`` (535, 515 and 556 mVppd at tt,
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
``long_eye_mvppd`` and the two stretch figures. The table below is from one run of ``signoff sim
signoff/orcfirdriver.toml model --corner C`` at each corner, with the stored sets (long +2, -12,
51, 0, -19 and short 0, 0, 73, -1, -10) and the trim tx_logic finds there. The tap edges are
transistor simulations of the schematic ``sst_driver`` with the extracted tap_main, and every
figure after them is from the model, by peak distortion.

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
     - 154.6, 147.0, 162.1
     - 40.9, 39.0, 42.8
     - 0.235, 0.246, 0.216
     - 0.270, 0.266, 0.274
     - 5.07, 5.45, 4.67
     - +2, -12, 51, 0, -19
   * - long, T-spaced
     - tt, slow, fast
     - 185.4, 183.7, 193.1
     - 71.8, 75.7, 73.8
     - 0.300, 0.269, 0.318
     - 0.303, 0.335, 0.314
     - 3.80, 4.02, 3.59
     - +2, -11, 53, -15, -3 (tt and slow); +2, -10, 54, -15, -3 (fast)
   * - short, T/2
     - tt, slow, fast
     - 677.2, 660.7, 704.1
     - 538.9, 529.2, 558.9
     - 0.062, 0.057, 0.062
     - 0.808, 0.810, 0.808
     - 1.50, 1.63, 1.40
     - 0, 0, 73, -1, -10
   * - short, T-spaced
     - tt, slow, fast
     - 739.9, 710.3, 783.9
     - 601.6, 578.9, 638.6
     - 0.067, 0.050, 0.059
     - 0.811, 0.814, 0.812
     - 1.20, 1.28, 1.14
     - 0, -1, 74, -6, -3 (tt); 0, -1, 73, -7, -3 (slow); 0, 0, 75, -6, -3 (fast)

At slow on the long channel the T/2 set buys 0.023 UI of edge spread (0.246 against 0.269 UI)
and pays for it with S. Its S of 5.45 against 4.02 leaves 37 mVppd less eye both without
crosstalk and with both aggressors (39.0 against 75.7 mVppd), and because the aggressors take
108 mVppd of either eye, the narrower T/2 eye gives 0.266 UI of timing margin against 0.335 UI.
The T-spaced set would meet the timing-margin stretch row at every corner and the T/2 set at
none, while neither set meets the edge-spread row. The T/2 set's gain in spread grows at tt
(0.065 UI) and fast (0.102 UI). On the short channel both sets leave eyes far above the
specification's 250 mVppd and spreads of 0.05 to 0.07 UI. Note that the T-spaced set takes
post1 at the end of its 15-unit range at every corner.

The T-spaced taps are the driver's own, placed T apart and simulated with the stored T/2 set
applied (see Tap solution). A driver built with T-spaced taps would load and time them
differently, which these figures do not include.

``make compare`` (``python3 -m model.plot_compare RUN --corner slow``) draws
``doc/plots/t2_against_t_slow.png`` from the tap edges of one model run, read back from the
run folder's ``pad.txt`` files (``compare.run_far_edges``, which refuses edges simulated with
another code set). It shows the worst-case eye height of both sets on both channels against the
sampling instant, without crosstalk and with both aggressors at their worst phase, and the
error rate estimated from the latter with the same random jitter. The plot in the folder is
from the slow run of the table (``--out build/runs/model_slow``), and its figures are the
table's.

Register values
---------------

``make codes`` (``benches/make_codes.py``) solves both modes at tt. Each round simulates the
tap edges with the stored code set of each mode applied, runs the tau2 sweep on the pulses of
the far-end edges, and stores the new sets. A new round starts from the sets just stored, until
a round gives back the sets it was simulated with, for three rounds at most. ``model/codes.json``
records the number of rounds and whether the sets repeated.

One run of ``make codes`` on today's circuits (with the tt hand trim, zpu 26 and zpd 24) took
all three rounds and did not repeat. Its sets were not stored, because the codes are to be
solved again after the driver repairs.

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
clean-clone run of ``.ci/run``) at each corner, with the codes tx_regs loads (long +2, -12, 51,
0, -19 and short 0, 0, 73, -1, -10, solved by ``make codes`` after the tap-timing repairs) and
the trim tx_logic finds at the corner. The tap edges are transistor simulations of the schematic
``sst_driver`` with its final muxes and predrivers. Every figure after the pad edges is from the
model. The stretch figures are estimates that assume 1 ps rms TX and 1 ps rms clock random
jitter and no other noise.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - ``long_cursor_less_isi_mvppd`` (mVppd)
     - 163.0
     - 157.3
     - 169.4
   * - ``long_fext1_bench_mvppd``, ``long_fext2_bench_mvppd`` (mVppd)
     - 63.1 each
     - 23.1 each
     - 33.6 each
   * - ``long_fext1_worst_mvppd``, ``long_fext2_worst_mvppd`` (mVppd)
     - 63.1 each
     - 59.9 each
     - 66.2 each
   * - ``long_eye_mvppd``, both aggressors at their worst phase (mVppd)
     - 36.9
     - 37.5
     - 37.0
   * - ``long_duty_ps``, ``long_tap_timing_ps`` (ps)
     - 7.2, 4.3
     - 7.3, 4.2
     - 4.6, 5.6
   * - ``short_eye_mvppd``, both aggressors (mVppd, row short_eye_model)
     - 535.4
     - 514.5
     - 555.8
   * - ``short_duty_ps``, ``short_tap_timing_ps`` (ps)
     - 7.3, 5.6
     - 14.4, 6.6
     - 7.9, 5.9
   * - ``timing_margin_ui`` (estimate, stretch row, at least 0.3)
     - 0.271
     - 0.268
     - 0.271
   * - ``edge_jitter_ui`` (stretch row, at most 0.15)
     - 0.201
     - 0.206
     - 0.213

The repairs and the codes solved after them recovered cursor: at slow, cursor less residual ISI
is 157 mVppd against 138 before the repairs and the 200 mVppd of the plan, and the worst-phase
eye is 37 mVppd against 18. Crosstalk at its worst phase still takes 120 mVppd, so both stretch
rows are missed (printed, gating nothing). Duty and tap timing of the pad edges, as the model
reads them, are 7 ps and 4 ps in long mode at slow.

``doc/plots/bathtub_long_slow.png`` is from one run of ``make bathtub`` (``python3 -m
model.plot_bathtub --corner slow``) with the same codes. It gave the same cursor less ISI
(157.3 mVppd), eye (37.5 mVppd) and timing margin (0.268 UI) as the model bench at slow.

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
     - 4.51
     - 3.59
     - -0.050
     - +2, -12, 51, -1, -18
     - 164.8
     - 39.7
   * - short
     - 1.28
     - 1.23
     - -0.100
     - 0, 0, 73, -1, -10
     - 693.8
     - 562.3

The long solve gives the other set of the cycle that ``make codes`` met (post1 -1, post2 -18),
since the plot solves once on the stored set. The half-baud set needs a larger S than the
T-spaced set on both channels because its target also holds the edge samples. This plot and
its table were made while the T-spaced set still took main's pulse at all five places, before
each driver tap stood in for the T-spaced tap of its place.
