Design review
=============

The plan was read against the specification before any circuit was drawn, by
readers who had no part in it, looking for faults they could show with a
concrete case. A second reading of the plan later added four cases (C1 to C4).
After the first transistor lane its netlist and far-end waveforms were read
against the model at each corner, and the changed parts of the plan were read
once more (L1 to L5, E1 to E3). The calibration front end as built (selector,
comparator input stage, comparator clock) was then read by one reader who had
only the specification and that part of the plan, and who worked concrete cases
through it (F1 to F4). After the drawn lane, the slice as built and a
clean-clone run were read once more (D1 to D6), and the plan's changed parts
(sign-off order, the damped ladder, clk_buf alignment, the comparator's
preamplifier, training, more drawn blocks) by one reader who had no part in
them (T1 to T5). The training mode as built (presets, the count model, tx_train,
the trained lane) was read by one more reader with only the specification and
that part of the plan (K1 to K5). The plan to draw the rest of the tap timing
path (the side taps' mux and predriver as the leaves tap_side and tap_post2,
and clk_buf) was read by one more reader with only the specification and that
part of the plan (G1 to G5). The slice with the drawn tap path and training
was then read as netlists and from a clean-clone run on a slower machine, the
drawn blocks were run at the temperature crossings, and the model was run on
the sign-off's own tap edges with other code sets of the same taps (V1 to V5).
The plan's changed parts (preset families, the three-phase count, the tagged
back channel, sign-off priorities, the drawn blocks' crossings and the drawn
output stage) were read by one reader who had no part in them (W1 to W5).
Training as built (the fill order of the preset table, the three-phase count,
the tag and the handshake) was then read by one more reader with only the
specification and that part of the plan (P1 to P5). The slice with the
preset families and the tagged count was read again from a clean-clone run
and with the model on the sign-off's own edges (X1 to X8), the plan's changed
parts (second line rate, verify request, tap timing at every preset and under
mismatch, the edge-spread bound) by one reader who had no part in them (Y1 to
Y5), and the verify request as built by one more reader with only the
specification and that part of the plan (Z1 to Z4).

