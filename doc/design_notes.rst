Design notes
============

Each design failure met on the way is kept here as a short note: the symptom, its cause, and
the fix or the reason there is none. The design of each part is described in its own document
in this folder.

Lane
----

Operating point of the lane at the fast corner
   Symptom: the whole lane at fast stopped before its first time step, with gmin and source
   stepping failing and the last trouble at a pad ESD diode. Cause: at -20 C the diodes and the
   dynamic latch nodes, which have no DC path while their clocked devices are off, leave the
   operating point ill-conditioned. Fix: every simulation carries ``rshunt=1e10`` (10 GOhm from
   each node to ground, 0.1 nA at 1 V), set once in the sign-off configuration and in the
   benches' own header.

Tap pulses through bench buffers
   Symptom: in the first driver pulses the main tap crossed 50 % 72 ps later on its rising edge and
   97 ps later on its falling edge than the 15-unit taps. Cause: the bench drove the driver inputs
   from kit buffers, which carry 84 units of main inputs much more slowly than 15. Fix: the pulse
   bench drives every tap through its own final mux and predriver and times the pulse with the
   select clock, as the lane does. Main is still 33 ps later on its rise and 65 ps on its fall,
   which the codes see, because the model takes the pulses as simulated.

CPU time of the lane
   The transistor lane costs about 10 to 11 CPU seconds a simulated bit. In the clean-clone run
   after the tap-timing repairs and with the calibration blocks in tx_slice it took 1874, 2021
   and 2021 CPU seconds for 180 bits at tt, slow and fast (10.4, 11.2 and 11.2 a bit), against
   the 4 a bit that the design review set (finding L4). What follows records where that time
   goes and the attempts to cut it. The lane stays over the figure.

Where the lane's time goes
   We split the lane deck at tt over its first 20 ns (50 bits), each part run alone with ngspice's
   ``rusage``. The whole deck took 510 CPU-s, the slice into a plain 100 Ohm load 301 CPU-s and the
   330-section ladder alone, driven by ideal 50 ps edges of the same PRBS behind 50 Ohm with both
   aggressors, 27 to 33 CPU-s. The slice has 8875 unknowns and spends 84 % of its time loading its
   devices (1738 MOSFETs and 271 rppd, all OSDI models), about 23 ms an iteration, with 3.6
   iterations a time point and no rejected step. The ladder costs far more inside the lane than
   alone, because its section resonances add time points and rejected steps to the slice's own
   (3719 points and 442 rejected in the lane against 2845 and none for the slice alone) and the
   joined matrix factors three times slower than the slice's.

Source breakpoints set most of the slice's steps
   The clock, data and aggressor sources put 279 breakpoints in the 20 ns window. After each one
   ngspice cuts the step to a tenth of the smaller of the last step and the gap to the next
   breakpoint. 1532 of the slice's 1929 steps (20 ps largest step) fall within 60 ps after a
   breakpoint. In a small test deck a behavioural source with the same corners took 170 time
   points against 180. No setting was found that changes this. The slice alone took 301 CPU-s for
   the window (213 with a 20 ps largest step), which scales to roughly 1000 (730) CPU-s for the
   180 bits at tt, above the 720 that the lane may cost with the ladder.

Fewer ladder sections
   Symptom: the ladder's time steps follow its section count, not its losses (a lossless
   330-section ladder took as many time points as the lossy one). Tried: 250 sections of 29 ps,
   losses still lumped every tenth section (12557 elements against 16525), with the zero
   couplings left out. In a 20 ns window at tt the lane took 422 CPU-s against 539 for the old
   ladder, run side by side (11566 iterations against 12919, 220 rejected steps against 442), and
   the ladder alone 18 CPU-s against 27. The whole lane at tt then took 1489.7 CPU-s (8.28 a bit,
   load average 5 to 6) with 0 errors in 128 bits and 6.72 pJ/bit, but the eye moved: height
   144.3 mVppd against 140.4, width 0.824 UI against 0.844, and agreement with the model 7.3 %
   against 4.9 %. Fix: none. The ladder keeps 330 sections, because the lane's figures must not
   get worse, and slow and fast were not run with 250.

   ======================  ============  =============  ===========  ===============
   ladder                  long loss dB  long FEXT dB   pulse error  against old
   ======================  ============  =============  ===========  ===============
   330, every 10th         14.01         -30.12         2.29 %       reference
   250, every 10th         14.11         -30.16         2.22 %       2.6 %
   220, every 10th         14.20         -30.10         4.0 %        4.3 %
   220, every 5th          14.09         -30.16         4.1 %        4.2 %
   165, every 10th         14.37         -30.50         6.8 %        7.2 %
   165, every 15th         14.94         -30.82         8.3 %        8.6 %
   250, every 25th         14.76         -30.63         2.2 %        2.8 %
   250, every 50th         16.17         -32.32         4.9 %        5.0 %
   ======================  ============  =============  ===========  ===============

   The pulse error of 250 sections is the model bench's figure (without the zero couplings), the
   rest are our own runs of the same comparison, and the last column compares each ladder's pulse
   with that of the 330-section ladder. Lumping losses every 25th section misses the 14.5 dB loss
   limit.

Operating point at slow with zero couplings left out
   Symptom: with the K couplings that are exactly zero left out of the 250-section ladder (ngspice
   takes missing ones as zero and notes an incomplete set for each section), the lane at slow
   failed its operating point after about 10 minutes: dynamic gmin stepping, true gmin stepping
   and source stepping failed in turn, then "Transient op failed, timestep too small". Cause: not
   found. The circuit is the same, so the solver's pivot order is the likely difference. As a
   plain .op at slow, the 250-section ladder with the zero couplings converged directly in
   64 CPU-s, while the old 330-section ladder went into gmin stepping too (stopped after two
   minutes), so the slice's operating point at slow stays fragile. Fix: the zero couplings are
   written again. Leaving them out had cut the ladder alone by about 10 % (12.9 against 14.4 CPU-s
   for a 220-section ladder).

Simulator settings that did not help
   - A largest step of 20 ps or 40 ps cut the slice alone from 301 to 213 and 206 CPU-s, but with
     the ladder it raised the rejected steps from 220 to 508 for the same iterations, so the lane
     keeps ngspice's default of the 10 ps output step.
   - Gear integration gave the slice alone 2852 points and 10365 iterations, no gain.
   - KLU cut the 20 ns window to 347 CPU-s at tt and 364 at fast, but at slow the operating point
     hit singular matrices (a PSP noise node in the retimer, an rppd inner node in the driver),
     true gmin stepping failed and source stepping was still running after 10 minutes, so the
     lane keeps the default solver.
   - Without rshunt the operating point of the slice failed at tt, so rshunt stays.
   - The lane deck now saves only the three vectors that it reads. Its effect on CPU time was not
     measured alone.

Lane cost still over the limit
   Symptom: with the 330-section ladder and only the three read vectors saved, the lane took
   1701.2, 1845.1 and 1817.2 CPU-s at tt, slow and fast (9.45, 10.25 and 10.10 a bit), run side
   by side with one-minute load averages of 2.0 to 9.3, against at most 720. Every lane figure was as
   before: 0 errors in 128 bits, eye height 140.4, 169.0 and 186.8 mVppd, eye width 0.844, 0.678
   and 0.736 UI, 6.72, 5.83 and 7.63 pJ/bit, and agreement 4.9, 2.2 and 1.2 %. Cause: the slice's
   own device load at the time steps that the source breakpoints set, see above. Attempts: 250
   ladder sections (1489.7 CPU-s at tt, eye moved), a 20 ps and a 40 ps largest step (no fewer
   iterations with the ladder), KLU (operating point failed at slow) and Gear integration (no
   gain). Not fixed. In the clean-clone run with the extracted tap_main the lane took 1788, 1667
   and 1860 CPU-s at tt, slow and fast.

Driver bench past its time-out
   Symptom: in a clean-clone run every corner of the driver bench printed nothing and the four
   driver rows had no value, with the bench stopped after 20 minutes. Cause: the bench now runs
   the calibration (about 65 CPU seconds) and simulates every tap's four edges for both modes' code
   sets and main alone at 8 and 84 units, two ngspice runs at a time, and under the sign-off's
   load it needs about 19 minutes. Fix: the bench's time-out is 60 minutes, the zcal bench's 45
   (a mismatch sample took up to 21 minutes) and the lane's 90. A clean-clone run of the driver
   bench alone then finished all three corners in 19 minutes.

KLU in the lane
   Symptom: with ``.option klu`` the lane at tt took 1179 CPU seconds against 1982, but at slow it
   ran past 40 minutes, and a short window of the slow deck reported a singular matrix at the gate
   node of an enable switch and ran slower than the default solver. Cause: not found. Fix: the lane
   keeps ngspice's default sparse solver.

Ringing of the long ladder
   Symptom: over the first 50 bits at tt the undamped 330-section ladder took the lane from 2845
   time points (the slice into a plain 100 Ohm load) to 3749, with 469 rejected steps, and from
   10300 to 13040 iterations, at ngspice's default trtol. Cause: the LC sections ring at the
   ladder's cutoff, 14.1 GHz, after every edge. Fix: a 100 Ohm and 113 fF damper across every
   section inductance (see the channel document), with the skin term and the coupling between
   neighbouring pairs set again for the same loss and FEXT.

   The tables in this note and the next give ngspice's own statistics (``rusage all``) for our
   copy of the lane deck (``lane_deck`` with ``lane_plan``), stopped after 50 bits (20 ns), with
   the extracted tap_main (``signoff extract``) and the schematic leaves. "op its" are the
   iterations of the operating point and "tran s" the transient's analysis time, which leaves the
   operating point out. The machine was shared with other simulations (load average 4 to 7 on 8
   cores), so the same deck's time scattered by about 20 % between runs, and the iterations are
   the firmer figure.

   ======================================  ======  ======  ========  ==========  =======  ======  =======
   setting                                 corner  points  rejected  iterations  op its   tran s  far end
   ======================================  ======  ======  ========  ==========  =======  ======  =======
   slice into plain 100 Ohm, trtol=14      tt      2845    0         10300       385      204
   undamped ladder, default trtol          tt      3749    469       13040       389      382
   damped ladder, default trtol            tt      2970    65        10643       389      351
   undamped ladder, trtol=14               tt      3020    94        10791       389      264
   damped ladder, trtol=14                 tt      2868    12        10349       389      264
   damped ladder as committed, trtol=14    tt      2865    12        10336       389      314
   ======================================  ======  ======  ========  ==========  =======  ======  =======

   The two trtol=14 runs of the ladders ran side by side. The first damped ladder had the
   undamped skin term and coupling (74.8 Ohm/m, 12.72 nH/m). At the lane's settings the ladder
   now adds 20 points and 36 iterations to the slice's own, but the time per iteration did not
   fall, because the dampers add 1980 nodes (19037 equations against 17057) and the factored
   matrix grows from 51381 to 60841 fill-ins. What the damping buys is a longer step (next note).
   Against the undamped ladder the far end moved by up to 24.6 mV, because the dampers change the
   channel above 2 GHz.

Lane settings on the damped ladder
   Each setting was tried alone on the same 50-bit window against the damped ladder at the deck's
   settings (trtol=14, 10 ps largest step, sparse solver), at tt first and then at slow and fast.
   The far-end column is the largest difference from the reference of the same corner (and
   ladder) over the whole window, point by point on a 1 ps grid. The rows down to the second
   reference used the first damped ladder.

   ======================================  ======  ======  ========  ==========  =======  ======  =======
   setting                                 corner  points  rejected  iterations  op its   tran s  far end
   ======================================  ======  ======  ========  ==========  =======  ======  =======
   reference, first damped ladder          tt      2868    12        10349       389      264
   20 ps largest step                      tt      2034    80        7593        389      161     6.7 mV
   40 ps largest step                      tt      1961    163       7433        389      161     13 mV
   15 ps largest step                      tt      2279    45        8372        389      253     3.4 mV
   20 ps, default trtol                    tt      2437    207       8838        389      274     5.0 mV
   damper corner 1.5 fc                    tt      2872    15        10365       389      299
   damper corner 1.5 fc, 20 ps             tt      2140    117       7924        389      239     6.4 mV
   trtol=25                                tt      2845    0         10293       389      332     0.04 mV
   KLU                                     tt      2868    12        10349       381      247     0
   zero couplings left out                 tt      2868    12        10349       390      888     0
   reference                               tt      2865    12        10336       389      314
   reference                               slow    2860    19        9752        5420     268
   reference                               fast    2867    14        10548       541      341
   KLU                                     tt      2865    12        10336       381      240     0
   KLU                                     slow    2860    19        9751        5289     235     1.9 mV
   KLU                                     fast    2867    14        10548       1505     245     0
   KLU, zero couplings left out            tt      2865    12        10336       381      235     0
   KLU, 250 sections                       tt      2856    6         10329       380      273     23 mV
   KLU, 12 ps                              tt      2518    28        9192        381      253     1.4 mV
   KLU, 12 ps                              slow    2507    29        8821        5289     225     1.9 mV
   KLU, 12 ps                              fast    2523    26        9371        1505     239     1.3 mV
   KLU, no gmin stepping, 12 ps            tt      2518    28        9192        647      214     1.4 mV
   KLU, no gmin stepping, 12 ps            slow    2507    29        8821        2906     192     1.9 mV
   KLU, no gmin stepping, 12 ps            fast    2523    26        9371        590      218     1.3 mV
   KLU, no source stepping, 12 ps          slow    failed
   KLU, transient operating point only     tt      failed
   KLU, transient operating point only     slow    failed
   KLU, transient operating point only     fast    failed
   ======================================  ======  ======  ========  ==========  =======  ======  =======

   - A longer step cuts the iterations by a quarter, but the far end moves, and more than the pad
     does. The far-end crossings came up to 3, 7 and 11 ps late at 15, 20 and 40 ps, while the
     pad crossings of the slice into a plain load moved by 1 to 2 ps at 20 ps. The trapezoidal
     rule slows the ladder's waves by about (2 pi f h)^2 / 12 of the delay, some 10 ps of the
     7.4 ns at 1 GHz and a 20 ps step. A 12 ps step keeps the far end within 1.4 mV at tt.
     Without the dampers a 20 ps step saved nothing (2782 points, 326 rejected).
   - A damper corner at 1.5 times the cutoff damps less: 117 rejected steps at 20 ps against 80.
   - trtol=25 removes the last rejected steps for 0.5 % fewer iterations. Not taken.
   - KLU takes the same steps and halves the factor time (21 against 44 s). With the damped ladder
     the long lane's operating point converged at slow with KLU. With either solver at slow,
     dynamic gmin, true gmin and source stepping fail in turn and ngspice's transient operating
     point then succeeds, so both land on the same state (1.9 mV at the start of the window,
     under 0.05 mV after 8 ns). The earlier failure of KLU at slow (note above) came from the
     whole lane with the undamped ladder.
   - Without gmin stepping the operating point goes straight to source stepping, which succeeds at
     tt and fast and fails at slow before the transient operating point. It takes 2906 iterations
     at slow against 5289, 590 at fast against 1505 and 647 at tt against 381, and lands on the
     same state at every corner (0.002 mV at most against KLU at 12 ps). Without source stepping,
     or with the transient operating point alone, it failed (time step too small at a pad ESD
     diode).
   - With the zero K couplings left out the sparse solver's fill-in grew from 60841 to 222955 and
     its factor time from 44 to 387 s, which may also explain the failed operating point at slow
     recorded above. Under KLU it saved 2 %, no more than the scatter, so the zero couplings stay.
   - 250 sections saved nothing in iterations and moved the far end by 23 mV. The dampers' cost in
     band grows as the cube of the section length (about 0.43 dB at 1.25 GHz against 0.19 dB), so
     the skin term had to drop to 70.3 Ohm/m for the same loss, and the ladder's pulse differs from
     the 330-section ladder's by 6.6 % of the peak (its own pulse error is 1.8 %, loss 14.06 dB).
     The ladder keeps 330 sections.

   The long lane now runs with KLU, no gmin stepping and a 12 ps largest step. Run side by side at
   tt, the undamped ladder at the old settings took 292 s for the whole window and the damped
   ladder with KLU and 12 ps 229 s. A second pair, the damped ladder at the old settings and with
   KLU and 12 ps, took 409 and 273 s under more load.

   The short lane keeps trtol=14, 10 ps and the sparse solver. Its far end is steeper, so a 12 ps
   step moved it by 5.8 mV at tt and 7.1 mV at fast. KLU alone gave the same waveform at tt and
   fast, but at slow it found another operating point, with latches in the retimer, the
   comparator and a post2 segment in the other state. The far end then starts 118 mV away, and
   the channel's slow tail still leaves 2 mV after 20 ns. The sparse solver finds this lane's
   operating point at slow by dynamic gmin stepping. Short-lane windows, damped short ladder:

   ======================================  ======  ======  ========  ==========  =======  ======  =======
   setting                                 corner  points  rejected  iterations  op its   tran s  far end
   ======================================  ======  ======  ========  ==========  =======  ======  =======
   reference                               tt      2845    0         10265       379      294
   reference                               slow    2845    0         9676        1442     264
   reference                               fast    2855    3         10501       582      246
   KLU, 12 ps                              tt      2471    5         9039        1493     184     5.8 mV
   KLU, 12 ps                              slow    2471    6         8703        4849     150     118 mV
   KLU, 12 ps                              fast    2473    5         9226        1874     171     7.1 mV
   KLU                                     tt      2845    0         10265       1493     204     0
   KLU                                     slow    2845    1         9689        4849     206     118 mV
   KLU                                     fast    2855    3         10501       1874     234     0
   KLU, no gmin stepping                   tt      2845    0         10265       622      186     0.023 mV
   KLU, no gmin stepping                   slow    2845    1         9689        2344     178     118 mV
   KLU, no gmin stepping                   fast    2855    3         10501       1074     205     0
   ======================================  ======  ======  ========  ==========  =======  ======  =======

Long lane with the damped ladder
   With the damped ladder and the settings above, ``signoff sim signoff/orcfirdriver.toml lane``
   took 705.2 CPU-s at tt and 688.6 at slow for 180 bits (3.92 and 3.83 a bit), one run at a
   time with other members' simulations on the machine (load average 3 to 5). Both corners
   compared 128 bits with 0 errors. The eye and the model's agreement against the datasheet's
   clean-clone run with the undamped ladder:

   ==================  ============  ============  ============  ============
   figure              tt, before    tt, damped    slow, before  slow, damped
   ==================  ============  ============  ============  ============
   CPU-s               1690          705.2         1655          688.6
   eye height mVppd    141.0         142.0         158.7         147.4
   eye width UI        0.811         0.745         0.642         0.655
   energy pJ/bit       6.69          6.69          5.81          5.81
   model agreement     8.4 %         4.1 %         5.9 %         3.4 %
   ==================  ============  ============  ============  ============

   These are the schematic leaves with the extracted tap_main, and the model's figures use the
   same damped channel. The dampers' cost above 2 GHz takes 0.066 UI of width at tt and 11 mVppd
   of height at slow, with the stored codes, which were solved on the undamped channel. The fast
   corner was not run as a whole lane. Its window took 9371 iterations against 9192 at tt. The
   margin to 720 CPU-s is 2 % at tt, less than the scatter of a shared machine, so a run on a
   busier machine, as in CI with seven lanes at once, may still go over it.

Operating point of the long lane at slow and fast
   Symptom: with the new clk_buf and the comparator's preamplifiers the long lane took 731 CPU-s at
   slow and 771 at fast for 169 bits (``signoff sim signoff/orcfirdriver.toml lane --corner C``,
   other simulations on the machine), over the 720 it may cost. In our copy of the slow deck, cut
   to 20 ns and run with ``rusage all``, the whole run took 461 s of analysis, the transient only
   146 s. Cause: source stepping failed after about 2100 iterations, and under KLU each of them
   refactored the matrix (274 s of factor time against 11 s for the 9866 transient iterations).
   ngspice's own transient operating point, a 10 us ramp in 100 ns steps, then succeeded. The fast
   deck did the same (297 s to its first time point). Fix: the lane deck goes straight to a 100 ns
   ramp in 1 ns steps (``optran 0 0 0 1n 100n 0``). Its operating point took 61 s at slow, 75 s at
   fast and 75 s at tt on the long lane and 21 to 28 s on the short lane, against 326, 297 and, for
   the short lane at slow, 30 s. The default ramp alone (100 ns steps) failed with a time step too
   small, and so did the default path with trtol at its default of 7, in the transient operating
   point.

   The two operating points hold different states in the serializer, retimer and comparator
   latches and in floating nodes of idle stacks, which the data replace within the run-in. Run side
   by side over 40 ns at slow, the far ends then differ by a slowly falling offset, 9.3 mV at 16 ns
   and 4.6 mV at 36 ns, and a 1 us ramp gave the same offset within 0.5 mV. A whole slow lane with
   the ramp gave 717 CPU-s under heavier load (load average near 8, where a lane iteration costs
   17 to 19 ms against 12.5), 0 errors, eye 148.0 mVppd and 0.675 UI (166.5 mVppd and 0.690 UI
   without it) and a model agreement of 1.8 % (9.6 %). The same deck with a different stop time
   moved the far end by up to 30 mV after 8 ns, so the eye height of this lane is good to about
   that much at trtol=14, whatever the operating point.

Short-channel lane
   No design failure was met. The short lane met its four rows at tt, slow and fast, with
   the short-mode codes and trim that tx_logic sets at the corner and the extracted tap_main. Its
   cost was 1218 to 1548 CPU seconds for 167 bits (7.3 to 9.3 a bit) with other simulations
   sharing the machine, still over the 4 a bit that the design review set for the lane.

Short lane on the long lane's settings
   Symptom: with trtol=14, the sparse solver and a 10 ps step the short lane's 50-bit window took
   246 to 294 CPU-s, which scales to about 900 CPU-s for the whole run against 720. Cause: the
   step, as on the long lane. Fix: the short lane runs with the long lane's KLU, no gmin stepping
   and 12 ps. Its far end moved by 5.8 mV at tt and 7.1 mV at fast in the window, about 1 % of its
   680 mVppd eye, where the long lane's 1.9 mV is 1.3 % of its eye. At slow KLU starts it from
   another state of the latches in the retimer, the comparator and one post2 segment, which the
   run-in flushes. The whole short lane at slow (``signoff sim signoff/orcfirdriver.toml
   lane_short --corner slow``, 156 bits simulated with the shorter run-in, code_bus in the
   driver) then took 497.7 CPU-s (3.19 a bit) and compared 128 bits with 0 errors, eye height
   679.5 mVppd and width 0.905 UI against 691.4 mVppd and 0.905 UI in the last clean-clone run.
   The whole long lane at fast on the same commit took 608.4 CPU-s for 169 bits (3.60 a bit),
   0 errors in 128 bits, 170.1 mVppd, 0.712 UI, 7.59 pJ/bit and 3.1 % against the model.

Data path
---------

