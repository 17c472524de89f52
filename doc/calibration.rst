Impedance calibration front end
===============================

Design
------

Each driver leg is trimmed at its own operating point. A pull-down replica pulls the pin zqd
against 600 Ohm on the board to vdd, and a pull-up replica pulls zqu against 600 Ohm to ground.
At 200 Ohm (21 units of 4.2 kOhm) zqd sits at vdd/4 and zqu at 3 vdd/4, which is the drop of a
driver leg into 50 Ohm to vdd/2. A selector passes one replica node and its reference to a clocked
comparator, and tx_zcal searches zpd, then zpu, on the comparator's decisions.

.. list-table:: Blocks
   :header-rows: 1

   * - cell
     - ports
     - contents
   * - zq_replica
     - zqd zqu zpu0..zpu5 zpd0..zpd5 cal_en vdd vss
     - the driver's sst_unit16, sst_unit4 and sst_unit1 (21 units), their txp halves held low on zqd
       and their txn halves held high on zqu, with their own code and enable inverters
   * - zq_vref
     - vref_lo vref_hi cal_en vdd vss
     - four equal rppd of 6.7 kOhm between a PMOS and an NMOS cut switch
   * - zq_sel
     - zqd zqu vref_lo vref_hi cal_pu inp inn vdd vss
     - two transmission-gate 2:1 selectors, a 5 kOhm rppd after each board pin, 1 pF on each output
   * - zq_cmp
     - inp inn ck out valid vdd vss
     - StrongARM with NMOS and PMOS input pairs, kickback dummies, NOR set-reset latch, valid gate

cal_pu low passes zqd to inp and vref_lo to inn, and cal_pu high passes zqu and vref_hi. cal_out
is high when inp is above inn in both searches, so a high cal_out adds pull-down fingers in the
first search and removes pull-up fingers in the second.

Replica
~~~~~~~

The replica is three of the driver's own unit cells side by side, of weights 16, 4 and 1, so every
replica branch is one of the driver's drawn branch sizes with its trim gating. A driver segment
carries a held bit by pulling one half up and the other down, and the replica does exactly that,
so each shared trim and enable switch carries one replica current as in the driver. cal_en low
turns off the enable switches and the data switches of both halves. The replica makes its own
code and enable inversions with minimum inverters, because its code lines reach it 100 um from the
driver's code bus.

Reference
~~~~~~~~~

The string draws 45 uA and each tap has a 5 kOhm source. The rppd are 4 um by 103 um, so the
mismatch of one resistor is near 0.15 %. The cut switches (50 um PMOS, 20 um NMOS) are about
37 Ohm each and put the taps 0.8 mV above vdd/4 and 0.9 mV below 3 vdd/4 at tt. The calibration
follows that by 0.7 Ohm of 200, and we left it.

Comparator
~~~~~~~~~~

The comparator must decide at a common mode of vdd/4 (0.285 V at 1.14 V), where only a PMOS pair has
gate drive, and at 3 vdd/4, where only an NMOS pair has. Each pair therefore drives its own clocked,
integrating preamplifier, and both preamplifiers feed one StrongARM latch through NMOS pairs that stay
off until the preamplifier has built up gain. The latch's offset is then divided by that gain instead
of adding to the input pairs'.

.. list-table:: Comparator stages
   :header-rows: 1

   * - stage
     - devices
     - nodes
   * - PMOS preamplifier
     - 48 um by 1 um pair on a 1.5 um tail, resets to ground
     - pa, pb rise from ground
   * - NMOS preamplifier
     - 192 um by 1 um pair on a 2 um tail, precharge to vdd
     - na, nb fall from vdd
   * - followers
     - 48 um by 0.5 um PMOS gated by na, nb, resets to ground
     - ha, hb rise from ground
   * - second stage
     - two 8 um by 0.5 um NMOS pairs gated by pa, pb and by ha, hb
     - discharge p and q, the latch sources
   * - latch
     - 2 um by 0.26 um NMOS and PMOS, precharge to vdd
     - xp, xn

A high inp slows pa and speeds pb, and speeds the fall of na and so the rise of hb. Either way p falls
first, xp falls and out is set. The gate areas give 0.45 mV (PMOS) and 0.40 mV (NMOS) sigma of pair
offset with the kit's Pelgrom coefficients. Each second-stage pair (2.8 mV) turns on only when its
gates have risen by an NMOS threshold, when the preamplifier ahead of it has a gain of about 5.

