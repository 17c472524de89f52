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
through it (V1 to V4).

Each finding below states the case that fails, how much it matters, what the
design does about it, and the test or run that covers it. A cover marked
pending names a part that is not built yet, and the same item stands in
``signoff/pending``.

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
     - pending: the calibration logic is not built yet (logic bench cases
       beyond and just inside each end).
   * - R3
     - Binary conductance fingers over a 3:1 switch span give steps from 7 %
       down to 1 %, and code 0 reaches only 48 Ohm at fast. A successive
       approximation leaves a whole step, and the pull-up inherits the
       pull-down's.
     - high
     - Six trim bits with every step at 2 % or less, code 0 at least 55 Ohm
       at fast, code 63 at most 45 Ohm at slow, every segment within 3 % of
       the code.
     - impedance bench (trim sweep, hand-set code at tt); zcal rows pending
       with the calibration loop.
   * - R4
     - A 200 Ohm replica against 200 Ohm sits at vdd/2 while a driving leg
       drops vdd/4, so the switch is calibrated at the wrong drop, about 3 %
       of the unit with one sign in every sample.
     - medium
     - Calibrate at the driver's own drop (see C1 for the pull-up).
     - pending: replica, reference and comparator are not built yet.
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
       aggressors); the crosstalk budget figures are pending with the model
       budget.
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
     - pending: the planted faults are not written yet.
   * - C1
     - The pull-up replica is calibrated against the 7-unit pull-down
       replica, which then carries 3 vdd/4, three times its calibrated drop.
       At tt its unit reads about 4.56 kOhm, so the pull-up ends near
       54 Ohm, 9 % high, with no budget term for it.
     - high
     - The pull-up replica is calibrated against its own off-chip 600 Ohm
       to vss, compared with 3 vdd/4. The 7-unit pull-down replica is
       dropped, and the pull-up budget carries no inherited pull-down error.
     - pending: zq_replica, zq_vref and zq_cmp are not built yet; the rule is
       part of their description in the README.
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
     - pending: tx_zcal and the comparator are not built yet.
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
     - Once tap_main is drawn, the lane extracts it from the generated
       layout and uses that netlist at every corner, fails if the extraction
       is missing, and labels its figures as extracted.
     - pending: tap_main is not drawn yet.