Data-dependent final mux delay
   Symptom: pad edges after an I rise came 20 ps later than after an I fall, and rising and
   falling differential edges 40 ps apart. Cause: outb of clk_buf crossed 15 to 18 ps away from
   out, and a final mux pulls y up on ckb and down on ck. Fix: pass gate of clk_buf sized to
   0.7 um n and 1.5 um p (skew under 6 ps at every corner), and the final mux stack widened to
   1.6 um n and 3.2 um p so y rises as fast as it falls.

Slow qb through a pass gate
   Symptom: qb of the final mux had a 137 ps edge at tt. Cause: qb was taken from the clocked
   inverter output through an open pass gate, which the stacked devices drive weakly. Fix: qb from
   an inverter on q.

Sign set slowed a tap at slow
   Symptom: at slow, pre2 with its sign set came 19 ps later than without, a 29 ps tap spread.
   Cause: the qb inverter of rt_latch (0.4 um n) and the narrow pmos of sign_swap charged the mux
   input with a tail that had not settled when the mux selected it. Fix: qb inverter equal to the
   q inverter and the sign_swap pmos at 1.2 um. The sign now moves a tap by 4 ps or less.

I-Q error from clock loads
   Symptom: I-Q error of -6 to -8 ps at tt. Cause: ci carried three latches and three final muxes
   against two and two on cq. Fix: the latches that close on the fall of I moved to cib_n.

rt_latch clock-to-q over budget
   The C2MOS latch and its q inverter take 155 to 160 ps at slow with a settled input, against
   80 ps in the block budget. Each latch drives the next latch, its qb inverter and, through a sign_swap,
   a final mux input, and two stages into that load cannot reach 80 ps at slow in this process.
   Every latch output still has about 200 ps or more to settle before its mux selects it, and no bit
   is wrong at any corner. Meeting the figure would need the mux inputs buffered apart from the
   latch chain, which adds a stage and devices to every tap.

Main tap delay depends on the tap code
   Symptom: with every magnitude bit set, main reached its predriver output 14 to 28 ps before
   the other taps, against 5 ps with the 126 fF estimate. Cause: p2 and n2 load the main input of
   a segment only while that segment carries main, so main drives 8 units with every bit set and
   84 with none (about 31 to 95 fF of driver input besides the 40 fF of wire). Fix: tap_main
   sized for the middle of that range (first predriver stage 2.8 um n, split inverters 1.5 um n),
   which puts main within 7 ps of the other taps at tt for 71 and 135 fF of capacitive load, the
   two ends. With the driver at the bench code main runs 4 to 9 ps late. A segment that loads its
   main and tap inputs alike whatever its select would remove the dependence.

Bench step
   The first tap_retimer run with a 2 ps step took 277 CPU s. The benches now leave the step to
   ngspice with a 20 ps ceiling, which moves tap delays by under 2 ps.

SST driver
----------

Switch trim behind one rppd
   Symptom: a leg whose switch alone was trimmed behind a shared rppd (60 %) gave a first step of
   about 3.4 % at the slow corner. Cause: the switch resistance moves 1.7 times (NMOS) to 1.9 times
   (PMOS) from fast to slow, so the switch alone must cover a range of more than 4, and binary
   conductance steps are largest at code 0. Fix: each trim step adds a whole branch with its own
   rppd, so the range needed is that of the unit (about 1.8) and every step is near a.

Narrow and long fingers
   Symptom: the first sweep was not monotonic (31 to 32 raised the pull-up by 0.75 %) and odd codes
   stepped 1.5 times more than the carries. Cause: switches at 0.15 um width conduct 1.5 to 1.7
   times more per width than at 1 um, and long-L NMOS twice as much per square as at 0.13 um.
   Fix: fingers stay at 0.5 to 1 um (PMOS) and 0.3 to 0.6 um (NMOS), and long switches are sized
   from rho (L + dL) / W fitted at 0.1 V.

Drop across the switching units
   A tap of 15 units steps by 13.5 mV a unit against 14.3 mV for main (84 units, within 0.3 % of
   the divider). The switching units of a small tap carry most of vdd, so their switches leave the
   linear region. De-emphasis reads about 5 % of its dB value low for the same reason. The pulse
   responses carry this, since the model takes them as simulated.

Slow tail of the small branches
   The node between a trim switch and its data switches loses charge at each edge and recovers
   through the trim switch, so a unit reaches 98 % of its step 70 ps after the gate edge and the
   rest within about 200 ps.

Operating points per code
   One op per code needed gmin stepping and took 8 s. Sweeping one source that is split into code
   bits lets each point start from its neighbour, and 128 points take about 70 s.

Planted fault on the short-channel model eye
   The planted circuit fault ``tests/faults/seg_select_port_order.patch`` lists the ports of
   seg_select as main, tap, mainn, tapn instead of tap, main, tapn, mainn. The driver level
   connects every segment by position, side tap first, so each segment now carries its side tap
   while its magnitude bit is clear and main while it is set. The main segment has main on both
   inputs and does not change. The slip is easy to make, because a designer who thinks of a segment
   as main until its tap takes it over writes main first, and every deck still runs without an
   error.

   With the short-mode codes (pre2 0, pre1 0, main 73, post1 -1, post2 -10) main drives its own 8
   units and the 13 units of the set bits, 21 units where the tap-response bench divides by the 71
   it applies. Post1 drives 14 units for its code of 1, post2 21 units for its code of 10, and pre2
   and pre1 14 units each, which the model weights by their codes of 0. In the model bench's tap
   responses at slow the pad steps were 22.5 units for main, 15.1 for pre2 and pre1, 14.6 for post1
   and 21.5 for post2 (units of vdd/84, 13.57 mV at slow). Main's cursor falls to about a third of
   its value and the post taps take away more than it keeps, so the short-channel eye closes at
   every corner.

   .. list-table::
      :header-rows: 1

      * - figure (mVppd)
        - tt
        - slow
        - fast
      * - ``short_eye_mvppd``, with the fault
        - -347.0
        - -331.6
        - -365.7
      * - ``short_cursor_less_isi_mvppd``, with the fault
        - -181.0
        - -173.9
        - -191.4
      * - ``long_eye_mvppd``, with the fault
        - -154.1
        - -152.0
        - -157.3
      * - ``short_eye_mvppd``, without the fault
        - 537
        - 516
        - 557

   The faulted figures are from ``signoff sim signoff/orcfirdriver.toml model --corner C`` in a
   copy of the project with the patch applied, one corner at a time. The bench ran to its end and
   printed its figures at each corner, and the row short_eye_model was missed by 582 to 616 mVppd.
   The figures without the fault are those of the clean-clone sign-off run and were not run again.
   The faulted bench took 13.6, 8.4 and 9.4 minutes of wall time (17.0, 12.0 and 12.9 CPU-minutes)
   at tt, slow and fast on a shared machine.

   Symptom, once the sets were solved again on the extracted tap_main: the fault check of the
   clean-clone run failed. The faulted model bench stopped at every corner on "rise of tap 3
   does not settle above its start", so short_eye_model gave no value instead of a miss. Cause:
   the new long set stores post1 at -15, every magnitude bit set, so under the fault all 15 of
   post1's units carry main and post1 has no response at all, which the model refuses. Fix: the
   model bench leaves out a mode whose tap edges the model refuses, prints the reason, and still
   prints the other mode's figures. The rows of the mode left out get no figure and fail. With
   the new short set (pre2 -1, pre1 0, main 72, post1 -6, post2 -5) main drives 20 units under
   the fault, and a copy of the project with the patch applied gave short_eye_mvppd -563.2 mVppd
   at tt (``signoff sim signoff/orcfirdriver.toml model --corner tt``, 812 CPU-s), the row missed
   by 813 mVppd. The long rows of that run were not measured, as they must not be.

   The lane rows were not the target. The lane was not run with the fault. It would most likely
   fail too, since the model's long-channel eye with it is -152 to -157 mVppd, but it runs only the
   long channel with the long-mode codes and takes about half an hour of CPU time a corner, and a
   fault reruns its row at every corner. short_eye_model is the one row on the short channel, and
   its bench is the model bench alone. The slip leaves every static state with all data inputs at
   one level unchanged, so the calibration bench (every magnitude bit clear, every tap at the same
   level) and the return loss at idle should not see it. The de-emphasis sweep of the driver bench
   holds post2 against main and should see it. Neither bench was run with the fault.

   Since the select complements come from code_bus, the patch swaps the same four ports in the new
   port list of seg_select. It was checked to apply with ``patch -p1 --dry-run``, and the faulted
   model bench was not run again.

Static inversions in every segment
   Symptom: seg_select made selb, oeb and cpu0..cpu5 from sel, oe and zpu0..zpu5 with eight
   minimum inverters in each of the 18 segments, 288 of the driver's 1404 MOSFETs. All of them are
   static, and the lane evaluated every one at every time point. Fix: code_bus makes each
   inversion once for the driver (48 MOSFETs), and the main segment's select is tied to the
   rails. The trim and enable switches, the tristate selects and main's idle tristate stay in each
   segment (SST driver document, static gates).

   MOSFETs as ``benches.devices`` counts them in the decks that the benches write, through the
   subcircuit hierarchy, with tap_main as extracted:

   ======================  ======  =====
   cell                    before  after
   ======================  ======  =====
   sst_driver              1404    1164
   zq_replica              58      142
   tx_slice (lane deck)    2060    1904
   ======================  ======  =====

   CPU seconds (user and system), tt unless stated:

   =============================================================  ==========  ===========
   run                                                            before      after
   =============================================================  ==========  ===========
   one tap-edge run (main, long mode, full schedule), alone       53.0
   the same, before and after side by side (load average 7)       75.0        64.2
   driver bench, ``signoff sim ... driver``                       775         764
   zcal bench at slow, before and after side by side              78.8        102.0
   zcal, driver impedance sweep at slow, side by side             32.1        28.8
   zcal, replica sweep at slow, side by side                      2.0         4.2
   zcal, one comparator trial at slow, side by side               2.1         3.2
   zcal bench, tt, slow and fast, one run each                    67, 67, 65  75, 106, 99
   =============================================================  ==========  ===========

   The driver's own decks got 10 to 14 % faster. The zcal bench got slower, because the replica
   now holds three unit cells (see below) and every comparator trial simulates it. The tt, slow and
   fast zcal runs in the last row ran at different machine loads, so only the side-by-side rows
   compare like with like.

Select complements held by their wire
   Symptom: with code_bus in place the tap timing moved. At tt (driver bench) the worst pulse width
   error went from 6.73 to 9.10 ps and the tap skew from 6.42 to 7.08 ps, single edges moved by up to
   2.1 ps and pulse widths by up to 3.8 ps (post2, whose 16-unit segment is farthest from code_bus).
   At slow the rows read 20.58 and 12.85 ps against the 18.4 and 11.1 ps of the pending list
   (clean-clone run before the change). Cause: each segment's own minimum inverter held selb with
   no wire, so selb followed the tristate outputs. In pre1's 1-unit segment at slow it moved by
   -50 to +83 mV, and the half that switches first (xn, 30 to 45 ps ahead of xp at slow) biased the
   select of the other half. Now the select pair runs from code_bus to its segment (0.8 to 61 fF),
   and selb moves by -24 to +39 mV. Runs of single tap-edge decks sorted it out (post2 short mode
   at tt, pre1 short mode at slow):

   - old seg_select with its inverters and the new unit cells: every edge within 0.02 ps of before,
     so the drawn unit sizes move no edge;
   - code_bus at minimum size without wires: within 0.1 ps of before;
   - code_bus at minimum size with only the trim and enable wires: within 0.1 ps;
   - code_bus at minimum size with only the select wires: within 0.6 ps of after;
   - code_bus as drawn without the select complement wires at slow: as after, so a firm driver
     alone does it too;
   - the pre1 deck at a 2.5 ps largest step instead of 10 ps: the same 1.5 ps difference, so it is
     not the simulator's step.

   Fix: none yet. The wires are the layout's, and a weaker inverter would still be held by them.
   The timing had been set with a select complement that nothing held firmly. The gate drive of
   seg_select is to be set again together with the clk_buf repair, which moves the same edges.

Unit cells of fixed sizes
   The five segment weights are now cells of fixed drawn sizes (sst_unit1 to sst_unit16), written
   from what the parameter arithmetic of the old sst_unit gave, every width and length on the 5 nm
   grid and every finger count kept. A first version held the five weights and the ten shared
   branch sizes as subcircuits of one file. signoff keeps of a cell's file only the subcircuits that
   the cell's own subcircuit reaches, so zcal stopped with "the schematic of zq_replica has no
   .subckt sst_unit16", and ngspice's .if in a subcircuit does not see the instance's parameters
   (a test deck took the .else branch for every weight), so one cell per weight was the way left.

   Against the old arithmetic (zcal, driver sweep, all 64 codes at each corner) the pull-up moved
   by -0.003 to +0.033 % and the pull-down by +0.04 to +0.15 %, which the base NMOS of weights 4, 8
   and 16 explains (three fingers of 0.545 um for 1.64 um, and so on). No trim step moved by more
   than 0.006 points, and code 0 at fast and code 63 at slow are within 0.15 Ohm of before.

Replica from the driver's own cells
   zq_replica was one unit of weight 21, whose trim branches (21 2^k a) are none of the driver's ten
   drawn sizes. It is now the driver's sst_unit16, sst_unit4 and sst_unit1 side by side, so every
   replica branch is drawn and gated exactly as a driver branch. The replica's resistance at the
   code nearest 200 Ohm against four times the driver leg at that code (zcal, schematic):

   ======  ================  ================
   corner  before pd / pu    after pd / pu
   ======  ================  ================
   tt      +0.33 / +0.53 %   +0.05 / +0.22 %
   slow    -0.03 / +0.44 %   -0.23 / +0.21 %
   fast    +0.55 / +0.40 %   +0.19 / +0.19 %
   ======  ================  ================

   The cost is 84 more MOSFETs in the slice, which are static while cal_en is low, and about 23
   CPU-s more for each zcal run. The replica's devices come ahead of the comparator's in every
   deck, so each mismatch sample now gives the comparator other random figures. With two samples
   at tt the offsets at vdd/4 and 3 vdd/4 were -0.38 and -2.85 mV (sample 1) and +7.75 and
   +3.33 mV (sample 2), against -0.49 and -3.84 mV and -0.80 and +1.11 mV before. Sample 2 then
   found zpd 21 (Z_pd 52.02 Ohm). Both mismatch impedance rows held in both samples.

Channels
--------

* Symptom: the short ladder (120 sections, 17 ps) differed by 8 % of the peak
  from the distributed line. Cause: the lumped sections lag above 3 GHz, where
  the short channel still passes the pulse's edges. Fix: the model evaluates
  the ladder's own sections, and the difference to the distributed line is
  stated above.
* Symptom: the first short ladder (120 sections, loss every second section)
  took 104 CPU seconds for 10 ns at 1 ps steps. Cause: 115 extra unknowns per
  loss group. Fix: loss lumped every tenth section and 100 sections. The pulse
  error rose from 0.9 % to 1.4 %.
* Symptom: 64 ns of the long ladder alone costs 1076 CPU seconds at 1 ps
  steps (16.7 ms a step), several times a transistor lane's own cost. Cause:
  about 8000 unknowns, most of them in the sections' L, K and C. Not fixed:
  fewer sections move the ladder further from the distributed line, and four
  poles per loss term fail the pulse check. A lane run should let the step
  grow where the transistors allow (282 s at 5 ps steps).
* Symptom: four poles per loss term gave 5.8 % pulse error on the long
  channel. Cause: 10 % ripple in the fitted loss tangent. Fix: five poles.
* Symptom: every section logged an incomplete set of K couplings. Cause:
  inductance terms under 0.01 nH/m are dropped. Fix: zero couplings are written
  as K elements too.
* Symptom: with the dampers the model's loss at 1.25 GHz rose by 0.19 dB
  (long) and 0.03 dB (short) and its FEXT by 0.28 and 0.20 dB. Cause: the
  dampers' series resistance, and their capacitance across each
  inductance. Fix: Rs set to 73.0 and 82.4 Ohm/m (from 74.8 and 83.6),
  which gave 14.01 and 4.00 dB but FEXT of -29.84 and -29.82 dB on the
  ladder, and then the inductance between neighbouring pairs set to 12.61
  and 13.41 nH/m (from 12.72 and 13.50), which gives 13.99 and 3.99 dB and
  -30.10 and -30.00 dB (channel bench, tt).
* Symptom: a step on the long channel settled 1 % short of the DC divider
  at 20 us. Cause: band-edge ringing of the zero padding at coarse sampling,
  and the slow skin-effect tail. Fix: the input is held for the settling time
  before the padding.

Equaliser model
---------------

- The T-spaced target first came out with 0.5 at its neighbours, so the comparison curve
  was the half-baud target on T-spaced taps. The cause was ``numpy.isclose`` with its
  default absolute tolerance of 1e-8, under which 200 ps and 400 ps compare equal. The
  spacing test now uses a relative tolerance alone, and a test checks both targets.
- On an ideal channel two neighbouring taps at half weight meet the half-baud target as
  exactly as main alone, so S ties at 1 over much of the sweep. Ranking by S alone would
  then keep a set whose side tap needs 42 units. The choice walks up the sorted S until
  a set fits the ranges, and a test covers the tie.
- On a skin-effect-only stand-in line at 4 dB, the smallest S of the half-baud set came
  with two neighbouring taps of nearly equal weight (pre1 of 40 units beside main at 34).
  On the short channel model, with ideal driver pulses, such sets (post1 of 37 beside
  main at 36) lie within 3 % of the smallest S. They do not fit the 15-unit range, and
  the choice passes over them to the next set that fits.
- In the driver pulses at tt the main tap crosses 50 % of its peak 72 ps later on the
  rising edge and 97 ps later on the falling edge than pre2, pre1 and post1 (post2 lags
  them by 10 to 16 ps). The model takes each tap's pulse as simulated, so this skew moves
  the chosen codes. Whether it belongs to the driver or to the bench's input buffers,
  which drive 84 units of gate load for main against 15 for a side tap, is open. If it is
  the bench's, the codes chosen here will not match the lane.
- ``model.channel.far_end_pulse`` returns only as many samples as its input. A driver
  pulse of a few nanoseconds would lose the long channel's delay and tail, so the record
  is padded before the channel is applied.

Pattern logic and measurements
------------------------------

.. list-table::
   :header-rows: 1

   * - Symptom
     - Cause
     - Fix
   * - The reset check fired on clean outputs.
     - Icarus 13 evaluates ``$isunknown(...)`` as true inside an if condition, although it prints 0.
     - The benches test the XOR reduction of the outputs against 1'bx.
   * - yosys stopped with a syntax error in tx_prbs.
     - ``read_verilog -sv`` does not accept ``return`` in a function.
     - Results are assigned to the function name.
   * - yosys inferred latches in tx_prbs.
     - For-loop variables declared inside the if and else branches of a function.
     - Both extensions are computed outside any branch and selected after.
   * - A trial gearbox with its word clock reset low gave unknown outputs in tb_word_order.
     - A reset net initialised to 0 in its declaration gives no edge, so asynchronous resets acted only on clock edges and the generator's clock never rose.
     - The benches drive rst_n from unknown to 0 at 10 ps. The tests then reject that gearbox because it skips the seed word.
   * - vvp 13 crashed with a segmentation fault while the loop model read its figures.
     - An automatic task with an inout argument, called from another automatic task with an output argument bound to module variables.
     - Static tasks and a module-level flag.
   * - vvp refused a plusarg read into an array element (vpiMemoryWord).
     - ``$value$plusargs`` takes a plain variable as its target.
     - The value is read into a plain string and copied.
   * - Icarus warned that constant selects in always_* processes are not fully supported.
     - Part selects of registers inside an always_comb case.
     - The read images are continuous assigns, and the case selects whole vectors.
   * - Icarus refused an output argument of a function.
     - Icarus 13 functions take inputs only.
     - Tasks.
   * - Icarus stopped on the generated preset tables ("packed array parameters are not supported yet"), and ``read_verilog -sv`` gave a syntax error on the same line.
     - A localparam of type ``logic [7:0][20:0]``.
     - Each table is one 168-bit vector, preset k in bits [21 k +: 21], and the count registers one 128-bit vector.
   * - A training case was printed as ``train_tt_ long``.
     - A conditional between the string literals "short" and "long" is a packed value of the longer width, so the shorter came out padded with a space.
     - The mode's name is assigned to a string variable first.

Tap timing
----------

Small segments switched late
   Symptom: at slow a 1-unit tap crossed 50 % at the pad 20 to 50 ps after main and the 8-unit
   segments, and its rising edge came 35 to 55 ps after its falling edge, so its pulse was 332 to
   340 ps wide (short mode). Cause: the trim switches of a unit keep their minimum widths, so a
   1-unit segment carried 8.4 times the gate of its seg_select inverter against 4.3 for 8 units,
   and slow gate edges move the pad crossing with the state of the rest of the leg: a switch that
   turns on against the majority of the leg sees most of vdd and saturates, so it reaches half its
   current late in its gate edge, and one that turns off reaches it early. Fix: seg_select drives
   every weight in proportion to its own load, with a fanout of 2.5 into the data switches.

Predriver load followed the code
   Symptom: main's delay moved by 87 ps at slow between 8 and 84 units driven. Cause: a
   transmission-gate select loaded its input only while selected. Fix: each input of a segment
   drives its own tristate inverter, so every predriver carries all of its segments whatever the
   code, and predrv_tap is sized for its wire and that load.

Final mux delay followed the data history
   Symptom: the same y edge of a final mux came up to 10 ps apart with the bit before last. Cause:
   with the clock devices at y, the node inside a stack kept the level of an earlier bit and was
   dumped onto y at the select edge. Fix: clock devices at the supplies, data devices at y.

Edges from the operating point
   Symptom: the first edge of a bench run from its operating point came 8 ps later than the same
   edge 6 ns on at slow. Fix: the edge benches send one pulse before the edges they keep.

Tap skew and main's load, still open
   Symptom: after the fixes above the worst tap edge sits 10.5 ps (tt) and 13.6 ps (slow) from its
   slot (main, short mode, launched through do) against 10 ps, the pulses launched through do of
   the positive side taps are 383 ps wide at slow, and main alone lies up to 15 ps (tt) and 20 ps
   (slow) from the slot when it drives 8 units against 84. Cause: two parts remain. The bench's clk_buf lets outb rise 5 to
   7 ps later after the source than out, so every edge launched by ckb comes late, and a tap that is
   a minority of the leg switches against it while one that is the whole leg does not, so main's
   pad edge moves with its share of the units through the switch saturation even though its
   predriver load no longer does. Attempts, driver bench (long mode where stated, figures in ps):

   - Attempt 1, tristate select with gate drivers at a fanout of 2.5, predrv_tap on units + 21,
     clock devices at the rails: slow, long mode, worst edge 28.4 from the slot (main), worst pulse
     width error 16.7. tt and fast were not run.
   - Attempt 2, gate drive of each weight matched at the pad and one pulse before the kept edges:
     slow, long mode, worst edge 18.3 (main), width 10.4. tt and fast were not run.
   - Attempt 3, tap_main resized (split 4u and 5.5u, first stage 6.5u and 3.5u, last stage 30u and
     10u) and the side predrivers scaled to 0.7: slow, long mode, worst edge 11.1 (post1), width
     10.7, tt long mode 10.5 and 7.4.
   - Final (txn first stage of tap_main at 4.2u, 1-unit drive 3.5), both modes and main alone:
     tt tap skew 10.5, pulse width error 7.2, main 84 less 8 units 14.2; slow 13.6, 16.8, 20.2;
     fast 12.2, 8.7, 8.1.

   Before these changes (same bench): tt tap skew 33.3, pulse width error 32.9; slow 54.8, 67.7,
   main 84 less 8 units 87.2. fast was not run.