The gain that na and nb build up for a given fall grows with the NMOS pair's gm/I, so the pair is
wide and short and runs near weak inversion on the tail's current. Its sources then sit above 0.5 V
at 3 vdd/4, and na and nb keep it saturated only down to about 0.65 V, while the followers start to
conduct only a PMOS threshold below vdd. The followers are wide so that ha and hb rise while the pair
still has gain. Their own nodes keep them apart from the PMOS pair's large drains.

en is a NOR of the first clock inverter and valid. It drives the NMOS tail and, inverted, the PMOS
tail, so both preamplifiers start two inverter delays after cal_ck and stop once valid rises. Nothing
draws current while cal_ck is low: both tails are off, and the precharged and reset nodes hold the
second stage off.

xp and xn each drive one equal inverter, and the NOR latch and the valid gate hang on those
inverters. Loading xp and xn with the latch directly pulled each decision towards the last one by
about 2 mV. out holds through the precharge. valid rises once either side has fallen and falls in
the precharge.

The comparator has 70 MOSFETs (56 before the preamplifiers). The 14 added are the NMOS
preamplifier's precharge, the followers and their resets, the second NMOS pair and the enable gate. The wider NMOS pair
and followers added no device.

Kickback
~~~~~~~~

The input pairs' channels form when the tails turn on and vanish when they turn off. Without
countermeasures that drew about 0.2 pC from each input a decision. The replica node (150 Ohm)
recovers within a nanosecond, but the 5 kOhm reference does not, and at the next decision it sat
up to 25 mV off its level. Three measures keep the error under 1 mV:

- Each input also drives a dummy with source and drain tied to a clock of the opposite sense. The
  dummy's channel vanishes as the pair's forms. The pairs run near threshold and gain far less
  channel charge than their area suggests, so the dummies are smaller than the pairs (30 um by 2 um
  NMOS, 14 um by 1 um PMOS).
- zq_sel puts 5 kOhm (a rppd of 0.75 of a string resistor) between each board pin and its switch,
  and 1 pF on each comparator input, so both inputs see the same source and what is left of the
  kickback settles alike on both. A change of cal_pu moves both inputs with the same 11 ns time
  constant. A code change settles to 1 % within the 8 word clocks before a decision.
- The tails stop once valid rises. Left on, the NMOS pair's sources fell to ground after the
  decision and drew a charge that the two sides returned at slightly different rates.

Clocking
--------

tx_logic makes cal_ck from ck312 while cal_en is high. cal_ck rises 3.2 ns before the word-clock
edge on which tx_zcal samples cal_out and cal_valid, and falls 1.6 ns after it, so the comparator
has 3.2 ns to decide and 1.6 ns to precharge. One inverter and the enable gate take cal_ck to the
NMOS tail, a further inverter to the PMOS tail, three inverters to the resets and four to the
precharge. The replicas and the reference are off while cal_en is low (by construction, not simulated by the bench).

Note that the first decision after cal_en rises is taken on inputs that are still settling. The
logic waits 8 word clocks (51 ns) before it uses one.

Verification
------------

The zcal bench (``python3 -m benches.zcal_bench``) runs at each corner and for each mismatch
sample:

1. ``benches.zq_sweep.measure`` simulates the four leaves as transistors on the board resistors.
   Two DC sweeps give the replica resistance at each of the 64 codes, R = 600 V/(vdd - V) for the
   pull-down and R = 600 (vdd - V)/V for the pull-up, and an operating point gives both references.
   The offset at each common mode comes from a bisection on the far end of the board resistor,
   with the replica at the code nearest 200 Ohm. Each trial clocks the comparator twice at one input
   and reads the second decision at the sample time, and the offset is the node minus the reference
   at the trial's operating point. The decision time is the later of the delays from cal_ck to
   cal_valid at 1 mV either side of the threshold. A bisection resolves 0.2 mV at the node. The
   trials use Gear integration, because a test deck of the comparator stopped on a too small time
   step with the trapezoidal rule.