Each finding below states the case that fails, how much it matters, what the
design does about it, and the test or run that covers it. A cover marked
pending names a part that is not built yet. Where that part is a figure of the
specification, the same item stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 8:2 tree launches an even and odd pair together. If both first
       latches are open on I high, the pre2 mux sends o0, e0, o1, e1, so the
       bits 1, 0, 0, 1 leave as 0, 1, 1, 0 and about a quarter of a PRBS7
       pattern is wrong.
     - high
     - Both streams are captured by latches that close on the rising edge of
       I. Odd passes one more latch, closing on the falling edge of I, so it
       is presented in the second half of the period. Every further T/2 is
       one more latch on the next quadrature phase.
     - tap_retimer bench (unlike even and odd bits, order checked at all five
       final muxes, with and without signs), run by ``make test`` at tt;
       lane_prbs_tt.
   * - R2
     - Fast corner, reference 1 % beyond the trim range: the pull-down search
       ends at code 0 with unchanged decisions, a fallback to mid scale gives
       37 Ohm, and the pull-up is then matched to that wrong replica.
     - high
     - The search keeps the code it ends on. cal_fail is set only if one more
       compare at the end code still shows the reference beyond it, and the
       code stays at that end.
     - logic bench (logic_cal_unreachable: references below and above the
       range set cal_fail; references just inside each end, codes 62 and 0,
       do not); zcal rows at fast.
   * - R3
     - Binary conductance fingers over a 3:1 switch span give steps from 7 %
       down to 1 %, and code 0 reaches only 48 Ohm at fast. A successive
       approximation leaves a whole step, and the pull-up inherits the
       pull-down's.
     - high
     - Six trim bits with every step at 2 % or less, code 0 at least 55 Ohm
       at fast, code 63 at most 45 Ohm at slow, every segment within 3 % of
       the code.
     - zcal bench at every corner: zcal_trim_step, zcal_code0 (fast),
       zcal_code63 (slow); zcal_pullup and zcal_pulldown, and their mismatch
       rows over 8 samples.
   * - R4
     - A 200 Ohm replica against 200 Ohm sits at vdd/2 while a driving leg
       drops vdd/4, so the switch is calibrated at the wrong drop, about 3 %
       of the unit with one sign in every sample.
     - medium
     - Calibrate at the driver's own drop (see C1 for the pull-up).
     - zcal_pullup and zcal_pulldown (each leg of the driver measured at the
       found codes with its pad loaded by 50 Ohm to vdd/2).
   * - R5
     - Slow corner, long channel: peak distortion gives 79 to 100 mVppd
       while the same pulses over the lane's 127 bits give 157 to 233 mVppd,
       so a worst case compared with one run differs by 40 to 58 % even with
       perfect models.
     - high
     - The agreement row superposes the corner's pulses over the lane's own
       victim and aggressor bits, phase and latency, with the lane's eye
       definition. Peak distortion is kept for the budget and stretch rows.
     - model_agreement at slow (lane bench): the lane superposes this
       corner's driver pulses over its own bits.
   * - R6
     - Two -30 dB aggressors at 0.57 V cost 92 to 125 mVppd by peak
       distortion against the 40 mVppd budgeted, which leaves 15 to
       67 mVppd of eye.
     - medium
     - The codes must leave 200 mVppd of cursor less residual ISI at slow,
       and crosstalk is budgeted from the ladder's own aggressor pulses.
     - lane_eye_height and lane_eye_width at slow (lane bench with both
       aggressors); model bench budget figures (each aggressor at the bench's
       phase and at its worst) at every corner.
   * - R7
     - Every in-range long-channel optimum clamps pre2 at full scale with 3
       units, while 15 units would give 27 % more eye.
     - medium
     - pre2 has 4 bits, each leg 84 units of 4.2 kOhm.
     - model code ranges (tests/test_fir.py); lane_prbs_tt.
   * - R8
     - Every code uses all the units, so the scaled sum of \|c_n\| is the
       same for every tau2 and cannot rank the sets.
     - medium
     - Rank S, the sum with the cursor target fixed at 1 before scaling, and
       keep the smallest S whose set fits the code ranges after scaling by
       84/S.
     - tests/test_fir.py (channel with a known answer); S against tau2 plot.
   * - R9
     - A planted fault reruns its row at every corner, so a fault aimed at
       the lane would cost about an hour of CPU time.
     - medium
     - Faults aim at short benches (zcal, driver, model, the drawn block's
       row), never at the lane.
     - the logic fault (logic bench), the reference fault (zq_vref bench),
       the circuit fault that moves a model row (short_eye_model, model
       bench) and the layout fault (tap_main's lvs).
   * - C1
     - The pull-up replica is calibrated against the 7-unit pull-down
       replica, which then carries 3 vdd/4, three times its calibrated drop.
       At tt its unit reads about 4.56 kOhm, so the pull-up ends near
       54 Ohm, 9 % high, with no budget term for it.
     - high
     - The pull-up replica is calibrated against its own off-chip 600 Ohm
       to vss, compared with 3 vdd/4. The 7-unit pull-down replica is
       dropped, and the pull-up budget carries no inherited pull-down error.
     - zcal_pullup at every corner and over 8 mismatch samples.
   * - C2
     - cal_out has no stated polarity. If the RTL keeps a bit whenever
       cal_out is 1 but the comparator gives the raw comparison, the pull-up
       search runs to 63 and sets cal_fail while every bench passes on its
       own model.
     - high
     - cal_out is high when the replica node is above its reference, in both
       searches. tx_zcal adds fingers on a high cal_out in the pull-down
       search and removes them on a high cal_out in the pull-up search. At
       each corner the RTL runs on the simulated replica and comparator.
     - logic bench (calibration on each corner's transistor figures, and the
       planted fault that takes the pull-up search with the pull-down polarity);
       zcal rows.
   * - C3
     - Each corner solving its own taps lets every corner pass with codes
       fitted to it, while a shipped part holds one set per mode.
     - high
     - One long and one short set are solved at tt and stored as register
       values (``model/codes.json``, made by ``make codes``). Every corner's
       lane loads them and never solves its own.
     - lane bench at every corner (``benches/lane_bench.py``).
   * - C4
     - The lane could meet its rows with the schematic tap_main while the
       binding row asks for the extracted block in the lane.
     - high
     - tap_main is drawn and named by its layout in the slice's
       configuration, so the lane, model, driver and clock benches simulate
       its extracted netlist at every corner. The lane refuses a netlist
       without it, and its figures are labelled as from the extracted block.
     - lane bench at every corner in the sign-off run (extracted tap_main);
       ``tests/test_drawn_netlist.py`` for the refusal; ``signoff run
       signoff/tap_main.toml`` for the block's own rows, DRC and LVS.
   * - L1
     - At slow the pad pulse of each 15-unit tap was 370 ps wide and main's
       414 ps. Over PRBS7 the lane's far end averaged -10.9 mV against the
       model's -1.0, and the model read 148.5 mVppd against the lane's 128.0
       (16.1 % apart).
     - high
     - Rising and falling pad crossings of every tap within 10 ps of its
       slot. The final mux has its clock devices at the rails, seg_select
       drives every weight in proportion to its own load, and the model
       superposes separate rising and falling responses.
     - tap_skew and pulse_width_error (driver bench, every corner, both
       modes' codes; still missed, see the design notes); model_agreement at
       slow.
   * - L2
     - The pulse bench drove main with all 84 units while the lane runs it
       with 49. Main's pad crossings came 36 ps (rise) and 66 ps (fall) after
       the side taps at tt, and 87 ps of main's delay moved with its load at
       slow.
     - high
     - Responses are simulated with the mode's code set applied, and every
       segment input drives its own tristate inverter, so a predriver carries
       all of its segments whatever the code.
     - main_load_skew_ps and tap_skew (driver bench); the model's edges with
       the codes applied; model_agreement.
   * - L3
     - ck625 and ck312 were set once against cki. At slow the late edge of
       the window lay 110 ps from the bench phase, so a crossing could move
       the data edge into a latch aperture unseen.
     - medium
     - Both phases moved 150 ps earlier, to the middle of the window common
       to the three corners and four crossings.
     - clock bench and clock_margin at every corner (at least 150 ps); the
       window at the crossings in the clock interface section of the data
       path notes.
   * - L4
     - The lane costs 918 to 1080 CPU-s for 180 bits at each corner on a
       quiet machine, five to six times the plan.
     - medium
     - Lane at most 4 CPU-s a simulated bit with the ladder still within 5 %.
       Not reached. The damped ladder with KLU and a 12 ps step, the static
       inversions made once, the shorter run-in and the operating point
       from a ramp brought the long lane from 1655 to 1767 CPU-s to 784 to
       881 for 169 bits (4.6 to 5.2 a bit) in the last clean-clone run, with
       all 8 cores loaded (the short-channel lane 635 to 725 for 156 bits).
     - pending (``lane_cpu_per_bit``): cpu_s and cpu_s_per_bit are printed by
       the lane at every corner; the attempts are in the design notes.
   * - L5
     - At slow the codes left 129 mVppd of cursor less residual ISI against
       200 planned, and peak distortion with both aggressors at their worst
       phase left 10 mVppd.
     - high
     - The model states the budget at every corner, and the codes are solved
       again after the tap-timing repairs.
     - model bench budget figures at every corner; timing_margin_model and
       edge_jitter_model (stretch rows, printed).
   * - E1
     - Long mode stores post1 at 0, so with the stored codes applied post1
       drove no unit, its response was zero and the sweep kept it at 0.
     - medium
     - A tap stored at zero is simulated with its 1-unit segment, taken from
       main.
     - tap_edges with the zero-tap rule; a model test with a zero tap.
   * - E2
     - Every calibration step was fixed in word clocks, so a stuck comparator
       only drove the search to an end code and the time-outs could not be
       reached from the ports.
     - medium
     - zq_cmp gives cal_valid; each decision waits for it, and a wait past
       1024 word clocks sets cal_timeout, keeps the codes and still enables
       the output.
     - logic bench case with cal_valid never rising.
   * - E3
     - Two always-on 21-unit replicas against 600 Ohm draw about 3.6 mW, or
       1.4 pJ/bit.
     - medium
     - cal_en cuts the replicas and the reference string; tx_logic leaves it
       low after ready.
     - lane_energy (the lane drives cal_en at the logic's level after ready).
   * - F1
     - The replica node sits behind 150 Ohm and the reference behind about
       5 kOhm. The comparator's kickback recovers on one side in a fraction
       of a nanosecond and on the other in several, which reads as offset
       (at fast, 16 to 18 mV after 8 clocks at one input in the first
       comparator).
     - high
     - Each input pair has a dummy of its size clocked in the opposite sense,
       so the channel charges cancel, and zq_sel gives the replica path a
       5 kOhm rppd like the reference's source and both comparator inputs
       1 pF.
     - zcal bench: the offset is measured on the whole front end (replica
       path, selector, reference and comparator, clocked) at each common
       mode; zcal_pullup, zcal_pulldown and their mismatch rows.
   * - F2
     - The sequencer's 1024-clock step timer on the calibrate step would
       expire before tx_zcal's own wait for cal_valid, so cal_timeout could
       not be reached as planned.
     - medium
     - tx_zcal's wait alone ends a calibration without cal_valid. The
       sequencer's step timer covers its other steps, whose lengths are
       fixed, and the codes stand at a time-out (trim registers reset to
       32).
     - logic bench case with cal_valid never rising (cal_timeout after 1024
       word clocks of waiting, codes kept, output enabled).
   * - F3
     - The search ends on the last code still above 200 Ohm, so its error is
       0 to +2 % and never centred. With 2.3 % of comparator offset, 1 % of
       board resistor and 0.7 % for the nearest standard value, the budget
       is about 6 % of the 10 %.
     - medium
     - Kept, and budgeted as it is.
     - zcal rows at every corner (50.0 to 50.5 Ohm found) and over 8 samples
       (49.0 to 51.6 Ohm).
   * - F4
     - The 600 Ohm resistors return to the board's vdd and vss while the
       references come from the die's rails. 10 mV of drop between them
       moves the pull-down result by 1.2 %.
     - low
     - Budgeted: the board resistors must return to the slice's own supply
       pins. Not simulated.
     - none; the bench ties both to one supply.
   * - D1
     - clk_buf made outb through a pass gate and one inverter, so it crossed
       5 to 7 ps after out at slow. Edges launched through ckb came late: tap
       skew 11.1 ps and pulse width error 18.4 ps at slow against 10.
     - high
     - The pass gate and an inverter each drive an equal second stage, a
       latch joins the two, and equal output stages in fingers follow. out
       and outb cross within 2 ps at every corner into the slice's loads.
     - clk_buf_crossing at every corner (1.43, 1.08 and 1.30 ps at tt, slow
       and fast); ``make clk_buf_mismatch`` (64 samples, worst 4.74 ps, in
       the design notes); tap_skew and pulse_width_error at every corner
       (8.41 and 8.93 ps at slow).
   * - D2
     - seg_select made its static code inversions (zpu, oe, sel) in each of
       the 18 segments, 288 of the driver's 1404 MOSFETs, and the lane
       evaluated every one at every time point.
     - medium
     - code_bus makes each inversion once for the driver. The unit is drawn
       as five fixed cells (sst_unit1 to sst_unit16) with the sizes that the
       parameter arithmetic gave.
     - the lane prints the slice's MOSFETs (2060 before, 1904 after);
       tests/test_devices.py; every zcal row and the trim rows at every
       corner.
   * - D3
     - The lanes started last, 16 and 30 to 35 minutes into sign-off, since
       signoff starts its runs in the order of the rows.
     - high
     - The locked rows list the lanes first, then the flow, then the short
       benches. Each planted fault aims at the cheapest row that catches it.
     - the clean-clone CI run (43.4 minutes with the trained lane and training, against 82.7 before) and its
       timeline in the design notes (sign-off time); the 30-minute aim is
       pending (``ci_wall_time``).
   * - D4
     - The ladder rang at its section resonance, which added 874 time points
       and 442 rejected steps to 50 bits of lane.
     - medium
     - A series R-C damper (100 Ohm with 113 fF long, 102 fF short) across
       every section's inductance, with the model's S21 built from the
       same file and the skin term refitted.
     - channel rows and channel_ladder_pulse (1.91 % long, 1.05 % short);
       the lane's cpu_s at every corner (732 to 824 for 169 bits in the
       clean-clone run, against 1655 to 1767 for 180 bits before).
   * - D5
     - The comparator's 3-sigma offset band was -8.5 to +6.3 mV against
       5 mV, and no preamplifier had been tried.
     - medium
     - Complementary clocked, integrating preamplifiers ahead of the
       StrongARM, tails released once valid rises.
     - zcal_comparator_offset (8 samples at tt, band -3.93 to +3.63 mV);
       ``make cmp_offset_mismatch`` (64 samples, band -3.56 to +3.58 mV, in
       the design notes).
   * - D6
     - The T/2 set's price (S of 4.46 against 3.59 for a T-spaced set on the
       long channel) is printed, but not what it buys in eye, edge spread
       and timing margin. The codes were solved before tap_main was drawn.
     - medium
     - The two sets side by side at every corner, and the codes solved
       again on the extracted block.
     - model bench figures at every corner on both channels (eye without
       and with both aggressors at their worst phase, edge spread, timing
       margin, S); ``doc/plots/t2_against_t_slow.png`` (``make compare``);
       ``make codes`` on the extracted tap_main.
   * - T1
     - A plain resistor k Z0 across each section's inductance adds about
       51/k dB at 1.25 GHz on the long channel, so damping to a Q of 2 would
       add about 13 dB of loss.
     - high
     - A series R-C damper with its corner near the section resonance, in
       the model's S21 too, skin and dielectric terms fitted with it.
     - channel rows (long 13.99 dB, short 3.99 dB at 1.25 GHz; crosstalk
       -30.1 and -30.0 dB) and channel_ladder_pulse.
   * - T2
     - Trained sets differ by corner, so a trained set proves no single
       code set on both channels.
     - high
     - The binding lanes run the stored set (preset 0) at every corner, and
       one lane of the project's own runs the trained set at slow.
     - the binding lanes run preset 0 at every corner; lane_trained (a
       configuration of its own) runs the set that training picks at slow;
       presets enter only with the model eye of K2.
   * - T3
     - A PRBS15 period does not fit the training wait, and a one-sided
       count ranks an asymmetric eye above a larger one.
     - medium
     - 4096-bit window inside the wait, a two-sided count and a failing
       count.
     - the count model (``tests/test_counts.py``); logic bench cases at
       each corner's table, late answer, silent back channel, failing
       table, tie and mode change.
   * - T4
     - One preamplifier cannot serve both common modes, and 8 samples do
       not show 3 sigma.
     - medium
     - A preamplifier for each search, offsets at both common modes, and a
       64-sample make run.
     - zcal_comparator_offset (the larger of the two searches per sample);
       ``make cmp_offset_mismatch`` (both searches, 64 samples).
   * - T5
     - If every preset needed tap responses of its own, each corner would
       need 16 more driver runs.
     - medium
     - Counts reuse the mode's responses, the binding lanes need no counts,
       and the model's planted fault aims at a row without presets.
     - the binding lanes and the model fault's row (short_eye_model) need no
       presets; the model bench computes every preset's count from the
       edges it already simulates (cpu_s of the model bench).
   * - K1
     - A count of the samples within th of zero on the decided side drops
       a bit that is decided wrong by more than th, so the count falls once
       errors appear, and a narrow eye can rank below a wide one.
     - high
     - The far end counts against the sent bit, errors included (expected
       count is the sum of Phi((th - s v)/sigma)). One failing count a mode,
       the count of preset 0's slow window scaled to the limit eye, is
       stated as an approximation.
     - ``tests/test_counts.py`` (known answer, a wrong bit counts); the
       model bench's preset counts at every corner.
   * - K2
     - A long-mode preset admitted on its slow eye height alone can lack
       width, and tt and fast, where training also picks, were not checked.
     - medium
     - A preset enters only with at least 75 mVppd (250 short) and 0.5 UI
       of window eye at tt, slow and fast.
     - ``make presets`` (admitted and rejected sets printed);
       ``tests/test_presets.py``.
   * - K3
     - A signed guard passes a stale table, and an exact match fails on one
       rounding flip.
     - medium
     - train_table_diff is the largest absolute difference, with the
       failing counts at slow; the row allows 2 counts. The generated
       include is compared with a fresh generation.
     - train_counts_current (every corner); ``tests/test_logic_codes.py``.
   * - K4
     - Eight 21-bit presets in two modes, eight counts and the training
       registers do not fit 5-bit addresses one field each.
     - medium
     - Tables and counts are reached through TABLE_INDEX and TABLE_DATA;
       the preset count is held to 1 to 8.
     - the reset test reads every address and table field; logic bench.
   * - K5
     - With a level bc_valid and a latency above 64 word clocks, the next
       request can take the previous answer; an abort left the trained
       mode at a set training never chose.
     - medium
     - Four-phase handshake on the word clock inside the 1024-clock
       time-out; an abort loads preset 0 into both modes.
     - logic bench cases stale, late, silent, stops_answering, mode_change
       and restart, with a level-style far end (300-clock answer,
       80-clock release).
   * - G1
     - tap_skew and the block benches time the taps only at the stored
       sets, so a tap stored at 0 has no pad edge to time, and the full
       code, where every segment follows the tap, is timed nowhere.
     - medium
     - A tap stored at 0 keeps its 1-unit segment (taken from main), so it
       is timed like any other. The side-tap block bench loads each cell
       with every segment of its tap selected (15 or 31 units), which does
       not depend on the stored sets.
     - tap_skew and pulse_width_error (the zero-tap rule in the driver
       bench); tap_side_edge and tap_side_duty (signoff/tap_side.toml).
   * - G2
     - Sizing the side taps to the pad edges of their single-finger
       schematics misses the shift that the extracted clk_buf gives the I
       and Q select clocks, whose loads differ.
     - medium
     - The side taps are sized against the driver bench's tap timing, in
       which the I and Q buffers carry their own muxes, latches and wire,
       and the rows are judged with all four blocks extracted.
     - tap_skew and pulse_width_error at tt, slow and fast with tap_main,
       tap_side, tap_post2 and clk_buf extracted.
   * - G3
     - A netlist that holds every drawn cell passes the lane's check even
       when post2 is wired to the 15-unit cell, which moves post2 by a few
       ps, under the 10 ps limit.
     - low
     - Tests read the retimer level, the clock levels and the driver
       bench's deck and require tap_main at main, tap_side at pre2, pre1
       and post1, tap_post2 at post2, and clk_buf at all six buffers. The
       lane and model benches refuse a netlist that lacks any extracted
       drawn cell.
     - ``tests/test_drawn_sources.py``; ``tests/test_drawn_netlist.py``.
   * - G4
     - A circuit fault planted in the schematic of a drawn block no longer
       reaches the slice, which simulates the extraction.
     - low
     - No circuit fault sits in a drawn block: seg_select and zq_vref stay
       schematics, and the model fault (seg_select) still moves
       short_eye_model. Each drawing script gets its own layout slip.
     - the [[fault]] entries of signoff/orcfirdriver.toml,
       signoff/tap_side.toml and signoff/clk_buf.toml.
   * - G5
     - After a drawing script or a drawn schematic changes, the stored
       codes and presets stay as they were, and nothing says they are
       stale.
     - medium
     - ``make codes`` and ``make presets`` store a SHA-256 of the drawn
       blocks' schematics and drawing scripts, and a test compares it with
       the files as they are. The count tables are held by
       train_counts_current.
     - ``tests/test_drawn_sources.py``; train_counts_current.
   * - V1
     - Slow, model on the sign-off's own tap edges: the stored T/2 set
       leaves 133 mVppd without crosstalk, 25 mVppd with both aggressors at
       their worst phase and 0.23 UI of timing margin at 1e-12, while a
       T-spaced three-tap set on pre2, main and post2 of the same driver
       (smallest S of its own tau2 sweep) leaves 177 mVppd, 69 mVppd and
       0.34 UI. Every preset is a T/2 set, so training keeps preset 0 at
       every corner and the trained lane repeats the binding one.
     - high
     - Presets from four families (T/2 or T target, five taps or the three
       I taps), each from its own tau2 sweep; the model prints every
       preset's figures and the pick at each corner; the trained lane gets
       rows of its own.
     - ``make presets`` (eight presets a mode from the four families);
       every preset's figures and the pick at each corner in the model
       bench; training picks long preset 7 (family 4) at tt and slow;
       lane_trained, lane_trained_eye_height and lane_trained_eye_width.
   * - V2
     - A clean clone on 8 cores about 1.5 times slower per CPU-second: five
       sign-off runs, the tests and the model bench's tap runs at once put
       the load at 13 to 28, the clock bench at slow ran past its 15-minute
       time-out, and CI failed after 69 minutes.
     - high
     - The lanes and the flow start first at normal priority. Every other
       command bench, the tests and the drawn blocks' configurations run at
       the lowest priority. Every time-out is at least three times the
       bench's wall time in the clean-clone run.
     - ``.ci/run`` on a clean clone; the run's timeline and the idle slow
       lane's CPU time in the design notes (sign-off time).
   * - V3
     - Extracted, slow_cold (ss, 1.14 V, -20 C): tap_main's duty error is
       10.9 ps and clk_buf's crossing 2.16 ps against 10 and 2, and
       tap_main's duty error is 9.5 ps at fast_hot_low, while the drawn
       blocks were signed off at the three corners only.
     - medium
     - The two temperature crossings are in each drawn block's locked
       limits, and tap_main and clk_buf were mended for them.
     - tap_main_edge, tap_main_duty, tap_side_edge, tap_side_duty,
       clk_buf_block_crossing and clk_buf_block_duty at five corners;
       tap_skew, pulse_width_error and clk_buf_crossing in the slice.
   * - V4
     - The slice's configuration lists the cmp_offset bench, which no row
       runs, so its sign-off reports a bench that was never run.
     - low
     - The bench is listed only in the configuration of the 64-sample make
       run, whose row holds its 3-sigma band.
     - ``make cmp_offset_mismatch`` (``benches/cmp_offset.toml``).
   * - V5
     - pulse_width_error is 9.56 ps at tt against 10, set by per-weight
       device skews in seg_select, and the tap timing was never run under
       mismatch.
     - medium
     - A 64-sample fixed-seed run of the driver bench's tap timing at tt,
       both modes' stored sets, recorded with its mean, sigma and worst.
     - ``make tap_timing_mismatch``, run once over 64 samples (design
       notes, tap timing under mismatch): both rows lie over 10 ps in most
       samples, so the figure stands unmet in the list of open items.
   * - W1
     - A trained-lane width row of 0.6 UI leaves about 0.05 UI against the
       three-tap set's larger edge spread, and if training kept preset 0 its
       135 mVppd would miss a 150 mVppd row.
     - high
     - Rows of 150 mVppd and 0.55 UI, set from the measured lane of preset 0
       and the model's figures of the three-tap set, with a budget line.
     - lane_trained_eye_height, lane_trained_eye_width and
       lane_trained_model_agreement (``signoff/lane_trained.toml``).
   * - W2
     - The three-tap family moves every unit of pre1 and post1 to main, whose
       delay follows its load, yet its count reuses preset 0's responses,
       and the tap timing rows run on the stored sets only.
     - medium
     - A make run simulates every preset's own responses and tap timing at
       slow and records how far the reused counts and eyes are from them.
     - ``make preset_reuse`` at slow, recorded in the design notes (cost
       of reuse); lane_trained_model_agreement, whose model waveform is
       built from the trained set's own tap responses.
   * - W3
     - The pad bus across the 18 segments and each tap's nets to its
       seg_selects lie in no leaf, so a drawn output stage without them
       shows the pad lighter than it is.
     - medium
     - Those nets keep estimated loads in the level above, computed from the
       drawn floorplan's lengths.
     - pending: return loss and tap timing once the output stage is drawn.
   * - W4
     - train_timeout fires, the late bc_valid arrives near 1100 word clocks
       after a new run has raised bc_req, and the old preset's count is
       booked to preset 0; the same after a mode change in mid-window.
     - medium
     - Each request carries a tag (mode and preset) that the far end
       returns, and tx_train ignores an answer whose tag does not match.
     - logic bench cases late_answer_restart, mode_change_in_window and
       other_tag at tt, slow and fast; the planted fault
       ``tests/faults/tx_train_any_tag.patch``.
   * - W5
     - A count at the best instant alone always ranks the three-tap family
       above the T/2 sets at slow, so training reduces to the largest eye
       and the T/2 target's edge gain weighs nothing.
     - medium
     - The far end counts at its best instant and 0.1 UI either side and
       returns the sum.
     - ``tests/test_counts.py`` (three-phase sums with known margins);
       the counts of every preset at tt, slow and fast in the model bench
       and ``model/train_counts.json``.
   * - P1
     - bc_valid held high after an answer, or a mode change while a
       request is open, could leave training waiting with no time-out
       and bc_req high, on a preset proven at no corner.
     - high
     - None needed as built. One 1024-clock count covers the wait for
       bc_valid to fall and the wait for the answer, and a mode change
       drops bc_req and loads preset 0.
     - logic bench cases valid_stuck, mode_change and
       mode_change_in_window at tt, slow and fast.
   * - P2
     - An answer with another tag holds the level handshake, so a late
       answer that meets a new request could block that request until its
       time-out. The 4-bit tag names the mode and preset but not the run,
       so an answer more than about 1100 word clocks late to preset k of
       an earlier run is taken by preset k of a new run.
     - low
     - The far end holds an answer to a request that was already dropped
       for its release time only, then counts the open request from its
       own rise. A far end that answers twice ends training with
       train_timeout and preset 0. The run limit of the tag is stated in
       the logic notes. A wider tag was not built.
     - logic bench cases late_answer_restart and other_tag at tt, slow and
       fast.
   * - P3
     - The failing count is set above every count that the model gives,
       so train_fail is never set around the model's tables, and a fail
       loads preset 0 even when the far end measured another set as
       better.
     - medium
     - A fail keeps preset 0 because it is the one set proven on both
       channels. The path is run with counts moved to and above the
       failing count. In short mode the failing count is the whole window
       and train_fail cannot be set (design notes, short-mode failing
       count).
     - logic bench cases fail and fail_edge.
   * - P4
     - The trained lane's rows were set from one expected pick (the
       T-spaced three-tap set). If the count picked another set, the rows
       could fail while training worked, and the agreement row would rest
       on preset 0's responses.
     - medium
     - Training picks family 4 (-3, 57, -24) at slow. Its lane meets the
       rows with 187.6 mVppd and 0.704 UI, and the agreement row simulates
       the trained set's own tap responses.
     - lane_trained rows; ``make preset_reuse`` (cost of reuse).
   * - P5
     - The table is ordered by family, so a tie between a family 3 and a
       family 4 set keeps the T-target set. The fill rule does not say
       when it ends once every family is spent, nor how equal S values
       are ordered.
     - low
     - A tie keeps the lower family, and preset 0 (the stored T/2 set)
       wins every tie it is in. The fill ends when every family's
       candidates are spent. Equal S is ordered by the lower tau2, and S
       is the sum of the real coefficients before scaling.
     - ``tests/test_presets.py`` (fill order, leaders, spacing, a table
       of one family).
   * - X1
     - ``make preset_reuse`` at slow: short preset 4, which training keeps
       at slow, gives tap_skew 10.95 ps and pulse_width_error 11.55 ps
       with its own codes, and ten figures of seven presets lie at 10.06
       to 12.52 ps. Main's pulse through de is 387.5 to 390.6 ps when main
       drives 74 to 77 units, because the seg_select skews were tuned on
       the stored sets.
     - high
     - A tap's timing must stop following the code. The mechanism was
       found (design notes, tap timing that follows the code) and seven
       circuit attempts were recorded, none of which held both modes, so
       the circuit is unchanged. A preset's rows judge the taps it drives,
       and ``make presets`` admits a set only with tap_skew and
       pulse_width_error within 10 ps at slow in the reuse run. Long preset
       3 and short presets 1, 3, 4, 5 and 6 were dropped.
     - ``make preset_reuse --timing-only`` at slow (2855 CPU-s): every
       admitted preset within 10 ps; ``tests/test_presets.py``
       (admission). The circuit fix stays open in ``signoff/pending``.
   * - X2
     - The ranking threshold of short mode (327 mV) must give every short
       preset a count, so the window scaled to the 250 mVppd limit counts
       all 12288 bits and train_fail can never be set in short mode.
     - medium
     - Training ends with a verify request: the kept preset is counted
       again at half the mode's limit eye (30 mV long, 125 mV short) with
       a verify bit in the tag, against the mode's reference count (preset
       0's slow window scaled to the limit eye, at the same threshold:
       49 long, 650 short).
     - logic bench cases verify_fail (long and short, preset 0 loaded and
       the tie kept), verify_other_bit_timeout, verify_other_bit_answer
       and verify_timeout at tt, slow and fast, and verify_mode_change;
       verify and reference
       counts in the model bench and ``model/train_counts.json``;
       ``tests/test_counts.py``.
   * - X3
     - Tap timing under mismatch was weighed only against its own 10 ps
       rows (tap_skew over 10 ps in 44 of 64 samples, pulse_width_error
       in 59), not against the eye that those rows protect.
     - medium
     - ``make eye_mismatch`` moves every tap's rising and falling far-end
       response by independent Gaussian offsets (4.75 ps a side-tap edge,
       2.5 ps a main edge) over 64 fixed-seed draws and prints the eye,
       margin and spread of each mode's stored and kept sets at slow. No
       per-tap timing trim is built.
     - ``make eye_mismatch``, recorded in the design notes (what mismatch
       costs the eye) and the datasheet; tap_timing_mismatch stays in
       ``signoff/pending``.
   * - X4
     - The edge-spread stretch row (0.15 UI) is out of reach for five taps
       at T/2 on the long channel, yet the documents gave no bound.
     - medium
     - ``make spread_bound`` searches continuous weights of the five taps
       (differential evolution, fixed seed and counts) for the least
       spread under a floor on the eye. The row stays printed as missed.
     - ``make spread_bound``, recorded in the model notes (edge-spread
       bound); edge_jitter_model (stretch, printed).
   * - X5
     - The README and the datasheet said that every row of the project's
       own is met, then listed four of the project's own figures as unmet.
     - low
     - Both documents name the open figures of the project's own.
     - README (results); datasheet (open items).
   * - X6
     - The logic's setup slack at slow was 0.04 ns, held by the
       half-period path from the divider to calck.armed, with cal_out to
       zcal.zpu through the comparator's 2 ns next.
     - medium
     - cal_out and cal_valid are registered on the word clock before
       tx_zcal decides (calibration 122 word clocks, 12 more), the word
       phase that enables calck comes from a flop of its own, and the
       received word is registered ahead of the PRBS checker.
     - flow rows: setup and hold slack 0.26 and 0.20 ns at slow, 1.06 and
       0.10 ns at fast, 0 route violations (``make flow``); logic bench.
   * - X7
     - A test applied each logic fault patch to a copy and asserted that
       the bench failed, which repeats signoff's own fault check.
     - low
     - The test is removed. The faults are checked by signoff alone.
     - the [[fault]] entries of ``signoff/orcfirdriver.toml``.
   * - X8
     - On a clean clone, ``make lane`` ran the lane at tt, where the
       model_agreement row (judged at slow only) gets no value, so it
       ended with an error after a lane of 0 errors.
     - medium
     - ``make lane`` runs the lane at slow, where every row of its bench
       gets a value.
     - ``make lane`` on a clean clone with an empty HOME after
       ``pip install -r requirements.txt`` and ``make build``: exit 0 in
       704 s, all seven rows of the lane bench met at slow (0 errors in
       128 bits, 129.6 mVppd, 0.655 UI, 7.15 pJ/bit, model 8.2 % from the
       lane).
   * - Y1
     - From (3.125 GBd, short) to (2.5 GBd, long) with reach written
       first, the refused pair (3.125, long) is met on the way, and either
       the long trace runs on short codes or training loads a table that
       does not exist.
     - high
     - Rate and reach are two fields of one register written together; a
       refused pair changes no field, code or training run.
     - pending: the second line rate is not built yet.
   * - Y2
     - Long reach at slow: the kept set verifies above the limit count
       and preset 0, 44 mVppd lower at every aggressor phase, is loaded
       where the kept set was still open.
     - medium
     - Preset 0 is verified too, and the set of the smaller verify count
       is loaded (the kept preset on a tie), with train_fail set.
     - logic bench cases verify_fail at tt, slow and fast (preset 0
       loaded, and the tie that keeps the kept preset).
   * - Y3
     - A faster word clock takes 1.28 ns from every path, and the gearbox
       at ck390 lies outside a constraint stated only on the word clock.
     - medium
     - ck390 constrained at 2.56 ns and the word clock generated from it.
     - pending: the second line rate is not built yet. Today's flow gives
       0.26 ns of setup slack at slow at 156.25 MHz.
   * - Y4
     - Ten lanes at once on eight cores give each lane 8/11 of a core.
     - medium
     - The 3.125 GBd configuration runs at the lowest priority.
     - pending: the second line rate is not built yet.
   * - Y5
     - A preset that drives no unit on a tap has no pad edge there, so a
       measurement on that tap fails; at 3.125 GBd a 320 ps pulse would be
       read against 400 ps.
     - medium
     - A preset's rows judge the taps it drives and print a tap at zero as
       not driven. The rows taking the mode's UI come with the second
       line rate.
     - ``make preset_reuse`` (taps at zero printed as not driven);
       ``tests/test_preset_reuse.py``. The 3.125 GBd rows are pending.
   * - Z1
     - A failed verify of the kept preset, then no answer to preset 0's
       verify: the time-out loads preset 0 and sets train_timeout, and
       train_fail stays set, a state that no document described and no
       case reached.
     - medium
     - The state is kept, because the kept set did fail its verify, and
       the register map and training text describe it.
     - logic bench cases verify_second_timeout at tt, slow and fast.
   * - Z2
     - The same, with a mode change while preset 0's verify is open:
       train_fail stayed set with none of done, timeout or busy.
     - low
     - A mode change that stops training clears train_fail.
     - logic bench cases verify_mode_change_second at tt, slow and fast.
   * - Z3
     - The ranking keeps preset 0 and its verify fails: no second verify
       runs, which is right, but VERIFY_FIRST reads 0, which the register
       map described as preset 0's verify count, and no case reached the
       branch.
     - low
     - VERIFY_FIRST is described as the count of the second verify, 0
       when none ran.
     - logic bench cases verify_fail_preset0 at tt, slow and fast.
   * - Z4
     - The kept preset and preset 0 both answer a verify of 0xFFFF, more
       than a three-phase window can count (12288): the tie keeps the
       kept preset, which failed its verify.
     - low
     - None. The tie rule of the plan stands, and a count above 12288
       can only come from a far end out of its duty.
     - none