Late select edges through ckb, and the long-mode pulses
   Symptom: with the drawn tap_main the driver bench gave tap skew 11.1 ps and pulse width error
   18.4 ps at slow against 10 ps (6.4 and 6.7 at tt, 4.3 and 5.7 at fast). Cause: outb of clk_buf
   crossed 5 to 7 ps after out at slow, so every edge launched through ckb came late. The new
   clk_buf (see Clock buffer) cured that, and what remained at slow is a difference between the
   modes. In long mode the pad pulse of a high mux output comes 8.5 to 9 ps long and that of a low
   one 9 to 11 ps short, while in short mode both are within 2 ps. The leg carries 54 units one way
   and 31 the other in long mode and 73 against 11 in short mode, so the pulsed tap's switches work
   against a different share of the leg in each, which is the likely cause. Attempts, ``signoff sim
   signoff/orcfirdriver.toml driver --corner C`` (schematic leaves, extracted tap_main, stored codes
   of both modes, figures in ps, CPU s of the run):

   - Attempt 1, clk_buf redesigned alone: slow tap skew 11.34 and pulse width error 11.91 (786 CPU
     s), tt 7.19 and 8.19 (829 CPU s). fast was not run. The worst edge was main's long-mode rise
     through do, 11.3 ps early, because the faster select edges moved main, whose mux is narrower,
     about 4 ps ahead of the side taps.
   - Attempt 2, side-tap predriver 5 % wider, which puts the side taps back about 3 ps earlier, and
     its two legs skewed by 1.2 % so that the pad pulse of a high mux output is about 2.5 ps
     shorter: slow 8.41 and 10.07 (812 CPU s). The width error is main's long-mode pulse through
     do, 410.1 ps, which the side taps do not touch.
   - Attempt 3, clk_buf output stage at 1.91 times its nmos and its split set again, so the select
     clocks' high time at slow grows by about 0.6 ps: slow 8.45 and 10.04 (796 CPU s), tt 6.91 and
     8.17 (749 CPU s), fast 4.08 and 3.63 (705 CPU s).

   The clock bench still gave clock_margin of 274, 316 and 248 ps at slow, tt and fast with these
   blocks (250, 229 and 227 CPU s).

   Attempts 4 and 5 are on the merged design, with code_bus, the damped ladder and the comparator's
   preamplifiers in the slice:

   - Attempt 4, attempt 3 with code_bus: slow 9.99 and 11.89 (tt 5.98 and 9.04). The worst widths
     at slow were main's long-mode pulses (411.9 ps through do, 409.9 ps through de) and the
     short-mode pre1 and pre2 through do (389.9 and 390.1 ps). Widths at slow by mode and sign
     showed the pattern: in long mode the taps of positive sign came 2 to 12 ps long and those of
     negative sign 0 to 5 ps short, in short mode the other way round, by 2 to 10 ps. The idle taps
     hold the pad at a level that depends on the mode, and the pulsed tap's switches work from it.
   - Attempt 5, main's data devices in seg_select skewed by 3 % (the txp half's pmos narrower and
     nmos wider, the txn half's the other way), which shortens main's pad pulse alone, and the
     side-tap predriver's skew cut from 1.2 % to 0.5 %, which lengthens the pulse of a high mux
     output by 1.5 ps and shortens that of a low one. Two trials at slow first gave main's pulse
     19 to 20 ps shorter with a 10 % skew and 35 to 37 ps with 18 %, so 3 % was taken. Slow 8.41 and
     8.93 (869 CPU s), tt 6.26 and 6.22 (903 CPU s), fast 4.58 and 5.04 (903 CPU s). Met at every
     corner, with return loss and de-emphasis unchanged to the printed digits at slow.

   The worst width at slow is now long-mode post1 through de (408.9 ps), and the worst edge the
   short-mode post2 rise through do.

Tap timing that follows the code, still open
   Symptom: with each training preset's own codes applied at slow, ten tap-timing figures of seven
   presets lay over 10 ps (Cost of reuse, below). In short mode main's pulse through de came 387.5
   to 390.6 ps wide when main drove 74 to 77 units, and in the three-tap sets post2's rise through
   do came 9.8 to 11.2 ps early.

   Mechanism, measured at slow (extracted drawn blocks, trim zpu 45 and zpd 44, main pulsed by
   ``driver_pulse.run_taps(..., "full", (2,))`` with pre2, pre1 and post1 on 1 unit each and post2
   negative on the rest, from a script that is not kept). The rise of main's pad edge moves with
   main's share of the leg and its fall does not:

   ==========  ============  ============  ==============  ==============
   main units  rise_de (ps)  fall_do (ps)  width_do (ps)   width_de (ps)
   ==========  ============  ============  ==============  ==============
   53          760.2         762.2         402.9           399.1
   64          765.1         761.2         397.0           393.1
   72          768.4         760.3         392.6           388.5
   77          770.9         760.1         389.9           385.7
   ==========  ============  ============  ==============  ==============

   Node waveforms of the main segment at 53 and 77 units show where it happens. The gate gp crosses
   at 750.7 ps in both, with a 61 ps 20-80 % edge (its tristate node xp has 118 ps), and the drain
   node pb between the data switch and the rppd crosses 10.7 ps later at 77 units on the rise
   (765.1 against 775.8 ps) and 1.4 ps earlier on the fall. On the rise the pad starts from the
   level at which the rest of the leg holds it, low when main is most of the leg, and the turning-on
   switch sees the larger drain voltage and stays saturated for more of its slow gate edge. The
   fall starts from the same level in every case (81 units high), so it does not move. A tap's
   timing therefore follows its share of the leg through the gate edge rate, and the skews of
   seg_select, set on the stored sets' shares, cannot hold at other shares.

   Attempts (same script, main at 53 and 77 units, the rise's move and width_de at 53 and 77, about
   100 CPU-s each):

   - Attempt 1, gate inverter twice as wide: rise moved 14.8 ps, width_de 390.1 and 373.9 ps. The
     wider inverter loaded xp and its edge got slower.
   - Attempt 2, gate inverter and tristate both twice as wide: 15.2 ps, 399.8 and 388.1 ps. The
     predriver (tap_main, drawn) slowed under the load.
   - Attempt 3, three inverters after the tristate (the former gate inverter, then 1.6 and 2.5
     times it): 8.8 ps, width_de 390.5 and 384.0 ps. Then 1, 2 and 4 times (fanout 2, 2 and 0.6
     into the switches): 8.3 ps on the rise and 5.5 ps on the fall, width_de 392.8 and 389.6 ps, so
     the width moved 3.2 ps in place of 13.4 ps. 1, 3 and 6 times left 0.4 ps but added 140 ps of
     delay and split width_do from width_de by 10 ps.
   - Attempt 4, the 1, 2, 4 chain with main's skew at 2.0 % and the driver bench as it stands
     (``signoff sim signoff/orcfirdriver.toml driver --corner slow``): tap skew 6.02, pulse width
     error 15.70 ps (686 CPU-s). The worst pulse was the short set's zero pre1 on its 1-unit segment
     through de, 415.7 ps (398.0 ps without the chain), see Edge records and the pad's delay.
   - Attempt 5, the bench's edge records lengthened to 1.6 ns and the skews set again on the stored
     sets and main alone (tap skew 0.0475, 0.034 and 0.0385 by weight, main's skew 0): driver bench
     at slow 8.16 and 8.18 ps (907 CPU-s), return loss -16.88 dB and de-emphasis 10.98 dB, step
     0.63 dB, unchanged. ``REUSE_JOBS=4 REUSE_ARGS=--timing-only make preset_reuse`` on the same
     design (4078 CPU-s, 1073 s wall) met every short preset's tap skew (4.81 to 8.66 ps), but short
     presets 1 and 2 gave pulse width errors of 10.22 and 10.91 ps and long presets 2 and 4 to 7
     tap skews of 14.54 to 20.69 ps, post2's fall through de late and main early. Each of those
     long presets puts post2 on the 16-unit segment.
   - Attempt 6, every chain inverter drawn in fingers of 2 um or less (the kit's model makes a
     single wide finger slow at slow, as in Clock buffer), 1.6 ns records, the same script on the
     sets as training loads them (990 CPU-s): long preset 5 came to 8.13 and 9.30 ps, but the
     stored sets went to 11.84 and 9.58 ps (long) and 13.53 and 13.46 ps (short), main early and
     short. post2 pulsed alone on one segment of each weight (419 CPU-s) then crossed at 847.6,
     842.2, 836.3, 834.3 and 830.9 ps for weights 1, 2, 4, 8 and 16 (mean of the four edges).

   - Attempt 7, attempt 6 with the first chain inverter of each weight scaled for delay alone (1,
     0.65, 0.55, 0.55 and 0.5 for weights 1 to 16, after a first try at 1, 0.75, 0.55, 0.5 and 0.45
     gave 847.6 to 850.4 ps): the weights crossed at 847.6, 847.8, 847.7, 845.8 and 845.1 ps (441
     CPU-s). Main at 53 and 77 units then moved 4.8 ps on the rise and -1.2 ps on the fall, and its
     width through de went from 391.9 to 386.1 ps (153 CPU-s, 1.6 ns records). The skews were not
     set again for it and neither the driver bench nor the presets were run on it.

   With the faster gate edges, each weight's pad delay is set by its unit (the small units' long
   trim resistors) more than by its drive, and the weights part by 17 ps. In the single-finger
   chain of attempt 5 the widest devices were slow instead and the 16-unit segment came late.
   Attempt 7 aligns the weights but gives back part of the gain on main, whose segments are mostly
   the large weights with the slower first inverters. What remains is to set the skews on the
   stored sets and main alone for attempt 7 (or a variant that trims delay without slowing the
   larger weights' first stage), with the 1.6 ns records, and then run the driver bench at the
   three corners and the presets' timing. It was not carried out, so seg_select stays as it was
   and the presets listed in Tap timing on the driven taps still miss.

Edge records and the pad's delay
   Symptom: with the chain of attempt 4 above, a 1-unit tap's pulse through de came 17.7 ps longer
   than without it. Cause: the "full" schedule of ``driver_pulse`` gives every edge a record of 1 ns
   from its select edge, and the pad answers 760 ps (870 ps with the chain) after it at slow, so the
   settled level of a step is read 140 to 240 ps (30 to 130 ps) after the pad edge and the level
   before it in the previous edge's tail. Every pulse width is judged against half that step. Fix
   tried: a 1.6 ns record, the span of the model edges. On the present seg_select it moved widths
   by up to 5.4 ps (long preset 0, pre2 through de 391.3 to 385.9 ps, main 402.1 to 399.7 ps), so
   the skews would have to be set again with it. It was not kept, and the rows still use the 1 ns
   record. Attempts 5 and 6 above used 1.6 ns.

Tap timing under mismatch
   ``make tap_timing_mismatch`` runs the driver bench at tt over 64 fixed-seed mismatch samples
   (``signoff sim --samples 64``), both modes' stored sets, and prints the mean, sigma and worst of
   tap_skew and pulse_width_error and the count over 10 ps. One run on the design as it stands
   (four runs at a time, 129 minutes of wall time, 55590 CPU-s for the nominal run and the 64
   samples) gave:

   ======================  =======  =====  =====  ===============  ===========
   figure (ps)             nominal  mean   sigma  worst (sample)   over 10 ps
   ======================  =======  =====  =====  ===============  ===========
   tap_skew                8.02     11.69  2.81   22.05 (31)       44 of 64
   pulse_width_error       9.65     14.58  3.66   23.94 (6)        59 of 64
   main_extreme_slot       -9.21    -5.73  9.17   -15.99 (24)      34 of 64
   ======================  =======  =====  =====  ===============  ===========

   main_extreme_slot has no row and is listed for comparison. The calibration found zpu 24 to 26
   and zpd 22 to 25 in the samples (25 and 23 nominal). Over the samples, each side tap's pad pulse
   width has a sigma of 5.7 to 6.7 ps (largest for pre2 in short mode, on its 1-unit segment), main's
   3.0 to 3.9 ps, and each side tap's edges 4.5 to 5.0 ps. The worst edge was most often post1's or
   post2's rise in short mode, whose nominal edges already lie 5.7 to 8.0 ps early.

   What it means for the 10 ps rows: they are judged on nominal devices, and at tt the nominal
   figures leave 2.0 ps (tap_skew) and 0.35 ps (pulse_width_error). One side tap's sigma alone is
   larger than either margin, and the worst of twenty pulse widths lies over 10 ps in 59 of 64
   samples, so the rows do not hold on silicon with these devices. Sigma falls with the square root
   of gate area, so halving it needs four times the area of the seg_select and trim switches of the
   small segments, which adds pad capacitance against the return-loss budget. A per-tap pulse-width
   trim set at calibration would take out each die's offsets instead; it is not built, and the
   figure stands in the list of open items. An earlier trial of two samples, on the former tap_main
   and clk_buf and the former long set, gave pulse_width_error over 10 ps in both (mean 18.3 ps).

What mismatch costs the eye
   ``make eye_mismatch`` moves every tap's rising and falling far-end response by its own
   Gaussian offset, 4.75 ps rms for a side tap's edge and 2.5 ps rms for main's (the edge sigmas
   of the run above), over 64 fixed-seed draws, and judges each mode's stored set and the preset
   kept at slow on the slow tap edges of ``build/runs/model_slow`` (``signoff sim
   signoff/orcfirdriver.toml model --corner slow``). The figures are from the model, by peak
   distortion. In long mode the kept preset 7 keeps 184.5 to 192.9 mVppd of eye without
   crosstalk (190.1 nominal) and 0.361 to 0.363 UI of timing margin (0.362), and the stored set
   131.5 to 137.9 mVppd (135.5) and 0.194 to 0.222 UI (0.210). The edge spread moves most, 0.232
   to 0.290 UI for the stored set (0.256) and 0.255 to 0.313 UI for preset 7 (0.276). In short
   mode neither set loses more than 1.3 mVppd. So the tap timing that misses the 10 ps rows on
   most dies takes at most 6 mVppd and 0.016 UI from the long eye at slow. The sigmas were
   measured at tt and are applied at slow.

Clock buffer
------------

The figures below come from ``signoff sim signoff/orcfirdriver.toml clk_buf --corner C``, the six
clk_buf of the slice each into its own latches, muxes and wire with the data switching (schematic
leaves, extracted tap_main), unless a note says otherwise.

Pass gate against an inverter
   Symptom: the first clk_buf put outb up to 5.7, 5.1 and 4.6 ps from out at slow, tt and fast,
   with the two edges on opposite sides at slow (the same deck run by hand). Cause: outb came
   through an always-on pass gate that drove the 12 um output stage straight from the input pin,
   against an inverter for out, and the two delays follow the corner and the edge differently.
   Fix: the pass gate and an inverter of like strength each drive an equal second stage, a latch
   of cross-coupled inverters joins the two second stages, and equal output stages follow.

Wide single fingers at slow
   Symptom: output stages with 16 to 24 um of pmos in one finger split the crossings of the two
   edges by 5 to 8 ps at slow and by 1 to 2 ps at fast. Cause: the kit's model makes one wide
   finger much slower at the slow corner than the same width in fingers, as tap_main showed. The
   8 um pmos of the first clk_buf was a single finger too. Fix: every device wider than 2 um is
   drawn in fingers of 2 um or less.

Weak pass gate
   Symptom: with a 0.4 um pass gate into 4.5 um of second stage, a third more width moved the
   crossing by 24 ps at slow. Cause: the pass gate's RC delay was most of its path, and the edge it
   gave the second stage was slow. Fix: the pass gate and the first inverter drive the second stage
   at a fanout of about 2.5, so that both delays are short.

Cross-coupled outputs
   Symptom: cross-coupled inverters across out and outb put the falling output 3 to 6 ps ahead of
   the rising one at slow, and up to 23 ps when the pair was as strong as the output stage.
   Cause: the pair makes the outputs cross each other well below vdd/2, so their 50 % points part.
   Fix: the latch joins the second stages instead, and the output stages follow their crossing.

Crossing moved with the data
   Symptom: with the first clk_buf the crossing of the Ib buffer at slow moved by 4.1 ps (rising
   edge) and 5.4 ps (falling edge) with the data held in its seven latches. Cause: a latch's clock
   devices pass its output swing into ck and ckb, and Ib carries four latches on cib and three on
   cib_n, so the kicks do not cancel. Fix: output stages of 16 um nmos and 30.6 um pmos. The
   crossing of Ib now moves by 1.1 and 1.5 ps with the data at slow (0.7 and 0.9 ps at fast), and
   that of every other buffer by 1.05 ps or less.

Results of the final clk_buf (crossing is outb's 50 % time less out's on the edge where out
rises or falls, the signed worst over the six buffers and every measured period; the 20-80 % edge
is the slowest of out; power is the buffers' supply with the clock loads they charge):

.. list-table::
   :header-rows: 1

   * - corner
     - crossing, rise (ps)
     - crossing, fall (ps)
     - clk_buf_crossing (ps)
     - duty error (ps)
     - 20-80 % edge (ps)
     - power (mW)
     - CPU (s)
   * - slow
     - -0.67
     - +1.08
     - 1.08
     - -2.11
     - 29.4
     - 3.42
     - 52
   * - tt
     - +0.86
     - -1.43
     - 1.43
     - -0.33
     - 21.5
     - 3.89
     - 44
   * - fast
     - +1.10
     - -1.30
     - 1.30
     - -0.27
     - 16.2
     - 4.42
     - 39

The first clk_buf in the same deck (run by hand) gave 5.65, 5.07 and 4.59 ps, duty errors of
-2.2, +2.9 and -1.3 ps, edges of 67, 47 and 35 ps and 1.13, 1.22 and 1.32 mW. At 2.5 Gb/s the new
buffers cost about 1.1 pJ/bit more at tt. The lane's energy was not run again.

Crossing under mismatch
   ``make clk_buf_mismatch`` runs the same bench over 64 fixed-seed mismatch samples at tt (2567
   CPU s on two cores). The worst crossing of the six buffers averaged +1.43 ps on the rising edge
   (sigma 2.19 ps) and -1.37 ps on the falling edge (sigma 2.37 ps), and the worst sample (54)
   reached 4.74 ps. Each buffer alone has a sigma of 1.2 to 1.7 ps on either edge and of 1.4 to
   1.8 ps in its duty error, so mismatch, not the corners, now sets how far out and outb part. The
   row clk_buf_crossing is judged without mismatch, and no row judges the crossing under it.

Calibration front end
---------------------

Comparator decided towards its last decision
   Symptom: with ideal, equal inputs the first StrongARM gave a 1 at -2 mV at both common modes,
   and the threshold moved with the state the set-reset latch started in. Cause: the NAND latch
   and the valid gate loaded xp and xn with gates whose capacitance depended on the last decision
   (Miller through a stack whose other device was on or off). Fix: xp and xn each drive one equal
   inverter, and the NOR latch and valid gate hang on those. Ideal-input threshold since then:
   0.04 mV at 0.3 V common mode (tt).

Kickback held the reference off its level
   Symptom: the measured offset grew with the number of clocks at one input: at fast, pull-up
   search, 3 mV after 3 clocks and 16 to 18 mV after 8, while ideal sources gave under 1 mV.
   Cause: the input pairs' channels form when the tails turn on and vanish when they turn off,
   about 0.2 pC a decision at each input. The replica node (150 Ohm) gives it back within a
   nanosecond, the 5 kOhm reference does not, so at each decision vref_hi sat 25 mV above its DC
   level. Tried and dropped: 5 pF on the reference alone (a 12 mV fast-kick difference against
   the replica node), 5 pF on both (the same drift, 16 mV), wider selector switches (no change),
   switching the pairs' drains instead of their sources (too little gain, wrong decisions at
   27 mV), sampling switches ahead of the gates (the held gates kicked above vdd). Fix: each input
   also drives a dummy of its pair's size whose source and drain follow a clock of the opposite
   sense, so the channel charges cancel at any common mode, and zq_sel gives the replica path a
   5 kOhm rppd and both comparator inputs 1 pF, so what is left settles alike on both sides.
   Fast, pull-up search after the fix: 0.4 mV after 3 clocks, 0.8 mV after 8.

Offset bench too slow
   Symptom: one offset trial (a few clocks of the whole front end) took 12 CPU-s with a 10 ps
   step, about 340 CPU-s for both searches. Fix: 50 ps largest step (the step control still
   resolves the decision), two clocks a trial, a 7-step bisection from a 25 mV bracket at the
   node, and the node difference read from the transient's own operating point: about 70 CPU-s.

Reference switches
   Note: the cut switches (about 37 Ohm each) put vref_lo 0.8 mV high and vref_hi 0.9 mV low at
   tt (0.07 % of vdd). Left as is: the calibration follows them by 0.7 Ohm of 200.

Latch offset came through at 3 vdd/4
   Symptom: in the first mismatch sample at tt the pull-up search's offset was 26.8 mV, so the
   logic stopped at zpu = 37 and the driver's pull-up came out at 44.7 Ohm (zcal_pullup_mismatch
   missed). Cause: the 8 um tail emptied p and q within about 100 ps, before the latch
   regenerated, so the input pair gave little gain and the 2 um by 0.26 um latch devices (7.6 mV
   sigma) decided. Fix: tail 1.5 um, latch NMOS 4 um by 0.5 um and PMOS 4 um by 0.26 um, and
   wider clock and valid stages to win back speed. Same sample afterwards: -2.4 mV at 3 vdd/4,
   -1.0 mV at vdd/4 (tail 2 um and latch L 0.5 um gave -5.0 mV). Decision time at slow with 1 mV
   overdrive: 1.9 ns (tail 1 um: 2.6 ns).

Driver sweep under mismatch
   Symptom: the driver's impedance sweep (benches.impedance, 128 DC points) took about 8 CPU-min
   in a mismatch sample against 52 CPU-s without. Cause: 96 of the 128 points needed dynamic gmin
   stepping with the kit's mismatch sections. Not changed here: the zcal bench reuses that sweep,
   and its time-out is 30 minutes.

Comparator offset row missed (three attempts)
   Row zcal_comparator_offset: mean and 3 sigma of the larger offset of each of 8 mismatch samples
   at tt must lie within 5 mV. Attempts, all on the same seeds:

   1. 8 um tail, latch 2 um by 0.26 um: sample 1 alone gave 26.8 mV at 3 vdd/4 (run stopped).
   2. 2 um tail, latch 4 um by 0.5 um (NMOS and PMOS): sample 1 gave -5.0 mV at 3 vdd/4 and
      -1.0 mV at vdd/4 (one sample, offset bisection only).
   3. 1.5 um tail, latch NMOS 4 um by 0.5 um, PMOS 4 um by 0.26 um, faster clock and valid stages
      (the StrongARM without preamplifiers): 8 samples, mean -1.1 mV, 3 sigma band -8.5 to 6.3 mV.
      Missed.

   A fourth try, latch and mx, my all 8 um wide, moved the two worst samples from -3.84 to
   -2.03 mV (sample 1, 3 vdd/4) and from -3.80 to -3.37 mV (sample 4, vdd/4) in the offset
   bisection alone. It was not run over 8 samples or the corners, so it is not in the design.
   The impedance rows under mismatch hold with margin (49.0 to 51.6 Ohm).