2. ``benches.logic_run.calibrate`` runs tx_zcal in Icarus against the loop model with those figures.
3. ``benches.impedance`` sweeps the driver over all 64 codes with each pad loaded by 50 Ohm to
   vdd/2. Z_pu = (vdd - V_pad)/I and Z_pd = V_pad/I are read at the codes found, and the worse
   (farther from 50 Ohm) of txp and txn is reported.

Every deck of one run is built from the same netlist, so a mismatch sample draws the same devices
in each of them. The bench took 77 CPU-s at tt without mismatch, and the tt run with its 8 mismatch
samples 1765 CPU-s (``signoff sim``, two runs at a time).

The offset bench cmp_offset (``python3 -m benches.cmp_offset``) runs step 1 alone and prints
offset_lo_mv, offset_hi_mv, their larger (cmp_offset_mv), decision_ns and cpu_s. 8 samples bound
sigma only to about 1.8 times their own spread, so ``make cmp_offset_mismatch`` runs it over 64
fixed-seed samples at tt, two at a time, and prints mean, sigma and the band of mean plus or minus
3 sigma of each offset (``CMP_CORNERS=tt,slow,fast`` adds the corner ends). The bench is listed
only in the configuration of that make run (``benches/cmp_offset.toml``), whose one row
(cmp_offset_sampled) holds the 3-sigma band of the 64 samples to the same 5 mV. CI does not start
it, and the slice's configuration lists no bench without a row.
Note that a mismatch sample draws its devices in netlist order, so the cmp_offset and zcal benches,
whose netlists differ, draw different devices for the same seed.

.. list-table:: Rows of the zcal bench
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
   * - zcal_pullup, zcal_pulldown
     - z_pu_ohm, z_pd_ohm
     - 45 to 55 Ohm
     - every corner
   * - zcal_pullup_mismatch, zcal_pulldown_mismatch
     - z_pu_ohm, z_pd_ohm
     - 45 to 55 Ohm
     - 8 samples at tt
   * - zcal_trim_step
     - trim_step_pct
     - 2 %
     - every corner
   * - zcal_code0
     - z_code0_ohm
     - at least 55 Ohm
     - fast
   * - zcal_code63
     - z_code63_ohm
     - at most 45 Ohm
     - slow
   * - zcal_comparator_offset
     - cmp_offset_mv
     - mean and 3 sigma within 5 mV
     - 8 samples at tt

The reference string has a bench of its own (``benches/zq_vref.sp``), an operating point that reads
both taps against vdd/4 and 3 vdd/4 with the string on and the supply current with it cut. Its row
zq_vref_level allows 3 mV, about 1.4 % of the impedance that the search finds. The schematic gave
-0.88, -1.00 and +0.85 mV at tt, slow and fast (``signoff sim signoff/orcfirdriver.toml zq_vref
--corner C``), with 44.7, 38.0 and 52.5 uA on and 1.6 to 2.9 nA cut.

The planted fault ``tests/faults/zq_vref_top_resistor.patch`` draws the top resistor of zq_vref
83 um long, so vref_hi sits near 0.79 vdd. Applied to a copy and run at tt only (``--samples 0``),
it gave Z_pu = 40.6 Ohm at zpu = 47 in the zcal bench, and vref_hi 44.7 mV high in the zq_vref
bench, whose row zq_vref_level is now the fault's target because it decides in an operating point
instead of two impedance sweeps.

Figures
-------

From the schematic (no layout is drawn), made by
``signoff sim signoff/orcfirdriver.toml zcal --corner C`` with the NMOS pair of 192 um by 1 um and
the followers of 48 um. Each of these runs also took the 8 mismatch samples at its corner.

.. list-table:: Nominal figures
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - zpu, zpd found
     - 25, 23
     - 45, 44
     - 9, 11
   * - Z_pu, worse leg (Ohm)
     - 50.36
     - 50.17
     - 50.36
   * - Z_pd, worse leg (Ohm)
     - 50.71
     - 50.49
     - 50.62
   * - cal_fail, cal_timeout
     - 0, 0
     - 0, 0
     - 0, 0
   * - offset at vdd/4 (mV)
     - 0.15
     - 0.23
     - 0.33
   * - offset at 3 vdd/4 (mV)
     - -0.20
     - -0.13
     - -0.30
   * - decision time at 1 mV (ns)
     - 1.36
     - 1.92
     - 1.01
   * - vref_lo, vref_hi against vdd/4, 3 vdd/4 (mV)
     - 0.80, -0.88
     - 0.93, -0.99
     - 0.86, -0.68
   * - largest trim step, both legs (%)
     - 1.56
     - 1.74
     - 1.63
   * - code 0, lower leg (Ohm)
     - 69.0
     - 84.9
     - 57.3
   * - code 63, higher leg (Ohm)
     - 35.6
     - 43.1
     - 30.2