Preamplifier design in a test deck
   The preamplifiers were sized in a test deck of zq_cmp alone (schematic, not kept in the project),
   fed from two ideal sources through 5 kOhm and 1 pF each as zq_sel presents them, with the
   offset bisected to 0.08 mV over two clocks. Its figures below are over 8 to 24 fixed seeds at
   tt, so their sigmas are good to about 20 %. A split by device group switched the kit's
   mismatch off (mm_ok=0) on every device outside the group. The StrongARM without preamplifiers
   gave 2.3 mV (vdd/4) and 3.6 mV (3 vdd/4) of sigma over 16 seeds there.

Double-tail second stage decided backwards
   Symptom: with a double-tail latch (outputs held by devices gated from the preamplifiers) the
   decision was reversed at vdd/4, with PMOS holding devices also at both common modes at fast.
   Cause: the holding devices' gates moved by 0.8 V in 0.2 ns, and their gate-drain charge on the
   latch outputs outweighed the difference of their currents. With small NMOS holding devices the
   polarity was right, but over 8 seeds they gave 3.6 mV and the latch PMOS, which act as that
   stage's current sources, 4.6 mV of sigma at 3 vdd/4. Dropped: the StrongARM stays as the second
   stage, entered through NMOS pairs that turn on from off.

NMOS preamplifier ran out of headroom
   Symptom: at 3 vdd/4 the PMOS followers contributed 0.8 mV (24 seeds, 32 um by 0.5 um) and 1.0 mV
   (16 seeds, 16 um by 0.5 um) of sigma, as if the NMOS preamplifier ahead of them had no gain.
   Cause: the NMOS pair's sources sit near 0.45 V, so na and nb keep it saturated only down to
   about 0.55 V, and the followers conduct only below vdd less a PMOS threshold (0.8 V at tt, 0.65
   V at slow). The preamplifier's gain peaked at about 4.5 and had fallen to 1.5 by the time ha and
   hb reached the NMOS threshold. Wider followers added their gate capacitance to na and nb just as
   they turned on. Not fixed: followers on their own nodes ha and hb (instead of the PMOS pair's)
   and a 2 um tail are the best found, and 3 vdd/4 keeps the larger sigma (1.2 mV against 0.7 mV at
   vdd/4 over 64 samples, below). A longer and narrower NMOS pair, a 1 um tail (0.77 mV over 12
   seeds but 2.5 ns to valid at slow), always-on loads on na and nb and a capacitive kick on tn
   were each worse on offset or time.

StrongARM on a weak tail
   Symptom: the NMOS pair directly on p and q with a 0.5 um tail left xp and xn near 0.8 V for
   about 1 ns at 3 vdd/4. With a second, delayed tail for the regeneration, 12 seeds gave 2.3 to
   2.5 mV of sigma at 3 vdd/4. Cause: the latch current runs through the pair's own tail, and
   under the latch NMOS the pair goes into triode, where the latch NMOS mismatch passes almost
   one to one. Dropped.

NMOS preamplifier not reset
   Symptom: with 1.5 um precharge devices on na and nb, the nominal offset at 3 vdd/4 moved to
   -1.4 mV and some trials never raised cal_valid. Weak always-on loads in place of the precharge
   left na at 0.38 V at the next clock. Cause: the precharge also recharges tn through the pair,
   and tn holds about 1.8 pF of pair gate. Fix: 4 um precharge devices.

Kickback after the decision
   Symptom: in zq_sweep (tt, slow, fast, no mismatch) the nominal offset at 3 vdd/4 was -1.46,
   -0.58 and -2.18 mV, against under 0.4 mV before, and did not move with the dummy size. In the
   test deck, 5.2 kOhm against 5 kOhm gave +1.45 mV at 3 vdd/4 (old comparator: -0.20 mV). Cause:
   the NMOS tail kept pulling tn to ground after the decision, so the pair drew up to 140 mV of
   common mode from both inputs, which the replica and reference sides returned at slightly
   different rates before the next decision. Fix: the tails stop once valid rises (enable gate, 6
   devices). Test deck with 5.2 and 5 kOhm and smaller dummies: +0.27 to +0.51 mV at 3 vdd/4, -0.27
   to -0.35 mV at vdd/4 over the three corners. zcal bench afterwards: -0.05 (tt), +0.03 (slow) and
   -0.19 mV (fast) at 3 vdd/4. Before Gear integration (below), fast gave -0.39 mV after 2, 3 and 8
   clocks alike, so nothing builds up from one decision to the next. Driving the enable from the
   first clock inverter won back the time it cost (1.94 to 1.78 ns to valid at slow in the test
   deck).

Time step too small in an offset trial
   Symptom: one trial of the test deck (seed 8, 3 vdd/4, 1 mV below threshold) stopped with
   "Timestep too small" at inp. Fix: the offset trials of zq_sweep run with Gear integration. On
   zq_sweep the offsets stayed within one bisection step (0.2 mV) at tt and fast, and the decision
   time fell by 0.02 ns.

Comparator offset row with the preamplifiers
   Row zcal_comparator_offset, as above. Attempts on the design with preamplifiers:

   1. The design as committed (NMOS pair 48 um by 2 um on a 2 um tail, PMOS pair 48 um by 1 um,
      followers 32 um by 0.5 um, tails released on valid): 8 samples at tt, larger offsets from
      -1.76 to 1.68 mV, mean -0.15 mV, sigma 1.61 mV, band -4.99 to 4.68 mV. Met, by 0.01 mV.
      The 64-sample run of cmp_offset at tt gave mean 0.21 mV, sigma 1.30 mV and a band of -3.70
      to 4.12 mV (at vdd/4 sigma 0.72 mV, at 3 vdd/4 1.22 mV), in 2656 CPU-s. The impedance rows
      under mismatch held (Z_pu 49.9 to 51.1 Ohm, Z_pd 50.2 to 50.8 Ohm), and every zcal row held
      at tt, slow and fast with decision times of 1.32, 1.79 and 0.97 ns.

   The margin on the 8 samples is set by the draw: the eight larger offsets fall in two groups
   near plus and minus 1.6 mV, which gives a sigma above the 64-sample one. 3 vdd/4 carries most of
   it (see NMOS preamplifier ran out of headroom, above), and the NMOS pair alone gives 0.56 mV
   of it.

   With the driver cells of today's netlist the 8 samples draw other devices, and the same design
   gave a band of -5.22 to +4.94 mV (mean -0.14 mV, sigma 1.56 mV at 3 vdd/4 and 0.73 mV at vdd/4),
   so the row was missed by 0.22 mV (``signoff sim signoff/orcfirdriver.toml zcal --corner tt
   --samples 8``, schematic).

   2. NMOS pair 192 um by 1 um, followers 48 um by 0.5 um, NMOS kickback dummies 30 um by 2 um
      (NMOS preamplifier gain at 3 vdd/4, below): band -3.93 to +3.63 mV over the same 8 samples,
      mean -0.15 mV and sigma 1.26 mV of the larger offset (1.09 mV at 3 vdd/4, 0.69 mV at vdd/4).
      Met, by 1.07 mV. The larger offsets lie between -1.98 mV (sample 5, 3 vdd/4) and +1.50 mV
      (sample 7, vdd/4), so vdd/4 now sets some of them. Every zcal row held at tt, slow and fast,
      with decision times of 1.36, 1.92 and 1.01 ns (figures in the Comparator section of the
      calibration document). The 64-sample run of cmp_offset at tt gave mean 0.01 mV, sigma
      1.19 mV and a band of -3.56 to 3.58 mV (at vdd/4 sigma 0.89 mV, at 3 vdd/4 0.94 mV), in
      5583 CPU-s. The sigma at vdd/4 rose from 0.72 mV, though its path did not change and the test
      deck showed no change there (0.97 against 0.99 mV over 24 seeds). The NMOS dummies, now
      30 um, switch at vdd/4 as well while the NMOS pair beside them is off, which makes them the
      first suspect, but no run has separated them yet.

NMOS preamplifier gain at 3 vdd/4
   Symptom: at 3 vdd/4 the test deck (Preamplifier design in a test deck, above, seeds 1 to 16 at
   tt, trapezoidal rule) gave 0.85 mV of sigma, of which the followers alone gave 0.77 mV, the NMOS
   pair alone 0.60 mV and the second pair on ha and hb 0.26 mV. Cause: with 2 mV at its inputs the
   48 um by 2 um pair's gain on na and nb peaked near 4 with na at 1.0 V and had fallen to 1.1 when
   ha reached the NMOS threshold. The followers' gate capacitance grows as they turn on, and the
   pair leaves saturation about 0.2 V above its sources, so the followers see little of that gain.
   Fix: a wider, shorter pair of twice the area, nearer weak inversion, with wider followers.
   Figures of the test deck at 3 vdd/4 (sigma of all devices, of the followers alone and of the
   pair alone, then the delay to valid at slow with 1 mV):

   - as committed: 0.85, 0.77, 0.60 mV, 1.77 ns
   - followers 32 um by 0.35 um: 0.94 mV, 1.64 ns; by 1 um: 0.78 mV, 2.21 ns
   - second pair on ha and hb 4 um wide: 0.93 mV, 1.76 ns
   - tail 1.5 um: 0.77, 0.62, 0.58 mV, 1.94 ns
   - precharge of na and nb released by ck2, two stages earlier: 0.82 mV, 1.77 ns (the tail still
     has to pull tn down against the pair's gate, so na does not fall sooner)
   - pair 96 um by 1 um: 0.87, 0.69, 0.62 mV, 1.62 ns; 128 um by 1 um: 0.81, 0.68, 0.55 mV, 1.71 ns;
     96 um by 1.5 um: 0.79 mV, 1.80 ns
   - pair 128 um by 1 um on a 1.5 um tail: 0.67, 0.53, 0.51 mV, 1.89 ns; on 1.25 um: 0.61 mV,
     2.01 ns; with 48 um followers: 0.55, 0.43, 0.50 mV, 1.93 ns; with 64 um followers: 0.51 mV, 1.97 ns
   - pair 192 um by 1 um on a 1.5 um tail: 0.55, 0.45, 0.40 mV, 2.03 ns; on the 2 um tail: 0.69,
     0.58, 0.44 mV, 1.83 ns; with 48 um followers: 0.55, 0.45, 0.41 mV, 1.85 ns (taken, here
     still with the 20 um dummies)
   - 128 um by 1.5 um pair on a 1.5 um tail: 0.57 mV, 2.09 ns

   Over seeds 1 to 24 the same deck gave 0.61 mV at 3 vdd/4 against 1.00 mV before, and 0.97
   against 0.99 mV at vdd/4, whose path did not change. Two changes of topology were tried in probe
   runs only. Diode-connected PMOS loads of 8 um by 0.5 um on na and nb did not hold them up (na
   still fell to 0.49 V by 1.2 ns at tt), and a load strong enough would add its gate to na and
   nb. PMOS cascodes with their gates on vss between the followers and ha, hb moved the followers'
   Miller step from ha and hb onto the cascode sources, and ha then started to rise later.

Kickback of the wider NMOS pair
   Symptom: with the 192 um pair and the old 20 um dummies the nominal offset at 3 vdd/4 moved from
   -0.05 to -0.40 mV in the cmp_offset bench at tt (lo +0.35 mV). Cause: twice the pair's gate area
   draws more channel charge when the tail turns on. Fix: NMOS dummies 30 um by 2 um, which gave
   -0.20 mV at 3 vdd/4 and +0.15 mV at vdd/4, one bisection step from zero. They cost about 0.05 ns
   of decision time at tt (1.32 to 1.36 ns).

Clock interface
---------------

Bench phase of ck625 and ck312 near the late edge at slow
   Symptom: the clock window bench put the late edge of the ck625 and ck312 phase only 110 ps
   after the bench phase at slow and 138 ps at slow_cold, against the 150 ps that the interface
   needs, while the early edge lay 410 to 584 ps before it. Cause: the phase of 260 ps (ck625)
   and 990 ps (ck312) after an I rise put the even and odd edges about 400 ps from the closing
   edge of the first latches at tt, on both sides, but the late edge is not set by capture alone. At slow a late pair
   still passes through E0 while the pre2, pre1 and post1 muxes already select the even latches,
   so the late edge comes about 230 ps before cib falls, against about 110 ps at tt. Fix: both
   phases were moved by -150 ps, to 110 ps and 840 ps, the middle of the window common to tt,
   slow, fast and the four crossings (-410 to +110 ps about the former phase).

Tap timing ahead of the late edge
   Near the late edge the bits are still in order while the even taps already run late. 10 ps
   inside it, taps 0 and 1 are about 60 and 40 ps late at tt, and the five tap delays spread over
   33 ps at slow_cold against 5 ps at the bench phase. The clock bench judges the bit order only,
   so the 150 ps margin must cover this. No fix was needed at the new phase.

Edge model
----------

Far-end falling edges settled at the wrong level
   Symptom: the first model bench on separate tap edges gave -351 mVppd of cursor less ISI on the
   long channel at tt, where the pulse model gave 157. The far-end falling response of pre1
   settled at -7.4 mV a unit against +12.6 mV for its rise. Cause: the channel model takes the
   first sample of its input as a level held since long before. The pad edge went in as its
   sample-to-sample changes, whose first sample was the record's small start value (0.6 uV a
   unit), and the running sum that rebuilds the far-end step turned it into a ramp over the
   32 ns record. Fix: one idle sample is put ahead of the changes; a model test now feeds a
   record that starts off idle through the long channel.

Stretch rows of the model missed with today's driver and codes
   Symptom: with separate tap edges and the stored codes, the long channel's estimated 1e-12
   timing margin is 0.248, 0.177 and 0.270 UI at tt, slow and fast (at least 0.3 needed), and
   the worst-case edge spread 0.253, 0.293 and 0.215 UI (at most 0.15). Cause: the codes leave
   138 mVppd of cursor less ISI at slow and the two aggressors at their worst phase take 120 of
   it, so only 18 mVppd and about 0.23 UI of worst-case eye remain. The pad edges add duty error
   of up to 22 ps in long mode and 56 ps in short mode at slow, and tap timing of up to 23 ps,
   against 10 ps in the tap-timing rules. Fix: none in the model. The driver repairs and the
   codes solved again after them (make codes) are to recover cursor; the rows are measured again
   then.

Code rounds that did not settle
   Symptom: make codes at tt on the circuits before the tap-timing repairs did not repeat in three
   rounds. Long mode went from +3 -11 49 0 -21 to +3 -15 47 +1 -18, then +3 -15 46 +2 -18, then
   back to +3 -15 47 +1 -18. Short mode changed its 1-unit taps every round, post1 from -1 to +1
   and back. Cause: these taps sit near a rounding boundary, and one unit more or less on a tap
   changes its load and timing, and with it the pulses that the next round solves on. Fix: a mode
   settles when a round gives back the set it was simulated with, or gives back a set applied in
   an earlier round, in which case the set of that cycle with the smaller S is kept.

Stretch rows
------------

Both stretch rows stay missed at slow with the stored long set (+2, -12, 51, 0, -19). The
model bench at slow (``signoff sim signoff/orcfirdriver.toml model --corner slow``, tap edges
of the schematic sst_driver with the extracted tap_main) gives a timing margin of 0.266 UI
(at least 0.3) and an edge spread of 0.246 UI (at most 0.15). The figures below are from the
model, by peak distortion over every bit pattern, with 1 ps rms TX and 1 ps rms clock random
jitter in the margin.

What sets the two figures
   Without crosstalk the worst-case eye is 0.73 UI wide after random jitter. The two aggressors
   at their worst phase take 108 mVppd of the 147 mVppd of cursor less ISI, and that is what
   narrows the eye to 0.266 UI. With the duty of every tap taken out (each tap's rise and fall
   replaced by their mean shape) the spread falls only to 0.216 UI and the margin moves to
   0.267 UI, so the spread comes from residual ISI at the edges and not from the driver.

Today's solver on today's edges
   The solver as it stands, run on the tt tap edges of the model bench (the step that ``make
   codes`` repeats), gives the long set -1, -9, 52, -15, -7 (tau2 -0.0875 UI, S 5.00). At slow
   that set has 123.5 mVppd of cursor less ISI, a worst-phase eye of 15.5 mVppd, a margin of
   0.161 UI and a spread of 0.242 UI, far below the stored set's 147.0, 39.0 and 0.266. Of 41
   points from -0.25 to +0.25 UI, the sets that fit the ranges lie between tau2 -0.0875 and
   -0.0125 UI, and at slow each gives 8.8 to 16.5 mVppd and 0.148 to 0.179 UI. The sets of
   smaller S (down to 4.67 at -0.1625 UI) need post1 of 16 to 23 units. The stored set was
   solved before tap_main was drawn. A first round of ``make codes`` on these edges would store a
   set with far less eye at slow than the stored one. The later rounds, which simulate the edges
   with the new set applied, were not run here.

Attempts (none met a row, so the solver is unchanged)
   Each set was solved on the tt tap edges of one model run, as ``make codes`` would solve it,
   and judged on the slow tap edges of another, both read back from the runs' ``pad.txt`` files
   (``signoff sim signoff/orcfirdriver.toml model --corner C --out build/runs/model_C``). An
   attempt costs seconds this way. The edges are those simulated with the stored set applied, so
   the load of an attempt's own codes is not simulated.

   1. Edge samples weighted 0.25, 0.5, 2 and 4 in the least squares, against 1: long sets
      +2 -15 50 -5 -12, -1 -9 51 -15 -8 and (2 and 4) -1 -9 52 -15 -7. At slow their margins are
      0.174, 0.181 and 0.161 UI, their spreads 0.228, 0.216 and 0.242 UI, and their worst-phase
      eyes 17.4, 11.7 and 15.5 mVppd. Solved on the slow edges instead, weights of 2 and 4
      give -1 -10 51 -15 -7, with a spread of 0.227 UI, a margin of 0.150 UI and an eye of
      6.3 mVppd.
   2. A finer tau2 grid, 161, 321 and 641 points over the same span against 81: 161 points gave
      the same long set, and 321 and 641 points lowered the smallest S from 5.001 to 4.994 with
      the set -1 -8 53 -15 -7, which has a margin of 0.170 UI, a spread of 0.256 UI and an eye
      of 20.7 mVppd at slow.
   3. Rounding that keeps, of the floor and the ceiling of each side tap, the codes whose own
      response is nearest the target: the long set did not change (-1 -9 52 -15 -7), and the
      short set moved by one unit on four taps (-1 -1 73 -2 -7), with 539 mVppd of eye
      against 515.
   4. A solve that holds each side tap within its code range at the set's own S, in place of
      skipping the sets that do not fit. Over the whole sweep it kept -5 -15 48 +15 +1 at tau2
      +0.4375 UI, which puts the cursor on another tap and closes the eye (-145 mVppd), so the
      span was cut to -0.25 to
      +0.25 UI: long set -5 0 54 -15 -10 (tau2 -0.131 UI, S 4.25, 161 points), with a margin of
      0.271 UI, a spread of 0.255 UI and an eye of 46.9 mVppd at slow. This is the best margin
      of the attempts and still 0.029 UI short.

   The smallest-S T-spaced set meets the margin at slow (0.335 UI, Equaliser model, section T/2
   against T-spaced), because its smaller S leaves a larger cursor above the crosstalk, but it
   spreads the edges further (0.269 UI). No attempt brought the spread within 0.06 UI of its
   limit.

Sets solved again on the extracted tap_main
   ``make codes`` was then run on the extracted tap_main, as the attempts above foresaw. The
   first round gave the long set -1 -9 52 -15 -7, the second -2 -6 52 -15 -9, which the third
   gave back, and the short set moved from 0 0 73 -1 -10 to -1 0 72 -6 -5 over three rounds and
   a fourth (a second run of ``make codes``) gave it back. The long set's S rose from 4.46 to
   4.85 at tt. In the clean-clone run on these sets the long lane at slow has 135.4 mVppd and
   0.695 UI (148.0 and 0.675 on the old set), and the model at slow gives a timing margin of
   0.232 UI and an edge spread of 0.254 UI (0.266 and 0.246 on the old set), with 24.8 mVppd of
   worst-phase eye (39.0). The binding rows hold and the stretch rows are further from their
   limits. The smallest-S rule of the specification is kept, so the stored sets are those it
   gives.

   The four attempts were then repeated on the new set's tap edges, those of the clean-clone
   run's model bench at tt and slow (the same scratch scripts, a second each), solved at tt and
   judged at slow on the long channel. None meets a row:

   1. Edge samples weighted 0.25, 0.5, 2 and 4: margins 0.245, 0.236, 0.199 and 0.199 UI,
      spreads 0.242, 0.260, 0.249 and 0.249 UI, worst-phase eyes 28.1, 31.8, 19.7 and 19.7 mVppd.
   2. tau2 grids of 161, 321 and 641 points: the same long set as 81 points, 0.232 UI and
      0.254 UI.
   3. Rounding to the nearest-target neighbour: the same long set.
   4. Side taps held within range, tau2 span -0.25 to +0.25 UI, 161 points: -5 0 54 -15 -10
      (S 4.33), margin 0.275 UI, spread 0.276 UI, eye 46.0 mVppd, again the best margin and
      0.025 UI short, with a wider spread.

Crossed corners
---------------

No design failure at the crossings
   The short benches (impedance sweep, calibration, ser_8to2, tap_retimer with signs, driver
   rows) were run once at slow_cold, fast_hot_low, slow_passives_fast and fast_passives_slow with
   ``make crossings``, first on the blocks before the tap-timing repairs and then on the repaired
   driver with the calibration blocks. Every judged figure passed both times, so no circuit was
   changed for the crossings. The thinnest margin is the I-Q error from cib to cqb, -9.98 ps at
   slow_passives_fast against 10 ps (-9.52 ps before the repairs), which is clk_buf's outb lag.

Drawn tap_main
--------------

Split diffusion nodes in the mux
   Symptom: the first LVS of the drawn tap_main found 14 nmos and 14 pmos against 10 and 10, and
   21 nets against 17. Cause: each mux device is drawn as two fingers on either side of the y strip
   in one diffusion, so eh, oh, el and ol each have two strips, and they were not joined. Fix: a
   Metal2 strap joins the two strips of each of these nodes, on a second track below the y strap.

First DRC of the drawn tap_main
   Symptom: 38 errors in four rules (NW.e, M1.d, M2.d, V2.b). Causes and fixes: the well tap
   diffusion came 0.2 um from the end of the NWell and is now 0.4 um in; the Metal1 pads of the
   poly contacts (0.29 um square) were under 0.09 um2 and are now 0.29 by 0.32 um; a strap on a
   single drain strip was a 0.29 um square of Metal2, under 0.144 um2, and is now at least 0.5 um
   long; the Via2 pairs on the output drain straps were 0.11 um apart and are now 0.23 um apart
   on 0.66 um straps.

Off-grid straps
   Symptom: DRC reported Metal2, Via1, Via2 and Metal3 off the 5 nm grid on one inverter. Cause:
   a 0.875 um finger put the middle of the diffusion, where the drain strap sits, on a 2.5 nm
   point. Fix: the strap is placed on the 5 nm grid.

tap_main edges and duty in the drawn fingers
   Symptom: the schematic bench of tap_main (``signoff sim signoff/tap_main.toml tap_main
   --schematic``) missed the 70 ps edge at tt (72.0 ps) and slow (103.4 ps), and met it at fast
   (52.5 ps), with the duty error at 3.3, 3.7 and 7.4 ps. The first extracted layout, at the same
   total widths in fingers, gave 81.2 ps and 46.6 ps at slow. Cause: the kit's model takes a
   single wide finger as much slower than the same width in fingers (at slow, into 200 fF, a
   48 um pmos rose in 91 ps as one finger and in 35 ps as ten). The schematic's 3:1 output stage
   balances a slow single-finger pmos against its nmos, and the drawn fingers do not. Attempts:

   - Attempt 1, drawn at the schematic's widths (output stage in ten fingers): extracted, slow,
     edge 81.2 ps (outp falling), duty error 46.6 ps.
   - Attempt 2, ``ng`` in the schematic and a resize on the fingers (output nmos 16 and 17 um,
     first predriver pmos 9 and 10 um in four fingers, q inverter 2 and 1 um): lumped 170 fF
     bench at slow, edge 60.9 ps and duty error 10.8 ps (59.9 and 5.8 ps with the first
     predriver in two fingers, and 43.5 and 4.6 at tt, 32.3 and 5.0 at fast). The driver bench at
     slow put main's pad edges 18 to 23 ps early and tap_skew at 22.7 ps against 14.6 ps, with
     pulse_width_error unchanged at 18.4 ps, so the resize was not kept.
   - Attempt 3, attempt 2 with the delay won back by a smaller q inverter (1.5 and 0.75 um), a
     narrower mux (0.7 times) or narrower first predrivers (0.78 times): lumped bench at slow,
     duty error 13.0 to 16.5 ps, edges 61 to 66 ps, not taken to the driver bench.

   - Attempt 4, sized on the drawn fingers against the single-finger block's delays in the
     tap_main bench (least-squares fit of eleven widths on the schematic with ``ng`` and a lumped
     140 fF load, then once more with the extracted layout's offset added back): both rows met
     on the extracted layout (edges 45.5, 62.1 and 34.4 ps, duty 2.9, 9.4 and 4.0 ps), but the
     driver bench at slow put main 15 to 27 ps late and tap_skew at 27.3 ps, with the mux at 0.62
     of its old width.
   - Fix: the two resizes bracket the answer, and the difference comes from the clock. In the
     driver bench clk_buf drives the select clocks, and a narrow mux stack follows its slower edge,
     so main's delay there moves about 120 ps for the full mux width while the tap_main bench
     with 45 ps clock edges shows far less. The mux width was set on main's own pad edges in the
     driver bench's setting (main alone, long codes, 1.3 minutes a run), at 0.74 of its old width,
     and the later stages fitted again for equal rising and falling delays. Extracted, main's mean
     pad delay lies -4.0, +0.2 and +1.3 ps from the side taps' mean at slow, tt and fast, and the
     block gives edges of 45.1, 61.7 and 34.1 ps and duty errors of 4.2, 5.5 and 2.3 ps
     (``signoff run signoff/tap_main.toml``).

Mux straps too close to the gate contacts
   Symptom: after the resize, four Metal1 space errors (M1.b) in the mux. Cause: mux fingers of
   0.74 and 0.37 um are too short for the straps' offsets, which put the Via1 pads 15 to 80 nm
   from the gate contact pads. Fix: the pmos straps are moved inside the diffusion, and the nmos
   y strap below it, reached by Metal1 on the y strips.

tap_main duty at the temperature crossings
   Symptom: with the locked limits at five corners, the extracted tap_main missed the duty row at
   slow_cold (10.95 ps against 10), and reached 9.50 ps at fast_hot_low. At slow_cold the y rise
   launched through ck came 6 to 7 ps after the same edge through ckb, and at fast_hot_low the
   outputs rose about 9 ps after they fell. Cause: in the clocked inverters the data devices sat at
   y. The idle input changes half a phase after the select edge, while y is still settling at the
   slow corners, and its change kicked y through the gates of those devices. y crossed vdd/2
   102.4 ps after either clock on the schematic at slow_cold, but 178 ps after ck's rise do fell,
   y (at 0.97 V) dipped by about 0.04 V, and q and mp lost 3.2 and 7.3 ps. In the bench's pattern
   no data change follows the ckb-launched rise. The floorplan was not the cause: the extracted
   block has 0.073 fF from y to ck and 0.019 fF to ckb, the split stayed with both taken out
   (349.1 against 341.5 ps), and the schematic, with no wire, split by 11.1 ps (duty 17.1 ps).
   With de and do changing 100 ps later in the bench, the split fell to 0.3 ps on both. Attempts
   (slow_cold unless said):

   - Attempt 1, clock devices moved to y (data devices at the supplies), schematic: the y rise
     through ck and ckb agreed, but the y fall through ck came 12 ps early (318.4 against
     330.3 ps), because the inner node kept the bit before last, as in tap_side. Duty 22.1 ps.
   - Attempt 2, the inner nodes of attempt 1 joined, so each input is an inverter driving y
     through a pass gate, schematic at the old widths: ck and ckb within 0.6 ps, the same with
     the late data, duty 15.3 ps from rise against fall, delays 35 to 45 ps shorter.
   - Attempt 3, attempt 2 drawn with the deb column at the left end and the dob column beside
     y's: y had 0.76 fF to deb and 1.29 fF to dob, 0.10 fF to ck and 0.22 fF to ckb, and the
     split came back at 2.3 ps. With the halves drawn as mirror images, the couplings agreed
     within 0.06 fF and the split fell under 1 ps, but duty was 11.8 ps. In the driver bench's
     setting (main alone, the other taps as in the clean-clone run), main came 18 to 29 ps early,
     its long-mode pulses 8 ps wide at slow, and tap_skew 38.4 ps at slow.
   - Attempt 4, mux fingers at 0.67 and 0.32 um: main back within 2 ps of the slot, but the pmos
     y strap shorted the inner strap (LVS), and later the nmos y strap gave M2.b and M1.b errors.
     Both y straps now sit outside the diffusion, 0.21 um of Metal2 from the inner strap, reached
     by Metal1 as wide as the strap pads.

   Fix: mux fingers of 0.68 um (pmos) and 0.315 um (nmos), 0.76 and 0.70 of the former, with the
   later stages unchanged. Extracted duty error 3.01, 2.67, 0.84, 4.39 and 4.90 ps at tt, slow,
   fast, slow_cold and fast_hot_low, edge 45.1, 61.6, 34.1, 55.2 and 45.4 ps. The same edge
   through ck and ckb still lies up to 2.8 ps apart at slow_cold, through about 0.7 fF of wire
   from each inverter output to y. Driver bench: tap_skew 7.93, 8.70 and 4.52 ps and
   pulse_width_error 9.56, 9.25 and 4.47 ps at tt, slow and fast (8.49, 8.88, 6.27 and 9.56,
   9.27, 5.43 before).

Drawn clk_buf
-------------

The figures below come from ``signoff sim signoff/clk_buf.toml clk_buf_block --corner C``, one
clk_buf (extracted layout unless a note says otherwise) into the seven latches of the Ib clock,
5 to 8 CPU s a run. Crossings are given as the signed worst on the edge where out rises, then on
the edge where it falls.

Crossing of the extracted clk_buf at slow
   Symptom: the first extracted layout, drawn at the schematic's sizes, missed the 2 ps crossing
   at slow (out's rise 2.09 ps after outb's fall), where the schematic gives -0.63 and +0.86 ps
   in the same bench. Cause: b1 carries 5.0 fF of wire against 3.7 fF on a1, 1.75 fF of it to in
   between the pass gate's interleaved strips, and in coupled 0.79 fF into b2 against 0.19 fF
   into a2, because in ran beside b2's latch crossing only. Fix: in moved between the two
   crossings, then the pass gate pmos and the first inverter's pmos were resized on their fingers.
   Attempts:

   - Attempt 1, schematic sizes, in on the track next to b2's crossing: slow -2.086 and +1.312
     (duty 3.47), tt 0.91 worst (duty 1.18), fast 0.62 worst (duty 0.71).
   - Attempt 2, in moved between the crossings (b2 to in 0.83 fF, a2 to in 0.57 fF): slow -2.003
     and +1.486 (duty 3.54), tt -0.853 and -0.641. Still missed at slow.
   - Two trials for the sensitivities at slow: the pass gate pmos at 2 x 1.40 um gave +1.807 and
     +1.579, the first inverter's pmos at 3 x 1.385 um gave -1.805 and -1.620 (duty 5.17). Both
     together at 2 x 1.325 and 3 x 1.335 um gave +0.584 and -0.778 at slow, +1.074 and -1.207 at
     tt, +1.188 and -0.968 at fast.
   - Attempt 3, kept: pass gate pmos 2 x 1.30 um (2.6 um, from 2.5) and first inverter pmos
     3 x 1.32 um (3.96 um, from 3.86): slow -0.943 and +0.904 (duty 2.69), tt +0.715 and -1.045
     (duty 0.67), fast +0.954 and -0.842 (duty 0.39), repeated by ``signoff run
     signoff/clk_buf.toml``. The remaining spread follows the corner (outb early on out's rise at
     slow, late at tt and fast), which these two widths cannot take out together.

   In the slice's clock-buffer bench the extracted clk_buf gives clk_buf_crossing of 1.251, 1.12
   and 1.11 ps at tt, slow and fast, against 1.43, 1.08 and 1.30 ps with the schematic.

clk_buf crossing at the temperature crossings
   Symptom: with the locked limits at five corners, the extracted clk_buf missed the crossing row at
   slow_cold (2.162 ps against 2, outb 2.16 ps early on out's rise and 1.30 ps early on its fall)
   and reached 1.53 ps at fast_hot_low. Cause: outb came early on both edges at slow_cold, so the
   two paths drift apart with temperature rather than by edge. The pass gate, and the second stage
   that switches on its slow edge, run near their threshold at 1.14 V, so out's path slows at
   cold against outb's inverter path, and a latch of a third of the second stage could not hold
   the two second stages together against that drift. Fix: the latch at about half the second
   stage's pmos and 0.65 of its nmos, the pass gate's second stage weighted to its pmos (2.03
   times its nmos) and the inverter's to its nmos (1.23 times), the first inverter at 0.93 of its
   nmos, and the pass gate at 3.38 and 2.77 um. The widths were fitted on the extracted netlist,
   aiming the crossing at zero at all five corners while the duty error and out's high time in
   the driver's single select pulses stayed at their former values, then drawn. The drawing script now takes its sizes from one table, and the second stages of the
   two paths have sizes of their own, so the two halves are drawn at mirrored places rather than as
   mirror images. Drawn layouts, extracted block bench, crossing at tt, slow, fast, slow_cold and
   fast_hot_low (ps):

   - Before: 1.045, 0.943, 0.954, 2.162, 1.530 (duty up to 3.49 ps at slow_cold).
   - Attempt 1: 1.969, 2.914, 1.159, 2.493, 1.580. Worse at slow.
   - Attempt 2: 0.700, 1.070, 0.599, 0.832, 0.496, but the slice's clk_buf_crossing rose to
     1.29 ps at slow and the driver bench was not yet within its rows.
   - Attempts 3 and 4: 1.048, 1.430, 0.597, 0.894, 0.671 and 0.747, 1.088, 0.621, 0.782, 0.566.
   - Attempt 5: 0.768, 0.908, 0.682, 1.247, 0.486; driver bench at slow tap_skew 9.18 and
     pulse_width_error 9.53 ps (8.88 and 9.27 before), with the former tap_main.
   - Attempt 6: 0.814, 0.875, 0.703, 1.074, 0.509; pulse_width_error 10.07 ps at slow, missed,
     because the slice buffers' duty error at slow shrank and no longer offset the side taps'
     pulse spread.
   - Attempt 7, kept: 0.739, 1.004, 0.648, 1.094, 0.480, duty at most 2.28 ps (slow_cold).
     With the former tap_main the driver bench gave tap_skew 8.59, 9.08 and 6.39 ps and
     pulse_width_error 9.65, 9.35 and 5.49 ps at tt, slow and fast, and the clock bench 252 ps
     of clock_margin at slow (253 before).

   The block is 40.12 by 12.13 um (486.9 um2), 4.1 um longer than before for the wider latch and
   second stages.

Drawn side taps
---------------

The figures below in "schematic" come from our own sizing deck (each block alone into its tap's
segments and 20 fF, as ``benches/tap_side.sp``, against a copy of the former single-finger
block in the same deck), and those in "extracted" from ``signoff run signoff/tap_side.toml``.

Single-finger side taps missed the edge limit
   Symptom: the former single-finger tap_side gave 20-80 % edges of 91 to 100 ps at slow into its
   segments (tap_post2 86 to 96 ps), and 71 ps at tt, against 70 ps. Drawn in fingers at the same
   widths, tap_side came 20 to 31 ps earlier at tt with edges of 65 to 68 ps. Cause: the kit's
   model makes the fingered devices faster, and the single-finger blocks were sized for their
   timing and not for this limit. Fix: wider last stages in 10 and 14 fingers (see below).

Main late in the driver bench before the side taps were drawn
   Symptom: ``signoff sim signoff/orcfirdriver.toml driver --corner slow`` with the single-finger
   side taps as one leaf and the extracted tap_main gave tap_skew 28.96 ps and pulse_width_error
   9.37 ps at slow. main's edges lay 16 to 29 ps after the slot and the side taps' 1 to 14 ps before
   it. Cause: not traced here. The leaf lost the 4 fF of estimated wire between mux and predriver
   that the former schematics carried. Fix: the side taps' delays were aimed 29, 21 and 15 ps later
   than those of the single-finger blocks at slow, tt and fast, measured at the gate-driver
   outputs of the 8-unit segment, so that the pad edges and not only the block's outputs follow.

Delay against edge in the predriver (attempts, schematic)
   - Attempt 1, least-squares fit of the first and last stage widths of each leg (four a leg, ref
     widths in 2, 4 and 6 fingers to start, last stages at 1.8 times): after two steps the delays
     were 3 to 18 ps early against the aim at tt and slow, but the edges stayed at 70 to 80 ps at slow,
     because the fit bought delay with a weaker first stage, whose slow output then set the edge.
   - Attempt 2, last stages in 8 fingers (8 um and 4 um, 12 um and 6 um for tap_post2) and first
     stages at a fanout of about 4: edges 61 to 63 ps at slow, but 14 to 52 ps early.
   - Attempt 3, the delay moved into a single-finger q inverter (0.4 um and 0.2 um): within 5 ps
     of the aim at slow, with each output's rise and fall up to 36 ps apart, then the first
     stages' pmos to nmos ratios set on one-sided trials: duty error 3.2 to 13.5 ps, edges 59.5
     to 61 ps at slow, delays between 27 ps early and 21 ps late against the aim by edge at slow.
     Taken to the layout.

Narrow q nmos as a dog bone
   Symptom: the first drawn tap_side failed DRC (Act.c, Gat.f, Gat.d, M1.d, M1.b) and LVS (the q
   nmos source open). Cause: the kit's PCell draws a finger under 0.3 um as a dog bone, with 0.3 um
   high contacts and a wider gate pitch, and the script assumed the normal pitch and height. Fix:
   the script places such a finger 30 nm to the left and reaches its strips from inside the
   diffusion. A single finger of 0.34 um also fell under the Metal1 minimum area at its drain
   strap, so the pad now covers the whole strip on fingers under 0.4 um.

q inverter sized on the extracted layout
   Symptom: extracted, tap_side came about 45 ps later than its schematic at slow (outp near
   400 ps against 355 ps), and its duty error was 14.3 ps at slow (outn rising 14 ps after its
   fall, through ck). Cause: with a 0.44 um and 0.22 um q inverter, the wire on q and y carried more
   than the gates, and the slow q edge let the two mux halves launch y differently. Attempts
   (extracted, slow): q at 0.64 um and 0.32 um (0.8 um and 0.44 um in tap_post2), delays back
   within 6 ps of the schematic's, duty error 14.1 ps (both y-rising paths 8 to 12 ps late),
   edge 67.0 ps; q nmos at 0.34 um, duty error 5.2 ps and edge 67.0 ps, both rows met at every
   corner. Final figures are in the layout document (drawn tap_side and tap_post2).

Side-tap pulses in the driver bench
   Symptom: with all three tap leaves extracted, ``signoff sim signoff/orcfirdriver.toml driver
   --corner slow`` misses tap_skew and pulse_width_error (10 ps each). With the single-finger side
   taps the same bench gave 28.96 and 9.37 ps, main's edges then lying 16 to 29 ps after the slot.
   Attempts at slow (figures in ps, CPU s of the run):

   - Attempt 1, block as first drawn (tap_side duty error 5.2 ps at slow): tap_skew 23.16,
     pulse_width_error 26.59, main_extreme_slot -15.12 (678 CPU s). main now lies -3.6 to +8.6 ps
     from the slot, so the aim of the delays held. The side-tap pulses were 406 to 412 ps wide in
     long mode, 420 to 423 ps in short mode, and pre1's 373 to 380 ps in short mode.
   - Attempt 2, first predriver ratios moved so that each output rises about 4 ps later and falls
     4 ps earlier (block duty error 13.0 ps at slow, missed): 27.50 and 35.67 (616 CPU s). The
     widths grew by 9 ps, so the direction was wrong.
   - Attempt 3, half of that step the other way (block duty error 9.5 ps at slow, met): 20.89 and
     22.01, main_extreme_slot -14.75 (525 CPU s). Long mode nearly holds (widths 401.5 to 408.2 ps with
     main's, edges -10.7 to +9.3 ps from the slot). In short mode the positive side taps' pulses are 415 to 418 ps
     and pre1's 378 to 385 ps, and the worst edge is post2's rise through do, 20.9 ps early. The same sizes gave 15.00 and
     16.27 at tt (585 CPU s) and 9.04 and 9.39 at fast (576 CPU s), so only fast meets both rows.

   Cause, as far as traced: against the single-finger blocks, every side-tap pulse came about
   10 ps longer in long mode whatever its sign, and in short mode those of positive taps about
   13 ps longer and pre1's 12 ps shorter. The part that follows the sign is each output's rise
   against its fall, and the tap_side duty row bounds it at slow: the single-finger blocks reached
   their pad widths with outn rising 20 ps after its fall at slow, which that row does not allow.
   The part that does not follow the sign was not traced. Over attempts 1 to 3 the pad widths
   moved by about 1.1 ps for each ps by which the outputs' falls (outp) and rises (outn) moved
   against the other edge, in the opposite sense. Bringing the short-mode pulses within 10 ps
   that way needs about 11 ps more of that skew at slow, which puts the duty error near 20 ps
   against its 10 ps row, and still near 16 ps if the 4.8 ps between the same edge through ck and
   through ckb at slow (0.3 ps at tt) were removed. The two rows therefore cannot both be met by the first
   stages' ratios alone.

   The attempts below were run with clk_buf extracted as well (all four drawn blocks), by the driver
   bench's own tap timing (``benches.driver_pulse.timing_rows``, twelve tap runs, about 560 CPU s a
   corner) from a script in the build folder at the trim that tx_logic finds at the corner (zpu
   and zpd 25 and 23 at tt, 45 and 44 at slow, 9 and 11 at fast). That starting point gave 21.10
   and 21.34 ps at slow.

   - Attempt 4, the tap inputs' data devices in seg_select skewed as main's are (the txp half's
     pmos wider and nmos narrower by 5.5 %, the txn half's the other way), which sets a tap's pad
     pulse in the driver and leaves the block's outputs and its duty row alone: tap_skew 15.27 and
     pulse_width_error 11.11 at slow, 11.04 and 8.32 at tt, 8.08 and 3.98 at fast. The positive
     pulses grew and the negative ones shrank by about 12 ps at slow. main was now 3 to 7 ps late
     and post2 2 to 10 ps early at every corner, and main's long-mode pulse 10.6 ps long.
   - Attempt 5, main's skew from 3 to 4.5 %, the q inverters smaller (tap_side 0.61 and 0.325 um,
     tap_post2 0.73 and 0.40 um) to move the side taps later: tap_skew 9.29, pulse_width_error
     11.08 at slow, but tap_post2's duty row went to 10.54 ps at slow. Its first stages at 0.9 of
     their width, tap_side's mp pmos 5 % wider and mn at 0.97, and the tap skew at 6.65 % brought
     both block rows back (duty 7.66 and 7.84 ps at slow) and gave 8.73 and 10.93 at slow, 8.08 and
     8.87 at tt, 6.28 and 5.43 at fast. The two narrowest pulses at slow were pre1's in short mode
     (positive, its 1-unit segment alone, -10.9 ps) and pre2's in long mode (negative, -10.3 ps).
     A skew that moves positive against negative pulses moves these two the other way, and their
     sum stayed at -21 ps.
   - Attempt 6, clk_buf's pass gate pmos at 2.75 um and its first inverter's nmos at 2.6 um, which
     took the slice buffers' duty error at slow from -2.9 to +0.5 ps and lined up every tap's edges
     through de and do: tap_skew 7.50, but pulse_width_error 13.10 at slow, because the clock's
     duty error had been shortening the pulses through de and lengthening those through do, and
     pre1's short-mode pulse through do fell to -13.1 ps. Not kept.
   - Attempt 7, the side taps' last stages 10 % wider with smaller q inverters: tap_skew 12.86,
     pulse_width_error 13.07 at slow. Not kept.
   - Fix: the tap skew differs by weight, 7.55 % for the 1-unit segment (which alone carries a tap
     stored at 0, as pre1 in short mode), 6.2 % for weights 2 and 4 and 6.65 % for 8 and 16. With
     the sizes of attempt 5 it gives tap_skew 8.49, 8.88 and 6.27 ps and pulse_width_error 9.56,
     9.27 and 5.43 ps at tt, slow and fast. The margins are small (0.4 ps of pulse width at tt),
     and the skews are set on the stored sets, so a new set can move a pulse past the row.

Drawn blocks at the temperature crossings
-----------------------------------------

The drawn blocks' locked limits hold their rows at slow_cold (ss, 1.14 V, -20 C) and fast_hot_low
(ff, 1.14 V, 105 C) beside the three corners. Extracted, each block in its own configuration
(``signoff run signoff/NAME.toml``), before and after the two fixes above (tap_main's pass-gate mux
and clk_buf's latch and second stages); tap_side and tap_post2 were not changed. Figures in ps at
tt, slow, fast, slow_cold and fast_hot_low:

.. list-table::
   :header-rows: 1

   * - row (limit)
     - before
     - after
   * - tap_main_edge (70)
     - 45.08, 61.65, 34.08, 55.23, 45.23
     - 45.08, 61.65, 34.08, 55.24, 45.36
   * - tap_main_duty (10)
     - 3.94, 5.18, 2.48, **10.95**, 9.50
     - 3.01, 2.67, 0.84, 4.39, 4.90
   * - tap_side_edge (70)
     - 48.14, 67.93, 35.43, 62.30, 47.04
     - unchanged
   * - tap_side_duty (10)
     - 3.45, 7.84, 3.91, 5.33, 4.60
     - unchanged
   * - clk_buf_block_crossing (2)
     - 1.045, 0.943, 0.954, **2.162**, 1.530
     - 0.739, 1.004, 0.648, 1.094, 0.480
   * - clk_buf_block_duty (10)
     - 0.67, 2.69, 0.39, 3.49, 1.28
     - 0.41, 2.20, 0.42, 2.28, 1.59

tap_main's duty error at the crossings came from the idle mux input kicking y through the data
devices of its clocked inverters while y settled, and clk_buf's crossing from out's pass-gate
path slowing against outb's inverter path at cold. With both fixes in the slice (driver bench,
``signoff sim signoff/orcfirdriver.toml driver --corner C``, all four blocks extracted), tap_skew
is 8.02, 8.79 and 4.61 ps and pulse_width_error 9.65, 9.35 and 4.60 ps at tt, slow and fast
(8.49, 8.88, 6.27 and 9.56, 9.27, 5.43 before), and the slice's clk_buf_crossing is 0.878, 1.254
and 0.978 ps (1.251, 1.12 and 1.11 before). tap_side keeps the clocked-inverter mux, and about
5 ps of its 7.84 ps duty error at slow comes from the same kick that tap_main had. Changing it
would move every side tap in the slice, so it was left as it is.

Drawn selects
-------------

The five selects are drawn as two mirrored halves about a shared vdd rail, txn below and txp
above, so that xp and xn see the same wiring. Figures here are from the extracted layout
(``signoff run`` on a copy of the output stage's configuration narrowed to the selects, with
``--only drc,lvs,pex``). No bench was run on them.

Stack nodes shorted to vdd and vss
   Symptom: the first LVS of seg_select1 found 12 nets against 20, with tph, tnl, mph and mnl
   missing and six extra source/drain terminals on each supply. Cause: every device had its even
   strips run into its rail, and in the select devices those strips are the stack nodes. Fix:
   only the data devices and the gate driver reach the rails.

Metal2 minimum area at the xp gate contact
   Symptom: DRC M2.d at the contact that takes xp down to the gate driver's poly. Cause: the via
   stack there has only its own 0.29 um square of Metal2. Fix: a 0.29 by 0.52 um Metal2 pad.

xp and xn load of the drawn wiring
   The schematics carried 0.2 fF on xp and xn. As first drawn, with the xp straps at 0.71 um into
   the select diffusions and running on over main's data devices to a Metal3 column before the
   gate driver, the extracted wiring on each was 5.26, 5.48, 7.39, 8.97 and 14.64 fF for weights
   1, 2, 4, 8 and 16 (couplings included). At weight 16, 8.7 fF of it was coupling to the stack
   nodes (tph, mph, tnl, mnl). Attempts:

   - The Metal3 column moved between the two select devices, and xp taken to the gate driver on a
     channel track: 4.87, 5.12, 7.34, 8.76 and 14.56 fF.
   - Then the xp straps moved to 0.2 um from the far edge of the select diffusions, away from the
     stack node straps: 4.67, 4.84, 6.90, 7.99 and 12.97 fF. Kept.

   gp and gn carry 1.20 to 3.51 fF inside the cell, and the txp and txn figures agree to 0.01 fF.
   The driver's tap timing has not been run on the drawn selects.

Sign-off time
-------------

Impedance sweep under mismatch
   Symptom: in a mismatch sample the zcal bench took 400 to 1100 s against about 110 s at a plain
   corner, because the two 64-point trim sweeps of the impedance deck fell back to dynamic gmin
   stepping at 44 to 124 of their 128 points. Cause: the mismatch of the seg_select inverters that
   make cpu[k] from zpu[k]. Only a step that sets a pull-up trim bit above bit 0 failed, and Newton
   did not converge from the previous code in any number of iterations (itl2=1000 still failed in a
   40-inverter test deck), so it is a limit cycle and not a slow approach. itl2, abstol, vntol,
   gmin, rshunt, nodedamping, KLU, Gray-code order and half-step ramps did not help, and source
   stepping was five times slower. Fix: the sweep is driven by a table of bit levels, and a step
   that sets a bit above bit 0 first stops with every changing bit 3/4 of the way (95 points a sweep,
   only the 64 code points read). The largest change of any of the 4 x 64 impedances at tt and in two
   samples was 5e-6 Ohm. tt with two samples went from 1236 to 451 CPU-s.

Operating point of the tap edge decks
   Symptom: each tap edge run of the driver and model benches spent 16 s of its 139 s in the
   operating point, where direct Newton failed and dynamic gmin stepping took 462 iterations.
   Fix: the deck goes straight to source stepping (noopiter, gminsteps=0), 94 to 116 iterations and
   5 s at tt, slow and fast. All 72 figures of the driver bench at tt were unchanged to the printed
   digits. The transient (1079 points, all at the 10 ps largest step) was not cut, because a 20 ps
   step moved the crossings by 1.7 to 3.2 ps and shorter records move the settled level.

Ladder pulse step
   The ladder pulse of the long channel runs at a 1 ps largest step (274 CPU-s). A 5 ps step took 53
   CPU-s but moved the ladder pulse error from 2.290 to 2.375 %, and a 2 ps step 142 CPU-s for 2.300 %,
   so the step stays at 1 ps.

Time points of the lane
   Over the first 50 bits at tt, on our own copy of the lane deck, the default took 3770 time points
   with 477 rejected and 13101 iterations. trtol=14 gave 3002 points, 86 rejected and 10743
   iterations (13 % less CPU), trtol=25 2893, 30 and 10450, both with the far end within 1.2 mV of
   the default. xmu=0.3 moved the far end by 63 mV. The lane deck now runs at trtol=14.

Whole CI against its 30-minute aim (three attempts)
   Symptom: ``.ci/run`` took 69.7 minutes of wall time on 8 cores before the short-channel lane,
   the logic flow and the model's planted fault were added, which cost about 75, 23 and 40
   CPU-minutes more. Attempts: (1) the impedance sweeps under mismatch and the tap-edge operating
   point above, which took the 8 zcal samples from 394 to 1127 s each to a few minutes; (2) the
   tests and the drawn block's sign-off run beside the slice's sign-off instead of before and after
   it; (3) trtol at twice its default in the lane, and the benches listed longest first. The run
   after all three took 82.7 minutes (clean clone, exit 0), its last 12 minutes beside a release
   run. Cause: signoff starts its jobs in the order of the locked rows, so the long lanes (28 to 30
   CPU-minutes a corner) started 16 minutes in and the short lanes 30 to 35 minutes in, whatever
   the order of the benches, and the three faults then ran one after another for 17 minutes, the
   model's fault rerunning the model bench at every corner. The aim stays unmet and stands in the
   pending list. Getting there needs a lane of about a third of today's cost (fewer devices in the
   driver, finding L4) more than any setting.

Whole CI after the lane's cost (clean clone)
   One run of ``.ci/run`` on a clean clone (empty HOME, CI=true, the shared folder beside it read
   only) exited 0 after 44.1 minutes on 8 cores, with nothing else on the machine. Both
   configurations ended SIGNOFF PASS. ``make test`` (454 tests) took 6.1 minutes beside the
   sign-off. The spec check of the slice took 2043 s and its faults 589 s. Its runs, in minutes from
   the start of ``.ci/run`` (the start is the run folder's first file, the end its log), with the
   CPU seconds that each bench prints (the lane's figure is its transient alone):

   ======================  =====  =====  =====  ======
   run                     start  end    wall   cpu_s
   ======================  =====  =====  =====  ======
   lane tt                 3.8    24.3   20.4   809
   lane slow               3.8    24.2   20.3   784
   lane fast               3.8    25.9   22.1   881
   lane_short tt, slow     3.8    17.8   14.0   653, 635
   lane_short fast         3.8    19.7   15.8   725
   flow                    3.8    13.0   9.2
   driver tt               3.8    16.9   13.1   952
   driver slow             13.0   27.0   14.0   892
   driver fast             16.9   30.7   13.7   897
   model tt, slow          17.8   26.6   8.8    784, 414
   model fast              19.7   26.6   6.9    416
   zcal, 3 corners         24.2   27.2   2.5
   zcal, 8 samples at tt   25.9   30.4   2.3
   clock, 3 corners        28.9   34.2   5.3    279 to 301
   logic                   29.3   30.7   1.4    190
   faults (three)          34.3   44.0   9.7
   ======================  =====  =====  =====  ======

   The first 3.8 minutes are pip, the build (ladders and the tap_main GDS) and signoff's own set-up
   before its first run. The long lanes run 20 to 22 minutes each against about 17 with fewer
   runs beside them, because the driver and model benches and the lane's own model step each run two
   simulations at once, so the load stays near 12 on 8 cores for the first 20 minutes. In the
   fault check the logic fault took 1.5 minutes, and the model fault ran the model bench at tt and
   slow together and at fast after slow, 9.7 minutes in all (805, 463 and 385 CPU-s). The aim of
   30 minutes stays unmet. The attempts since the 82.7-minute run were the lanes first in the locked
   rows (finding D3), static code inversions once and the damped ladder (fewer iterations in every
   lane), the shorter run-in, the reference fault on an operating point of its own, and the
   lane's operating point from a 100 ns ramp (a fourth to a fifth of each long lane's CPU time at
   slow and fast). A run of an earlier commit, before the new comparator, the driver's tap-timing
   skews and the lane's ramp, took 34.6 minutes (its sign-off failed on a pending row that had
   been met). Its runs were not timed one by one, so that difference is not explained here. What
   would reach 30 minutes is less CPU time in all. The figures that the
   benches print add up to about 9900 CPU-s (the lanes' transients, the driver, model, clock and
   logic benches), without the lanes' set-up and model steps, the zcal bench, the flow and the
   tests, while 8 cores give about 7900 CPU-s in the 16.5 minutes left after build and faults.

Whole CI with training (clean clone)
   One run of ``.ci/run`` on a clean clone (empty HOME, CI=true, the shared folder beside it read
   only) exited 0 after 43.4 minutes on 8 cores, with nothing else on the machine. All three
   configurations ended SIGNOFF PASS, and ``make test`` (631 tests) took 7.7 minutes beside the
   sign-off. The slice's spec check took 2138 s and its four faults 456 s. Its runs, in minutes
   from the start of ``.ci/run``, with the CPU seconds that each bench prints (a lane's figure
   is its transient alone):

   ======================  =====  =====  =====  ======
   run                     start  end    wall   cpu_s
   ======================  =====  =====  =====  ======
   lane_trained slow       0.2    19.0   18.8   753
   lane tt                 3.5    25.3   21.9   749
   lane slow               3.5    26.1   22.7   732
   lane fast               3.5    27.9   24.4   824
   lane_short tt, slow     3.5    19.1   15.6   588, 570
   lane_short fast         3.5    20.5   17.0   628
   flow                    3.5    31.1   27.6
   driver tt               3.5    13.0   9.5    898
   driver slow             13.0   21.9   8.9    844
   driver fast             19.0   30.3   11.3   898
   model tt                19.1   31.6   12.4   848
   model slow, fast        20.5   26.2   4.3    488, 418
   zcal, 3 corners         24.9   28.0   2.5
   zcal, 8 samples at tt   26.2   31.1   1.9
   clock, 3 corners        29.6   35.8   5.5    287 to 316
   logic                   30.5   31.7   1.2    237
   faults (four)           35.8   43.4   7.6
   ======================  =====  =====  =====  ======

   The trained lane's configuration needs no set-up of signoff's own beyond its one bench, so it
   starts 3.3 minutes before the slice's runs. The long lanes at tt and fast no longer run the
   model's tap edges after their transient (the agreement row is judged at slow alone), the two
   comparator searches of every calibration run side by side, and every tap's edges are
   simulated at once, so the model fault ran its three corners in 7.5 minutes against 9.7. The
   flow of the logic with the preset tables (794 flip-flops against 206) now takes 27.6 minutes
   with its two threads under load and ends after the lanes. The CPU time of the spec check is
   the limit. The runs add up to about 16000 CPU-s (the printed figures, the lanes' set-up and
   agreement steps, the zcal bench, the flow at about 2000 CPU-s and the tests, which are
   estimates where a run prints no figure), while 8 cores give about 15500 CPU-s in the 32
   minutes between the set-up and the faults. The 30-minute aim stays unmet.

Whole CI with the drawn tap path (clean clone)
   One run of ``.ci/run`` on a clean clone (empty HOME, CI=true, the shared folder beside it read
   only) exited 0 after 38.2 minutes on 8 cores, with nothing else on the machine. All five
   configurations ended SIGNOFF PASS, and ``make test`` (651 tests) took 5.8 minutes beside the
   sign-off. The slice's spec check took 1995 s and its four faults 285 s. Its runs, in minutes
   from the start of ``.ci/run``, with the CPU seconds that each bench prints:

   ======================  =====  =====  =====  ======
   run                     start  end    wall   cpu_s
   ======================  =====  =====  =====  ======
   lane_trained slow       0.3    16.0   15.7   650
   lane tt                 3.0    21.3   18.3   651
   lane slow               3.0    22.8   19.8   635
   lane fast               3.0    23.1   20.1   694
   lane_short tt, slow     3.0    16.4   13.4   508, 491
   lane_short fast         3.0    17.0   14.0   546
   flow                    3.0    26.0   23.0
   driver tt               3.0    10.1   7.1    703
   driver slow             10.1   16.1   5.9    631
   driver fast             15.8   25.7   9.9    763
   model tt                16.1   24.3   8.2    602
   model slow, fast        16.4   20.2   3.2    352, 373
   zcal, 3 corners         19.3   22.4   1.6
   zcal, 8 samples at tt   21.3   25.1   1.5
   clock, 3 corners        24.1   33.4   9.1    387 to 523
   logic                   24.5   25.5   1.0    193
   faults (four)           33.5   38.2   4.7
   ======================  =====  =====  =====  ======

   Against the run before the side taps and clk_buf were drawn, the lanes took about 14 % less CPU
   time and the driver bench about 21 % less, while the clock benches took 35 to 65 % more, because
   their tap_retimer holds the extracted tap leaves and all six clk_buf in fingers. The clock
   benches start late, in the order of the locked rows, and now set the end of the spec check.
   The faults took 4.7 minutes against 7.6, the model fault's three corners 4.6 minutes. The
   30-minute aim stays unmet. What would reach it is still less CPU time in all (the lane, the
   flow and the clock benches).

Whole CI with the drawn tap path at the temperature crossings (clean clone)
   Symptom: on 8 cores about 1.5 times slower per CPU-second than this machine, a clean-clone
   ``.ci/run`` failed after 69 minutes, because the clock bench at slow ran past its 15-minute
   time-out while five sign-off runs, the tests and the model bench's tap runs shared the cores
   at a load of 13 to 28. Cause: every run started at the same priority, and the time-outs had
   been set near each bench's wall time on this machine. Fix: ``.ci/run`` starts the slice's and
   the trained lane's sign-off at normal priority, so the seven lanes and the flow take a core
   each, and runs the tests and the drawn blocks' configurations at nice 19. Within the slice's
   sign-off the driver, model, zcal, clock and logic benches run at nice 19 as well. Every bench's time-out is at least three
   times its wall time below (90 minutes for the lanes, driver, model and flow, 60 for the clock,
   zcal and logic benches). These times are benchmark figures, printed at the end of each run,
   and gate nothing.

   One run of ``.ci/run`` on a clean clone (empty HOME, CI=true) exited 0 after 39.3 minutes on
   8 cores, with nothing else on the machine. All five configurations ended SIGNOFF PASS. The
   slice's spec check took 2055 s and its four faults 289 s, and ``make test`` (654 tests) ended
   23.5 minutes in at nice 19. The drawn blocks' configurations (five corners each) ended 0.9
   (clk_buf), 2.1 (tap_side) and 2.3 (tap_main) minutes after the sign-off started. The slice's
   runs, in minutes from the start of ``.ci/run`` (the start is the run folder's first file, the
   end its log), with the CPU seconds that each bench prints (a lane's figure is its transient
   alone):

   ======================  =====  =====  =====  ======
   run                     start  end    wall   cpu_s
   ======================  =====  =====  =====  ======
   lane_trained slow       0.3    13.4   13.2   663
   lane tt                 2.7    16.3   13.7   686
   lane slow               2.7    17.0   14.3   682
   lane fast               2.7    17.0   14.3   720
   lane_short tt           2.7    14.0   11.4   549
   lane_short slow         2.7    13.5   10.8   525
   lane_short fast         2.7    14.5   11.8   577
   flow                    2.6    16.5   13.9
   driver tt               2.7    26.4   23.7   780
   driver slow             13.5   27.0   13.5   772
   driver fast             14.0   27.7   13.7   812
   model tt                14.5   26.7   12.2   645
   model slow              16.3   21.7   5.3    373
   model fast              16.5   21.6   5.1    377
   zcal, 3 corners         17.0   23.2   3.4
   zcal, 8 samples at tt   20.4   26.2   2.9
   clock tt                25.3   32.4   7.0    390
   clock slow              25.7   34.5   8.7    500
   clock fast              25.9   33.6   7.7    439
   logic                   26.4   27.2   0.9    151
   faults (four)           34.5   39.3   4.8
   ======================  =====  =====  =====  ======

   The zcal rows give the longest single run of each group. The longest wall time is the driver
   at tt, 23.7 minutes against its 90, because it runs at nice 19 behind the lanes until they
   end at 17 minutes. On an otherwise idle machine the slow long lane alone took
   666.6 CPU-s for its 169 bits (3.94 a bit) and 12.2 minutes of wall time (``signoff sim
   signoff/orcfirdriver.toml lane --corner slow -j 1``, same commit), against 682 in this run, so
   a lane run elsewhere can be compared with both. The 30-minute aim stays unmet. The lanes and the flow end by 17 minutes, and the rest of
   the spec check is the driver, model and clock benches, which start as cores free up, followed
   by the faults.

Whole CI with the preset families (clean clone)
   One run of ``.ci/run`` on a clean clone (empty HOME, CI=true) exited 0 after 54.7 minutes on
   8 cores, with nothing else on the machine. All five configurations ended SIGNOFF PASS with
   every design figure as in the run above to the printed digits. The slice's spec check took
   2823 s and its five faults 459 s, and ``make test`` (726 tests) ended 32.8 minutes in at nice
   19. The runs that moved, in minutes from the start of ``.ci/run``:

   ======================  =====  =====  =====  ======
   run                     start  end    wall   cpu_s
   ======================  =====  =====  =====  ======
   lane_trained slow       0.3    19.1   18.9   866
   lane tt                 2.7    21.8   19.1   919
   lane slow               2.7    22.1   19.4   901
   lane fast               2.7    22.8   20.1   982
   lane_short tt           2.7    18.6   15.9   746
   lane_short slow         2.7    17.9   15.2   710
   lane_short fast         2.7    19.8   17.1   817
   flow                    2.7    21.4   18.8
   driver tt               2.7    36.1   33.4   1059
   driver slow             17.9   37.0   19.1   1073
   driver fast             18.6   38.0   19.4   1184
   model tt                19.8   37.5   17.7   908
   model slow              21.4   28.3   6.9    498
   model fast              21.8   28.5   6.7    513
   clock slow              34.7   47.3   12.6   719
   logic                   35.8   37.2   1.4    256
   faults (five)           47.3   54.7   7.4
   ======================  =====  =====  =====  ======

   The lanes did the same work as before (the same figures and time points) but took 26 to 36 %
   more CPU-s, at a load of up to 25 while the tests, the driver and the model ran at nice 19
   beside them. A process on a loaded machine is charged more CPU time for the same work, and we
   did not measure how much of the rise that explains. The model bench at tt grew from 645 to
   908 CPU-s, of which the eight presets' figures and three-phase counts of both modes are a
   part. The driver at tt took 33.4 minutes of wall time against its 90-minute time-out, under
   three times its wall time, so its time-out is now 120 minutes. Every other time-out is still
   at least three times its wall time. The 30-minute aim stays unmet.

Out-of-reach records written as text
   Symptom: the sign-off spec check reported each out_of_reach row as an error ("there is no file").
   Cause: out_of_reach names the files that record the three attempts, not the attempts themselves.
   Fix: one short record a file in signoff/attempts, named from the rows. Which rows are out of
   reach is now decided in the locked limits, which carry none, so the records are gone and the
   attempts stay in these notes.

Pending row met
   Symptom: the first CI run after the locked rows came in failed with "nothing fails under the
   pending row orcfirdriver:spec:tap_skew: remove the row". Cause: the new clk_buf had brought
   tap_skew under 10 ps at every corner (9.99 ps at slow) while its row still stood in the
   pending list. Fix: a row leaves the pending list in the same change that meets it.

Faults aimed at the shortest bench
   A fault reruns its row at every corner after every other check. The reference fault moved only
   the two taps of zq_vref but was caught by zcal_pullup, which reran the whole zcal bench (two
   impedance sweeps, the search and the offset trials, 100 to 160 s of wall time a corner). The
   zq_vref bench, one operating point of the string, now carries it with the row zq_vref_level,
   and decides it in under a second. The seg_select fault stays on short_eye_model: the
   specification asks for one circuit fault that moves a row of the model, and the model bench is
   the shortest bench with such a row. A bench of seg_select alone caught the same patch in an
   operating point (1140 mV of error at slow) and was taken out again for that reason. The logic
   fault reruns the logic bench once, and the layout fault tap_main's lvs in its own
   configuration.

Logic flow
----------

Clock tree builder crashes on the cal_ck output
   Symptom: with no buffer on the cal_ck output port, clock_tree_synthesis stopped with signal
   11 in TritonCTS::separateMacroRegSinks. Cause: an inverter then drives cal_ck and nothing
   else, and CTS looks for the first sink behind every inverter of a clock net. Fix: the flow
   keeps the port buffers that buffer_ports inserts on word_clock and cal_ck (flow/port_buffers.tcl).

No word-clock tree
   Symptom: the first run had no tree behind the word clock; the kit buffer after the divider
   drove all 206 word-clock registers, 1.4 ns at slow, and CTS logged CTS-0105 ("already has clock
   buffer output88"). Cause: CTS skips a clock net that carries a buffer the resizer inserted,
   and buffer_ports had put one on the word_clock output on the same net. Fix: the two clock port
   buffers are held at their size through placement (set_dont_touch) and handed to CTS as netlist
   cells (flow/pre_cts.tcl), after which CTS builds a 48-buffer tree for the word clock.

Timing-driven global placement aborts
   Symptom: the first run stopped in 3_3_place_gp with an assertion in OpenSTA's
   RequiredCmp::requiredsSave (two threads). Fix: GPL_TIMING_DRIVEN = 0; the block is small and
   timing is repaired after the tree.

cal_ck enable one word-clock tree too late
   Symptom: after the tree, setup slack of -1.8 ns at slow from seq.cal_en to the cal_ck gate's
   enable register, which samples on the falling ck312 edge 1.6 ns after the word clock rises.
   Cause: cal_en leaves a word-clock register, behind the divider and the whole word-clock tree
   (about 1.2 ns later than ck312 at the registers at slow). The same register also read the
   word clock itself as data. Fix (function unchanged, logic bench passes): tx_seq gives cal_en's
   next value, tx_calck takes it on the falling ck312 edge while the word clock is low and passes
   it on at the edge where cal_en was taken before, and tx_calck and the byte select read the
   divider through their own buffer instead of the word clock.

Setup repair strings buffer chains into real paths
   Symptom: after the post-CTS repair, check_word to the checker's expect_state carried up to 45
   buffers (sg13g2_buf_1, named rebuffer*) in series, -2.68 ns at slow timed with that corner
   alone. Cause: with both corners in one session, OpenSTA mixes the word clock's latency between
   them (a slow launch against a fast capture in the same check), so repair_timing chases paths
   that are not late, and check_word to error_count was then really late by over 1 ns, so
   rebuffering isolated the checker's other loads behind ever longer chains. Fix: the flow bench
   times each corner in a session of its own (flow/corner_report.tcl), and once the checker's
   error count was shortened (below) the stock move sequence, rebuffering included, no longer
   strung chains. A run without the buffer move (SETUP_MOVE_SEQUENCE unbuffer, sizeup, swap,
   clone, split) left the cal_out paths at -0.60 ns, because the platform's MATCH_CELL_FOOTPRINT
   forbids sizing the weak gates up.

Checker error count a word clock too long at slow
   Symptom: check_word to prbs.error_count at -1.50 ns (slow, timed alone, after the tree), 24
   cells deep. Cause: popcount was written as a chain of 16 adds, and the saturation compared
   against 0xffff - error_count in series with the add. Fix (function unchanged): popcount as a
   tree of 2-, 3-, 4- and 5-bit sums (checked against $countones on all 65536 words), and the
   saturation taken from the carry of one 17-bit add.

Word-clock tree crossing back to ck312
   Symptom: at slow, timed alone after the tree, the paths from word-clock registers to the
   gearbox's byte registers on ck312 missed by up to 0.37 ns (regs.ctrl[3], the PRBS pattern,
   through the generator to gearbox.d[7]), and the divider to calck.armed by 0.32 ns. Cause: the
   word clock reaches its registers about 1.3 ns after ck312 (the divider, its buffer and a
   five-level tree under the kit's fanout limit of 8) and the crossing has one ck312 period; the
   divider's output also fed the byte select and tx_calck through a fanout tree of its own.
   Fix: the byte select, tx_calck and the word clock each take the divider through their own
   kit buffer.

Generated clock on a kit inverter
   Symptom: with the word clock driven by a kit inverter (sg13g2_inv_4) from a divider reset to
   0, clock_tree_synthesis stopped with signal 11 in sta::Sta::checkFanoutPreamble. Cause: the
   flow's repair_clock_inverters clones an inverter that drives clock pins next to its loads and
   removes it, and the generated clock was defined on its pin. Fix: a kit buffer, as before.

flow_setup_slow attempts (worst setup slack at slow with 5 % derate, at least 0 ns, met at the fourth)
   1. Stock settings with the corners, tree and port fixes above, the cal_ck enable armed early,
      check_word budgeted at 2 ns: -2.68 ns (check_word to the checker, behind a chain of 45
      buffers that rebuffering strung in).
   2. Repair without rebuffering, popcount as a tree and the saturation from the carry: -0.69 ns
      (check_word to error_count) at the tree stage; the core-side inputs then got the 1 ns of the
      core word, and the byte select and tx_calck their own divider buffers.
   3. tx_zcal with the late select of cal_out, full flow through
      ``signoff sim signoff/orcfirdriver.toml flow``: route_violations 0, setup slow -0.60 ns,
      hold slow 0.32, setup fast 0.43, hold fast 0.10. The miss is cal_out to zcal.trial_bit and
      zcal.zpu: the comparator's 2 ns after the cal_ck rise leave about 1.7 ns to the next word
      clock at slow, and the decision logic (five gates of drive 1, slews up to 0.6 ns) takes
      2.2 ns. The platform's MATCH_CELL_FOOTPRINT keeps repair_timing from sizing those gates up.
      The word clock to ck312 crossing into the gearbox stands at -0.01 ns.
   4. The same with the stock repair move sequence (rebuffering again allowed):
      route_violations 0, setup slow 0.05 ns, hold slow 0.32, setup fast 0.69, hold fast 0.10,
      every row met. 18 minutes of wall time, 23 CPU minutes with two threads; detailed routing
      took 622 s of the flow's 981 s.

Word-clock tree deeper with the training registers
   Symptom: the first flow run of the logic with tx_train (759 word-clock registers against 206,
   84,391 um2 placed at 32 %) routed clean, but setup slack at slow was -0.55 ns. Every path into
   the gearbox's byte registers on ck312 missed: regs.ctrl[3] (the PRBS pattern) through the
   generator by 0.55 ns, prbs.state by 0.33 ns and the core word port by 0.35 ns. Hold slow 0.31,
   setup fast 0.74 and hold fast 0.10 ns were met. Cause: CTS built the word clock from 184
   buffers in seven levels, so the word clock reached its registers 1.95 ns after ck312 at slow
   against about 1.3 ns before, and the crossing into the gearbox has one ck312 period (3.2 ns)
   with the generator's logic in it. Fix (function unchanged, logic bench passes): tx_logic
   registers the line word on the word clock ahead of the gearbox, so the crossing starts at a
   register. This costs 16 flip-flops and one word clock more from the core word to the line.
   The run took 1272 s of wall time and 2324 CPU-s with two threads, detailed routing 904 s of
   them.

flow_setup_slow attempts on the logic with tx_train (at least 0 ns, met at the second)
   1. Stand-in preset tables, line word straight into the gearbox, ``signoff sim
      signoff/orcfirdriver.toml flow``: route_violations 0, setup slow -0.55 ns, hold slow 0.31,
      setup fast 0.74, hold fast 0.10 (above).
   2. Line word registered ahead of the gearbox, the preset-0 loads of a time-out or a mode
      change selected behind the table's multiplexer, the tables of the first
      ``model/presets.json``: route_violations 0, setup slow 0.11 ns (divider to calck.armed),
      hold slow 0.31, setup fast 0.84, hold fast 0.10, every row met. 1022 s of wall time and
      1855 CPU-s with two threads; detailed routing took 747 s. A run of the second design with
      the stand-in tables was stopped in clock tree synthesis to run this one.

Checker input the worst path once the comparator was registered
   Symptom: the first ``make flow`` run with cal_out and cal_valid registered in tx_zcal and
   word_phase from a flop of its own gave 0 route violations, hold 0.31 and 0.09 ns and setup
   1.06 ns at fast, but setup -0.11 ns at slow, from check_word[0] to
   ``prbs.error_count[7]``. The word_phase path to ``calck.armed`` had 0.61 ns and the comparator
   registers 1.55 ns. Cause: the check_word inputs enter the checker with 1 ns of input delay
   after the word clock's mean arrival, and the compare, popcount, bad-word test and saturating
   add take about 5.1 ns at slow, so the path has almost no room in the 6.4 ns word clock. Earlier
   runs had the comparator path below it, and this placement put it 0.11 ns late. Fix (the
   checker only sees its words one word clock later): tx_logic registers check_word on the word
   clock ahead of the checker. The next run gave setup 0.26 ns at slow (TABLE_INDEX to reg_rdata)
   and the checker path 0.65 ns. Both runs took about 11 minutes of wall time and 1205 to 1250
   CPU-s with two threads.

Training presets and counts
---------------------------

Window level drifting away
   Symptom: the first run of ``make presets`` gave the stored long set a window eye of -60.8
   mVppd at tt and widths of 0.001 to 0.005 UI at most corners, below the peak-distortion eye of
   the same edges (154.6 mVppd without crosstalk), which no pattern can be. Cause: each tap's
   simulated rising and falling responses settle 0.1 to 0.5 mV apart at the far end (the full
   sets of both modes, every corner), and the superposition holds both at their last value, so
   the level moved by that much at every pair of transitions, about 1000 pairs over the 4200
   bits. Fix: the count model scales each tap's rise and fall to the mean of their settled
   levels before it superposes the window (``counts.balanced``). The stored long set then gave
   100.0, 117.7 and 148.6 mVppd at tt, slow and fast, above its peak-distortion eye at each.
   The lane comparison superposes 180 bits the same way and was not changed.

Threshold above every half eye
   Symptom: with th at the largest half window eye of a mode's presets over the corners plus
   5 sigma (95 mV long, 384 mV short, on the sets stored before the codes were solved again),
   the stored long set counted 1198 bits at tt and its failing count was 4096, and two of four
   short presets counted 4096 or 4095 at some corner, so those counts no longer ranked.
   Cause: the fast corner's eye is the largest, and a threshold above it takes in most of the
   bits of the tt and slow windows and every bit of the window scaled to the limit eye. Fix: th
   is the smallest whole mV at which every preset counts at least one bit at every corner
   (69 and 358 mV on the same sets), which put the long failing count at 3909.

Count run stopped on its own table
   Symptom: the first ``make counts`` after the presets were generated again stopped after
   ``signoff sim`` with every model row unmeasured, because each run raised on the committed
   count table, which still held one long preset against two. Cause: the bench must refuse a
   table of another length, and the table can only be written from the bench's own counts.
   Fix: each model run writes its counts into its run folder before it reads the table, and
   ``make counts`` goes on past signoff's verdict to ``benches/make_counts.py``, which fails
   when a corner's run left no counts.

Stored set and preset table waiting on each other
   Symptom: after the drawn tap_main and clk_buf changed, ``make codes`` settled on a new long set
   (-2, -6, +53, -15, -8 in place of -2, -6, +52, -15, -9; short unchanged) but stopped in
   ``make rtl_codes``, because the committed preset table's preset 0 was the former set, and
   ``make presets`` then stopped because tx_logic still loaded the former set. Cause: one command
   wrote both includes of tx_regs, and each refused the other's stale file. Fix: ``make codes``
   writes only the stored sets' include (``python3 -m model.codes_rtl --codes-only``), and
   ``make presets`` writes the preset table's include once it has solved the table on the new
   sets.

Short-mode failing count
   Symptom: the failing count of short mode was 12288, every bit at all three instants, so
   train_fail could never be set in short mode. Cause: the short limit eye (250 mVppd) is far
   below the window eye of every short preset (311 to 807 mVppd over the eight presets and three
   corners), so a ranking threshold that gives every short preset a count (327 mV) lies above
   every margin of preset 0's slow window scaled to 250 mVppd. No threshold and noise of a few mV
   rms can meet both rules. Fix: the ranking count only ranks, and training ends with a verify
   request for the kept preset at half the limit eye (30 mV long, 125 mV short). Its count is
   held against the count of the window scaled to the limit eye at the same threshold, 49
   (long) and 650 (short) in the ``make presets`` run with the verify step (900 CPU-s, model,
   4096-bit window at three instants). Every preset at every corner verifies at 0 to 2 counts
   in that run, so around the model's tables train_fail is run by the bench's moved verify
   counts in both modes (fail, fail_edge and the verify_fail cases).

Ten simulations at once in make presets
   Symptom: ``make presets`` with the four families started ten ngspice runs at a time, the five
   taps of both modes, above the six cores it was given beside other runs. Cause: the tap edges
   of both modes were simulated at once, as the model bench does. Fix: ``make presets``
   simulates the modes one after the other, and ``make counts`` sets ``MODEL_MODE_JOBS=1`` for
   its model runs. Sign-off keeps both modes at once, because the model bench runs at the
   lowest priority there. ``make presets`` took 958 CPU-s and ``make counts`` 1024.

Short count at a flat eye's side instant
   Symptom: short preset 6 counts 1469 at tt but 8 at slow and 7 at fast, while its window eye
   is 719, 706 and 767 mVppd. Cause: the short eye is flat over tens of ps, so a fraction of a
   mV of height moves the best instant by up to 25 ps (158 against 182 ps), and the early
   instant 0.1 UI before it then lands on the rising edges. That instant alone gives the 1469.
   It follows from the count's definition and was left as it is. It does not change the kind of
   set that short mode keeps (family 3 or 4 at every corner, each within 0.003 UI of the mode's
   largest timing margin).

Far end held against a late answer
   Symptom: with the first bench far end, a late answer after a time-out could lock the
   handshake of the new run. Cause: the bench far end held bc_valid until it saw bc_req low, but the new run's
   request stayed high waiting for its own tag, so neither side moved. Fix: the bench far end
   holds an answer to a request that was already withdrawn for its release time only, and
   counts a request that rises meanwhile from its own rise. The datasheet states this as a duty
   of the far end.

Fault patch moved by the tag check
   Symptom: ``tests/faults/tx_train_largest_count.patch`` applied with a fuzz of 1, three lines
   away from its stored place. Cause: the tag check added lines to tx_train above the compare
   and replaced the context line below it. Fix: the patch was made again on the tagged
   tx_train, so it applies exactly.

Preset run stopped by an RTL change under it
   Symptom: the first ``make presets`` with the verify fields stopped at slow, after the tt tap
   runs (347 CPU-s), with iverilog errors in ``tb_logic_run``. Cause: each corner's set-up runs
   tx_logic from the tree's own RTL, and the training logic and its preset include were changed
   while the run went on. Fix: the run was made again from a copy of the tree at the last commit
   with only the model's generators changed, and its ``model/presets.json`` was taken back.

Verify case on a preset 0 that ranks first
   Symptom: the first verify fail cases failed their second-verify check on the stand-in tables
   at tt (short) and fast (long). Cause: preset 0 had the smallest count there, so a failed
   verify of the kept preset is already preset 0's and no second verify follows. Fix: where
   preset 0 ranks first, the case moves its count one above the next smallest, so that every
   verify fail case verifies preset 0 second. Python's expected picks follow the same move.

Fault patches made again on the verify step
   Symptom: the two tx_train fault patches no longer applied, because the verify step changed
   the lines around both hunks. Fix: both were made again on the new tx_train with the same slip
   and header, and each applies with no fuzz.

Flags left by a stopped second verify
   Symptom: a mode change with preset 0's second verify open left TRAIN_STATUS at train_fail
   alone, without busy, done or timeout. A time-out of that verify ended with train_timeout and
   train_fail, where the training notes gave train_timeout alone. After a failed verify of a
   preset 0 that ranked first, VERIFY_FIRST read 0, which the register text gave as preset 0's
   verify count. Cause: train_fail is set at the first failed verify and only a start cleared it,
   and no bench case reached these three branches. Fix: a mode change clears train_fail. The
   time-out keeps it, because the ranked set did fail its verify, and the training notes and
   the datasheet now describe train_timeout with train_fail. VERIFY_FIRST is described as preset
   0's count in the second verify, 0 when none was answered. The cases verify_second_timeout,
   verify_mode_change_second and verify_fail_preset0 run each branch at tt, slow and fast.

Trained set other than the budgeted one
   The trained lane's rows (150 mVppd, 0.55 UI) were set from a transistor lane of the family 3
   set (-8, 55, -21: 201 mVppd, 0.74 UI). The three-phase count keeps a family 4 set at slow
   (preset 7, -3, 57, -24) because the T/2 target on the three I taps gives 0.012 UI less edge
   spread than the family 3 set at no cost in height. Its lane at slow gave 0 errors in 128
   bits, 187.6 mVppd, 0.704 UI and 6.77 pJ/bit, with the model 6.2 % from it, 589.6 CPU-s
   (``signoff sim signoff/lane_trained.toml lane_trained --corner slow``), so the rows hold
   for the set that training keeps.

Cost of reuse
   The count of a preset at a corner reuses the tap responses that were simulated with preset 0,
   each preset with its own weights. ``make preset_reuse`` (``benches/preset_reuse.py``) measures
   what that costs at slow. For every preset of both modes it simulates the preset's own rising and
   falling tap responses with the preset applied (drawn blocks as extracted, tx_zcal's slow trim of
   zpu 45 and zpd 44), takes them through the mode's channel, and computes the three-phase count,
   the 4096-bit window eye and the peak-distortion eye with both aggressors at their worst phase,
   once on its own responses and once on preset 0's. It also runs the driver bench's tap timing with
   the preset applied. In the run below a side tap at zero was simulated on its 1-unit segment, one
   unit taken from main, as for the stored sets, so in the presets of families 3 and 4 main drove
   two or three units fewer than in the slice. The model edges still do that, so that every tap
   has a response, but the timing runs now load each preset exactly as training does (Tap timing
   on the driven taps, below).

   The run below is on the preset table of ``make presets`` with the four families and the
   three-phase count (eight presets a mode, th 74 mV long and 327 mV short, 4 mV rms of noise).
   Its reused counts equal the committed count table at slow for every preset. It took 5952 CPU-s
   and 50 minutes with two simulations at once at the lowest priority. tt and fast were not run.

   Each pair is reused / own. Units are given in the order pre2, pre1, main, post1, post2. PD eye
   is the peak-distortion eye with both aggressors at their worst phase, and skew and width are
   tap_skew and pulse_width_error in ps, against the specification's 10 ps.

   =====  ======  ======  ==================  =============  =============  =============  ==============  =====  =====
   mode   preset  family  units               count          eye (mVppd)    width (UI)     PD eye (mVppd)  skew   width
   =====  ======  ======  ==================  =============  =============  =============  ==============  =====  =====
   long   0       1       -2,-6,+53,-15,-8    1018 / 1018    102.4 / 102.4  0.602 / 0.602  27.5 / 27.5     8.07   8.96
   long   1       1       +0,-11,+53,-10,-10  1270 / 1159    105.4 / 105.3  0.591 / 0.594  24.9 / 25.7     9.72   8.06
   long   2       2       +0,-10,+52,+1,-21   319 / 237      125.6 / 127.3  0.593 / 0.608  49.5 / 54.2     9.32   8.41
   long   3       2       +0,-9,+51,-9,-15    2206 / 2209    96.6 / 95.9    0.568 / 0.564  25.5 / 25.8     10.74  10.06
   long   4       3       -7,+0,+56,+0,-21    73 / 33        165.5 / 166.8  0.620 / 0.627  79.5 / 77.4     7.75   6.74
   long   5       3       -9,+0,+56,+0,-19    63 / 11        164.3 / 163.4  0.610 / 0.617  65.5 / 68.0     8.44   6.76
   long   6       4       -1,+0,+57,+0,-26    90 / 61        165.6 / 162.7  0.625 / 0.628  74.9 / 75.2     8.27   6.29
   long   7       4       -3,+0,+57,+0,-24    40 / 28        169.3 / 166.4  0.637 / 0.643  82.1 / 74.1     7.71   6.15
   short  0       1       -1,+0,+72,-6,-5     320 / 320      659.7 / 659.7  0.892 / 0.892  512.5 / 512.5   8.75   8.96
   short  1       1       -5,+13,+56,-7,-3    6304 / 4289    580.7 / 597.8  0.872 / 0.867  430.4 / 457.5   5.94   11.91
   short  2       1       +1,-6,+60,+7,-10    9769 / 7929    566.4 / 571.5  0.876 / 0.877  433.9 / 444.4   6.87   9.38
   short  3       2       +9,-14,+40,+13,-8   12288 / 12288  399.1 / 413.8  0.762 / 0.760  260.2 / 281.6   8.04   10.92
   short  4       3       -1,+0,+76,+0,-7     1 / 6          732.0 / 728.1  0.895 / 0.887  581.7 / 576.4   10.95  11.55
   short  5       3       +0,+0,+77,+0,-7     2 / 10         738.4 / 734.8  0.894 / 0.882  585.7 / 580.2   11.16  12.52
   short  6       4       +0,+0,+75,+0,-9     8 / 12         706.3 / 709.7  0.899 / 0.892  560.0 / 563.5   9.87   11.47
   short  7       4       -3,+0,+74,+0,-7     7 / 15         695.2 / 694.1  0.898 / 0.893  544.3 / 542.6   9.77   10.37
   =====  ======  ======  ==================  =============  =============  =============  ==============  =====  =====

   What the run shows:

   - Reuse moves the long-mode pick at slow. The reused counts pick preset 7 (family 4) with 40
     against 63 for preset 5, and the own counts pick preset 5 (family 3, -9, 0, 56, 0, -19) with
     11 against 28 for preset 7. The committed count table, the logic bench and the trained lane
     follow the reused counts, so the trained lane at slow runs preset 7. The short-mode pick
     (preset 4) holds.
   - In long mode the window eye moves by at most 2.9 mVppd and its width by at most 0.016 UI
     (preset 2), yet the counts move by up to 111, and by 12 to 52 in the three-tap sets. Near th
     a few mV of margin at the two side instants is worth tens of counts. The largest error of
     the peak-distortion eye in long mode is preset 7's, 8.1 mVppd in favour of reuse.
   - The largest errors are in short mode, preset 1 (-5, 13, 56, -7, -3): with reuse its window eye
     is 17.1 mVppd smaller, its peak-distortion eye 27.1 mVppd smaller and its count 2015 higher
     (6304 against 4289). The short family 1 and 2 presets (1 to 3), whose side taps differ most
     from preset 0's in size and sign, carry eye errors of 5 to 27 mVppd, and the three-tap sets
     6 mVppd or less. Preset 0's pre1 is at zero and its reused response comes from the 1-unit
     segment, a possible cause for presets 1 and 3. This was not run further.
   - The stored sets meet 10 ps (long 8.07 and 8.96 ps, short 8.75 and 8.96 ps), but ten figures
     of seven other presets do not: long preset 3 (10.74 and 10.06 ps), and in short mode every
     preset from 3 to 7 on pulse_width_error (10.37 to 12.52 ps) as well as preset 1 (11.91 ps),
     and presets 4 and 5 on tap_skew (10.95 and 11.16 ps). In short mode the worst pulse of every
     preset but 0 is main's through de, 387.5 to 390.6 ps, and in the three-tap sets the worst edge
     is post2's rise through do, 9.8 to 11.2 ps early. The tap-timing rows run on the stored sets
     alone and no row sees this. Training can load a set whose tap timing misses 10 ps at slow,
     which stands as an open item.

Tap timing on the driven taps
   Since the run above, the timing runs of ``make preset_reuse`` load each preset exactly as
   training does (``driver_pulse.loaded_codes``): a side tap at zero drives no unit and has no pad
   edge, so it is printed as not driven and left out of the preset's tap_skew and
   pulse_width_error, slot included, and main drives every unit that no side tap takes. The driver
   bench's rows on the stored sets keep the zero-tap rule. ``REUSE_JOBS=4 REUSE_ARGS=--timing-only
   make preset_reuse`` on the design as committed (schematic seg_select and units, extracted drawn
   blocks, slow, trim zpu 45 and zpd 44) took 2855 CPU-s and 751 s of wall time. The chain column
   is attempt 5 of Tap timing that follows the code (4078 CPU-s), which is not in the design.
   Figures are tap_skew / pulse_width_error in ps with the edge and pulse that set them.

   =====  ======  ==================  ==============  =========================================  ========================================
   mode   preset  units               recorded above  driven taps only                           three-inverter chain (attempt 5)
   =====  ======  ==================  ==============  =========================================  ========================================
   long   0       -2,-6,+53,-15,-8    8.07 / 8.96     8.07 main rise_do / 8.96 post2 width_de    6.33 main fall_de / 8.12 post2 width_de
   long   1       +0,-11,+53,-10,-10  9.72 / 8.06     9.17 main rise_do / 7.81 post2 width_de    4.79 main fall_de / 7.53 post2 width_de
   long   2       +0,-10,+52,+1,-21   9.32 / 8.41     8.85 main rise_do / 8.41 post1 width_de    17.70 post2 fall_de / 6.78 pre1 width_de
   long   3       +0,-9,+51,-9,-15    10.74 / 10.06   10.21 main rise_do / 10.06 pre1 width_de   4.82 main rise_do / 8.36 pre1 width_de
   long   4       -7,+0,+56,+0,-21    7.75 / 6.74     6.13 main rise_do / 6.10 pre2 width_de     18.81 post2 fall_de / 7.22 pre2 width_de
   long   5       -9,+0,+56,+0,-19    8.44 / 6.76     7.01 main rise_do / 6.59 pre2 width_de     20.69 post2 fall_de / 7.06 pre2 width_de
   long   6       -1,+0,+57,+0,-26    8.27 / 6.29     7.25 main rise_do / 6.29 post2 width_do    14.54 post2 fall_de / 9.47 pre2 width_de
   long   7       -3,+0,+57,+0,-24    7.71 / 6.15     7.06 post2 fall_de / 5.52 pre2 width_de    16.61 post2 fall_de / 7.00 pre2 width_de
   short  0       -1,+0,+72,-6,-5     8.75 / 8.96     8.38 pre2 fall_de / 8.47 main width_de     7.33 post2 rise_do / 6.91 pre2 width_de
   short  1       -5,+13,+56,-7,-3    5.94 / 11.91    5.94 pre2 rise_do / 11.91 main width_de    4.81 post2 rise_do / 10.22 pre1 width_de
   short  2       +1,-6,+60,+7,-10    6.87 / 9.38     6.87 pre2 rise_de / 9.38 main width_de     6.54 pre1 rise_do / 10.91 post1 width_de
   short  3       +9,-14,+40,+13,-8   8.04 / 10.92    8.04 main fall_do / 10.92 main width_de    5.08 post2 rise_do / 8.46 post1 width_de
   short  4       -1,+0,+76,+0,-7     10.95 / 11.55   10.26 post2 rise_do / 10.79 main width_de  8.66 post2 rise_do / 7.61 main width_de
   short  5       +0,+0,+77,+0,-7     11.16 / 12.52   9.73 post2 rise_do / 11.37 main width_de   7.36 post2 rise_do / 7.87 main width_de
   short  6       +0,+0,+75,+0,-9     9.87 / 11.47    8.81 post2 rise_do / 10.52 post2 width_do  6.21 post2 rise_do / 7.27 main width_de
   short  7       -3,+0,+74,+0,-7     9.77 / 10.37    8.68 post2 rise_do / 9.61 main width_de    7.19 post2 rise_do / 7.00 main width_de
   =====  ======  ==================  ==============  =========================================  ========================================

   On the design as committed, eight figures of six presets still lie over 10 ps: long preset 3
   (10.21 and 10.06 ps), short preset 4 (10.26 and 10.79 ps), and the pulse width errors of short
   presets 1, 3, 5 and 6 (10.52 to 11.91 ps). The short set that training keeps at slow (preset
   4) is among them, and the kept long set (preset 7) gives 7.06 and 5.52 ps. Preset 0's rows
   here differ from the driver bench's where its zero tap drives no unit (short mode).

Tap timing at admission
   ``make presets`` rejects a candidate whose tap_skew or pulse_width_error at slow in the last
   ``make preset_reuse`` (``build/preset_reuse/summary.json``) is over 10 ps, and one that the run
   did not simulate, with the reason printed; preset 0 is judged by the driver bench. The summary
   must come from slow and from the drawn blocks and output stage as they stand, or the run stops.
   Because the reuse run needs a table, a regeneration runs ``make presets PRESETS_ARGS=--no-timing``
   first, then ``make preset_reuse`` and ``make presets`` again. The second pass rejects the presets
   over 10 ps, and the candidates that would take their places were not simulated by the reuse run,
   so they are rejected as well and the table comes out shorter. With the summary above the six
   presets over 10 ps would be refused. The preset table was not generated again here.

Output stage leaves
-------------------

The output_stage bench (``signoff sim signoff/output_stage.toml output_stage --corner C --schematic``)
holds the five unit cells side by side with their pads held by sources. It was run on the
schematics only, because the layouts of the ten leaves are not drawn yet.

Figure names with a dot
   Symptom: the first run printed every figure and signoff reported that no line 'name = number'
   was printed. Cause: a printed name such as ``sst_unit2.leg_error_pct`` is not read as a name.
   Fix: the figures are printed as ``sst_unit2_leg_error_pct`` and so on.

Pad capacitance of the small units
   Symptom: the capacitance at the pad per unit of weight misses its 4.0 fF at every corner for
   sst_unit1, 2 and 4, and for sst_unit8 and 16 at some corners (schematic, code 32).

   ============  =====  =====  =====  =====  ======  ==========================
   corner        1      2      4      8      16      84 units a side (weighted)
   ============  =====  =====  =====  =====  ======  ==========================
   tt            26.05  12.83  7.25   4.96   4.07    586 fF
   slow          25.15  12.28  6.88   4.69   3.86    558 fF
   fast          27.25  13.44  7.55   5.12   4.17    609 fF
   slow_cold     25.36  12.05  6.34   3.98   3.06    507 fF
   fast_hot_low  27.46  13.53  7.69   5.26   4.32    621 fF
   ============  =====  =====  =====  =====  ======  ==========================

   Figures are fF a unit of weight. The last column weights them by the driver's count of each
   cell (four each of sst_unit1, 2 and 4, five of sst_unit8, one of sst_unit16) against the 340 fF
   that the return-loss budget leaves for the units, so the pad would carry about 850 fF a side
   with the ESD and the pad bus, against 600 fF. Cause: the six trim branches of a unit are drawn
   at minimum width, up to 60 um of rppd each (3 fF by the cell's own note), and their area does
   not shrink with the weight. That estimate from the cell's notes was not split out by a run.
   Fix: none yet. The rows stand as pending.

Leg match of sst_unit16 at fast
   Symptom: 16 R16 / R1 differs from 1 by 3.09 % at fast (limit 3 %), at code 63 on the padn
   pull-down. Every other weight and corner is within 2.91 %. Cause: not isolated. Code 63 turns
   every trim branch on, and sst_unit1's branches are mostly long-channel switches where
   sst_unit16's are mostly rppd, so the two are expected to track the process and temperature
   differently. Fix: none yet. The row stands as pending.

Drawn unit cells
----------------

Long branch nodes and gate nets in the first floorplan
   Symptom: the first LVS-clean sst_unit1 had 91 fF of extracted wiring on p5, 86 fF on gp and
   65 fF on gn (signoff extraction, ``signoff run build/units.toml --only drc,lvs,pex``), against
   a few fF of devices on each. In sst_unit16 gp had 214 fF and p5 225 fF. Cause: every device sat
   in one pmos and one nmos row with the enable switch first, the resistors lay along x at the pad
   edge, and each branch node ran on Metal2 from a shared column at the gp edge across the whole
   row and back to its resistor. Fix: the gp and gn devices of a branch are placed together over
   the branch's two resistors, which stand upright with their pad ends on two buses at the
   bottom, and the static and enable switches follow all the branches. The branch nodes fell to
   3.8 to 12.6 fF and gp to 38 to 74 fF over the five weights, and gp to 26 to 51 fF once the vp
   and vn tracks were placed between the gp and gn tracks.

Resistor pairs too close
   Symptom: the first DRC of the upright resistors failed Sal.b (SalBlock space 0.42 um) and M2.d
   (Metal2 area 0.144 um2) in every weight. Cause: the two resistors of a branch were 0.8 um apart,
   which leaves 0.4 um between their salicide blocks, and the Metal2 pad over a 0.5 um resistor
   head was 0.46 by 0.29 um. Fix: 0.9 um between the resistor bodies and a 0.33 um high pad.

Pad capacitance of the unit cells, attempts
-------------------------------------------

The rows unit1_pad_cap to unit16_pad_cap allow 4.0 fF at the pad per unit of weight (code 32, pad
at vdd/2, 1.25 GHz). Every figure here comes from the schematics in ngspice. No layout was drawn or
extracted. Each attempt is a copy of the five unit cells in build/, written by a short script
(``python3 build/gen/make_attempts.py attN``) together with a copy of signoff/output_stage.toml
whose schematic pattern points at the copy, so circuits/ is unchanged. The scripts, copies and
decks stay in build/ and are not committed.

We checked each copy in two ways:

- the output_stage bench through the copied configuration (``signoff sim
  build/attN/output_stage.toml output_stage --corner C --schematic --out build/attN_C``, about
  5 CPU s a run), which gives the leg match rows and the pad capacitance at code 32
- a private deck (``python3 build/sweep/run_sweep.py attN C``, about 64 CPU s a run) with the
  bench's sources, which takes the 64 codes on sst_unit1 and sst_unit16 (pull-up with the pad at
  3 vdd/4, pull-down at vdd/4, both pads) and gives the largest trim step as a share of the lower
  code's impedance (limit 2 %). It also gives the pad capacitance at codes 0, 32 and 63. At code 32
  it gives the bench's figures to the printed digits.

Pad capacitance of the unit cells
   Symptom: every weight misses 4.0 fF at tt (figures in fF a unit of weight at code 32, the last
   column weighted by the driver's four each of sst_unit1, 2 and 4, five of sst_unit8 and one of
   sst_unit16, against the 340 fF that the return-loss budget leaves for the units):

   ============  =====  =====  =====  =====  =====  ========
   run (tt)      1      2      4      8      16     84 units
   ============  =====  =====  =====  =====  =====  ========
   as drawn      26.05  12.83  7.25   4.96   4.07   586 fF
   attempt 1     12.34  7.11   4.91   4.00   3.64   403 fF
   attempt 2     12.77  8.02   6.09   5.23   4.90   500 fF
   attempt 3     8.49   6.13   4.88   4.00   3.64   379 fF
   ============  =====  =====  =====  =====  =====  ========

   Cause: the trim branches' resistors. An AC deck on sst_unit1 alone at tt (padp at vdd/2, code
   32, ``ngspice -b diag2.sp`` in build/diag) gives 25.8 fF for the cell as drawn, 1.6 fF for the
   base branch and the strap alone, and 25.0 fF with every trim switch taken out and the
   resistors left in. The 278 um of minimum-width rppd in the six trim branches of one pad thus
   carry about 23 fF. At 0.5 um width the resistor's edge capacitance is as large as its area
   capacitance (25 aF/um a side and 90 aF/um2 in the kit's model), so it does not shrink with the
   weight, and the switches behind 30 kOhm add under 1 fF.

   On its own, sst_unit1 as drawn already exceeds the 2 % step that the driver leg is held to (tt
   2.04 % from code 7 to 8, slow 3.43 % from 31 to 32, and at fast the pull-down resistance rises
   from 31 to 32 on both pads). sst_unit16 stays within 1.57 %. Code 32 is not the worst code for the pad. At code 0 the weighted figure
   is 750 fF at tt against 586 fF at code 32.

   Attempt 1, rhigh in place of rppd in every trim branch of the five cells, the base branches
   left in rppd. Each rhigh has the rppd's resistance at tt. The minimum-width ones keep 0.5 um
   and shrink from 60 um to 9.35 um, and the wide short ones are 1 um long with the width set for
   the resistance. At tt the leg match is unchanged (worst 1.84 %, sst_unit16) and the trim step too
   (sst_unit1 2.04 %, sst_unit16 1.52 %). At the other corners (leg match is the worst of the four
   weights):

   ======  =====  =====  =====  =====  =====  ========  =========  =================
   corner  1      2      4      8      16     84 units  leg match  trim step 1 / 16
   ======  =====  =====  =====  =====  =====  ========  =========  =================
   slow    11.51  6.65   4.61   3.78   3.47   380 fF    1.86 %     3.73 % / 1.58 %
   fast    13.60  7.70   5.21   4.16   3.75   426 fF    3.56 %     2.21 % / 1.63 %
   ======  =====  =====  =====  =====  =====  ========  =========  =================

   At fast the leg match of sst_unit16 grows from 3.09 % to 3.56 % and that of sst_unit8 from
   2.91 % to 3.31 %. The likely cause is that rhigh (about -2300 ppm/K, 25 % corner spread) now
   sets most of sst_unit16's trim, while sst_unit1's trim is set mostly by its long switches.
   Dropped. It cuts the weighted figure by a third but leaves sst_unit1, 2 and 4 well above
   4.0 fF and breaks the leg match at fast. A variant that lengthens the rhigh of the three
   smallest branch sizes to take 80 % of the long trim switches' resistance (up to 60 um) gave
   13.42, 7.17, 4.84, 4.00 and 3.64 fF at tt and sst_unit16's leg match 2.12 %, worse for
   sst_unit1. The longer resistor's own capacitance likely outweighs what it screens off.

   Attempt 2, the resistor moved behind the data switches. Each branch has one rppd in its pull-up
   path and one in its pull-down path (sizes unchanged), between the trim switch (vp or vn for the
   base) and the data switch sources, and the two halves share them as they share the trim
   switches. At tt the pad capacitance is in the table above. The leg resistance rises by 13 %
   (sst_unit1 pull-up at code 32, 4396 Ohm against 3885 Ohm) because the resistor's drop comes
   off the data switch's gate drive. The leg match is 3.41 % (sst_unit16) and 3.36 % (sst_unit8),
   and sst_unit1's resistance rises from code 31 to 32 on all four legs. With rhigh in place of
   rppd the same layout gave 14.15, 8.44, 6.15, 5.16 and 4.80 fF. Dropped. It is worse than
   attempt 1 at every weight, likely because every data switch drain now sits on the pad, and
   every switch would need to be sized again.

   Attempt 3, attempt 1 with the three smallest branch sizes merged. These are the branches with
   60 um rppd and long trim switches (branches 0 to 2 of sst_unit1, 0 and 1 of sst_unit2, 0 of
   sst_unit4). They lose their resistor and share one pair of data switches per half at the pad,
   with their trim switches in parallel behind it. Each trim switch is lengthened by the 30.6 kOhm
   of the resistor it lost (sst_unit1 branch 0 from 13.855 um to 15.12 um PMOS and from 55.93 um
   to 61.0 um NMOS). sst_unit8 and 16 are as in attempt 1.

   ======  =====  =====  =====  =====  =====  ========  =========  =================
   corner  1      2      4      8      16     84 units  leg match  trim step 1 / 16
   ======  =====  =====  =====  =====  =====  ========  =========  =================
   tt      8.49   6.13   4.88   4.00   3.64   379 fF    1.84 %     3.04 % / 1.52 %
   slow    7.73   5.67   4.57   3.78   3.47   356 fF    2.51 %     4.60 % / 1.58 %
   fast    9.17   6.53   5.14   4.16   3.75   398 fF    3.24 %     2.98 % / 1.63 %
   ======  =====  =====  =====  =====  =====  ========  =========  =================

   At code 0 and tt the weighted figure is 537 fF. Dropped. sst_unit1's trim step grows at every
   corner (tt from code 7 to 8, slow from 31 to 32, fast from 15 to 16), and the capacitance still
   misses for sst_unit1, 2 and 4. The merged branches are likely weaker than their sum because
   they share a data switch and have no resistor left. Their lengths could be set again, but that
   would not bring the capacitance within the limit.

   Fix: none. None of the three attempts meets 4.0 fF for sst_unit1, 2 or 4 at any corner run, and
   none brings the weighted figure under 340 fF at tt. With rhigh trim resistors (attempt 1) the
   sst_unit1 deck gives 1.6 fF for the base branch and strap, 6.3 fF with the resistors and no
   trim switches, and 12.3 fF for the whole cell, so the six trim branches take 10.8 fF, 1.8 fF
   each on average. A limit of 4.0 fF per unit leaves 2.4 fF for all six. The rows stand as
   pending.

Cells too tall for the segment column
   Symptom: sst_unit1 was 166 x 84 um and sst_unit16 399 x 53 um, which makes the column of 18
   segments 1.5 mm long, with about 305 fF of pad bus a side at 0.2 fF/um. Cause: the resistors
   stood upright under their branches, so the 60 um rppd of the small weights set the height.
   Fix: resistors longer than 7.5 um lie flat, one to a row, with the pad end on Metal3 bars at
   the left edge, in the space beside the code lines. The short wide ones of sst_unit4, 8 and 16
   still stand where that gives the lower cell. Heights are now 39.0 to 44.3 um
   (``signoff run build/units.toml --only drc,lvs,pex``, all five cells DRC and LVS clean).

Metal2 area at the stacked vias of the flat resistors
   Symptom: the first DRC of the flat resistors failed M2.d (Metal2 area 0.144 um2) in every
   weight, at the pad bars and at the foot of each branch column. Cause: a Via1 and Via2 stacked
   at one point leave only their own 0.29 um Metal2 square. Fix: a 0.29 x 0.6 um Metal2 pad at
   every such stack.

Resistor rows too close
   Symptom: with 0.7 um between flat resistor bodies DRC failed EXTB.b (0.31 um) and Sal.b
   (0.42 um) in every weight. Cause: SalBlock and EXTBlock extend 0.2 um beyond the body on both
   sides. Fix: 0.83 um between bodies.

gp and gn wiring above the targets
   The targets were 12 fF of wiring on gp and gn in sst_unit1 and 30 fF in sst_unit16. Every
   attempt below was run with ``signoff run build/units.toml --only drc,lvs,pex`` and sums every
   capacitor on the net in the extracted netlist.

   .. list-table::
      :header-rows: 1

      * - attempt
        - sst_unit1 gp, gn (fF)
        - sst_unit16 gp, gn (fF)
      * - before the rework (upright resistors)
        - 26.1, 34.8
        - 50.8, 68.0
      * - resistors flat, branch slots no wider than the columns
        - 24.0, 32.0
        - 50.2, 67.2
      * - gp and gn enter at the left edge, no Metal3 column over the vdd rail
        - 22.5, 30.0
        - 48.7, 65.2
      * - a free track on both sides of the vp and vn shields
        - 15.2, 24.1
        - 31.9, 48.9
      * - a free track also between gn and the branch node tracks
        - 15.4, 20.4
        - 32.1, 39.3

   In sst_unit1 about 6 fF of gp is coupling to vp and vn and 4 fF is to the substrate under the
   gate bars. Shorter gp and gn now need a shorter branch part of the rows, for example the gp and
   gn devices of two branches sharing one gate bar, which was not tried.

Output stage in the slice
-------------------------

Symptom
   With the ten leaves of the output stage extracted and the loads between leaves taken from the
   drawn floorplan (two columns of nine segments, 0.2 fF/um), the driver bench
   (``signoff sim signoff/orcfirdriver.toml driver --corner slow,tt,fast``, extracted leaves) gave
   a return loss of -12.2, -13.2 and -11.4 dB at tt, slow and fast against -12 dB, a tap_skew of
   23.2 to 41.9 ps and a pulse_width_error of 16.2 to 47.6 ps against 10 ps. De-emphasis held
   (10.98 to 11.35 dB, step 0.59 to 0.63 dB). ``make codes`` on the same netlist did not settle
   in three rounds: long -1 -10 50 -15 -8, short -2 2 65 -11 -4 (stored: -2 -6 53 -15 -8 and
   -1 0 72 -6 -5).

Cause
   The drawn cells are far larger than the 4 um a unit the schematic estimates assumed, so every
   net between leaves is longer. The floorplan gives 698 um of pad bus (139.6 fF a side, against
   67.2 fF of straps before), 767 um on main's pair (153.4 fF against 40 fF, so main's predriver
   is much slower than the side taps'), 156 to 378 um on a side tap's pair (31 to 76 fF against
   20 fF), and 15 to 39 fF of gp and gn wiring inside each unit cell (1.2 to 13.2 fF before). The
   units' own pad capacitance is 825 fF a side as extracted (586 fF on the schematics), most of
   it the trim branches' minimum-width rppd.

Fix
   None yet. The slice keeps the schematics of the ten leaves with the wire estimates they
   carried before they were drawn (now in sst_driver), so its figures are those of the undrawn
   stage. With that state the driver bench meets every row at tt, slow and fast (tap_skew 6.36,
   9.73 and 3.26 ps, pulse_width_error 8.09, 8.93 and 3.74 ps, return loss -16.1, -16.8 and
   -15.6 dB), and the calibration holds at slow (50.73 and 50.66 Ohm, trim step 1.72 %). The
   model's count tables move by 354 counts at slow, because the selects' schematics now carry
   their drawn fingers, and were not made again. The output stage needs smaller unit cells (the
   trim ladder in high-resistance poly or fewer small branches), a main predriver and select
   drive sized for the drawn loads, and then the stored sets, presets and counts solved again.

Lane CPU time before the change
   On this machine, idle, with the four drawn blocks extracted and the output stage as
   schematics (``signoff sim signoff/orcfirdriver.toml lane lane_short --corner tt,slow,fast``
   and ``signoff sim signoff/lane_trained.toml lane_trained --corner slow``): long lane 698.1,
   675.0 and 741.8 CPU-s for 169 bits at tt, slow and fast, short lane 560.3, 530.8 and
   600.3 CPU-s for 156 bits, trained lane 664.0 CPU-s at slow, with 2662 MOSFETs. The lanes were
   not run with the output stage extracted.

Temporary files of the kit's PCell library
------------------------------------------

Symptom
   A clean-clone ``.ci/run`` ended with tap_side's planted fault unjudged: the fault's build
   (``make layout`` in signoff's copy) stopped in sg13g2_pycell_lib with "No such file or
   directory: '/tmp/bondpad_code_pre.py'", and the drawing script then found no PCell. The run
   before, whose sources differed only in documents, had passed.

Cause
   At every KLayout start with the sg13g2 technology the kit's PCell library writes each
   preprocessed PCell module to ``<temporary folder>/<module>_pre.py``, loads it and deletes it.
   The name is fixed, so two starts at once can delete each other's file. CI runs six
   configurations and the tests side by side, each of which starts KLayout. Eight output-stage
   cells drawn at once with the Makefile's former command failed twice in three rounds (3 of 24
   starts).

Fix
   Every KLayout start in the Makefile runs with a temporary folder of its own, removed when it
   ends, and ``.ci/run`` gives each of its runs (the tests and each configuration, whose
   KLayout starts the project does not make) a temporary folder of its own. The same eight cells
   drawn at once by ``make -B -j8`` passed in both of two rounds. The kit is not changed.