Every search took 110 word clocks in those runs, and no corner set cal_fail or cal_timeout.
tx_zcal now registers cal_out and cal_valid before it decides, so a calibration takes 122 word
clocks. The zcal bench at tt was run again on that logic and gave the same codes (25, 23), the
same impedances (50.36 and 50.71 Ohm) and 122 word clocks. The zcal bench was not run again at
slow and fast, where the logic bench, on the transistor figures of its own zq_sweep runs, found
the codes of the table (45, 44 and 9, 11) in 122 word clocks.

Mismatch samples at tt (fixed seeds):

.. list-table:: Mismatch figures at tt
   :header-rows: 1

   * - sample
     - zpu, zpd
     - Z_pu (Ohm)
     - Z_pd (Ohm)
     - offset at vdd/4 (mV)
     - offset at 3 vdd/4 (mV)
   * - 1
     - 25, 24
     - 50.46
     - 50.24
     - 0.03
     - 0.96
   * - 2
     - 25, 24
     - 50.60
     - 50.27
     - -0.48
     - -0.89
   * - 3
     - 25, 24
     - 50.48
     - 50.26
     - 0.13
     - -1.04
   * - 4
     - 25, 24
     - 50.42
     - 50.32
     - 0.46
     - -0.90
   * - 5
     - 25, 23
     - 50.45
     - 50.79
     - 0.84
     - -1.98
   * - 6
     - 26, 23
     - 49.80
     - 50.76
     - -0.07
     - -0.05
   * - 7
     - 25, 23
     - 50.35
     - 50.75
     - 1.50
     - 0.24
   * - 8
     - 25, 24
     - 50.42
     - 50.24
     - -0.56
     - 1.24

Both impedance rows hold in every sample (Z_pu 49.8 to 50.6 Ohm, Z_pd 50.2 to 50.8 Ohm). The larger
offset of each sample lies between -1.98 and +1.50 mV, with a mean of -0.15 mV and a sigma of 1.26
mV, so the band of mean plus or minus 3 sigma is -3.93 to 3.63 mV, 1.07 mV inside the 5 mV of
zcal_comparator_offset. The sigma is 1.09 mV at 3 vdd/4 and 0.69 mV at vdd/4. Decision times under
mismatch were 1.34 to 1.38 ns at tt. The same 8 samples at slow gave 1.06 and 0.72 mV of sigma
(3 vdd/4 and vdd/4) and 1.90 to 1.93 ns, and at fast 1.08 and 0.72 mV and 1.01 to 1.02 ns. Z_pu and
Z_pd stayed within 50.1 to 51.2 Ohm at both.

The 64-sample run (``make cmp_offset_mismatch``, schematic, tt) gives a firmer figure:

.. list-table:: Offset over 64 fixed-seed samples at tt
   :header-rows: 1

   * - offset
     - mean (mV)
     - sigma (mV)
     - 3 sigma band (mV)
   * - at vdd/4
     - 0.16
     - 0.89
     - -2.51 to 2.83
   * - at 3 vdd/4
     - -0.07
     - 0.94
     - -2.90 to 2.76
   * - larger of the two
     - 0.01
     - 1.19
     - -3.56 to 3.58

The decision time was at most 1.40 ns, and the run took 5583 CPU-s (47 minutes on two cores, beside
other simulations on the machine). With the 48 um by 2 um pair the same run gave 1.22 mV at 3 vdd/4
and 0.72 mV at vdd/4. The vdd/4 path did not change, and its rise to 0.89 mV is not explained yet.
The zcal and cmp_offset benches draw different devices for the same seed, and a change to another
cell of the zcal netlist can redraw them, because the draws follow the order of the devices in the
netlist. The 8-sample row should therefore be expected anywhere in a band like the 64-sample one.
