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

The comparator must decide at a common mode of vdd/4 (0.285 V at 1.14 V) and of 3 vdd/4, where an
NMOS or a PMOS pair alone has about 0.28 V of gate drive. The NMOS pair (24 um by 1 um) discharges
the latch sources p and q directly. The PMOS pair (16 um by 1 um) charges a and b from ground, and
a and b pull q and p down through two 4 um by 0.5 um devices. A high inp therefore discharges p
first through either pair. The gate areas give 1.1 mV (NMOS) and 0.8 mV (PMOS) sigma of pair offset
with the kit's Pelgrom coefficients.

The NMOS tail is only 1.5 um wide, so p and q fall slowly enough for the pairs to build up a
difference before the latch (4 um by 0.5 um NMOS, 4 um by 0.26 um PMOS) regenerates. With an 8 um
tail and a minimum latch, the latch's own mismatch decided, and one mismatch sample showed
27 mV of offset at 3 vdd/4.

xp and xn each drive one equal inverter, and the NOR latch and the valid gate hang on those
inverters. Loading xp and xn with the latch directly pulled each decision towards the last one by
about 2 mV. out holds through the precharge. valid rises once either side has fallen and falls in
the precharge.

Kickback
~~~~~~~~

The input pairs' channels form when the tails turn on and vanish when they turn off. Without
countermeasures that drew about 0.2 pC from each input a decision. The replica node (150 Ohm)
recovers within a nanosecond, but the 5 kOhm reference does not, and at the next decision it sat
up to 25 mV off its level. Two measures keep the error under 1 mV:

- Each input also drives a dummy of its pair's size, with source and drain tied to a clock of the
  opposite sense. The dummy's channel vanishes as the pair's forms, so the two charges cancel at
  any common mode.
- zq_sel puts 5 kOhm (a rppd of 0.75 of a string resistor) between each board pin and its switch,
  and 1 pF on each comparator input, so both inputs see the same source and what is left of the
  kickback settles alike on both. A change of cal_pu moves both inputs with the same 11 ns time
  constant. A code change settles to 1 % within the 8 word clocks before a decision.

Clocking
--------

tx_logic makes cal_ck from ck312 while cal_en is high. cal_ck rises 3.2 ns before the word-clock
edge on which tx_zcal samples cal_out and cal_valid, and falls 1.6 ns after it, so the comparator
has 3.2 ns to decide and 1.6 ns to precharge. Four inverters take cal_ck to the tails. The
replicas and the reference are off while cal_en is low (by construction, not simulated by the bench).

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
   cal_valid at 1 mV either side of the threshold. A bisection resolves 0.2 mV at the node.
2. ``benches.logic_run.calibrate`` runs tx_zcal in Icarus against the loop model with those figures.
3. ``benches.impedance`` sweeps the driver over all 64 codes with each pad loaded by 50 Ohm to
   vdd/2. Z_pu = (vdd - V_pad)/I and Z_pd = V_pad/I are read at the codes found, and the worse
   (farther from 50 Ohm) of txp and txn is reported.

Every deck of one run is built from the same netlist, so a mismatch sample draws the same devices
in each of them. The bench costs about 70 CPU-s for the front end and 52 CPU-s for the driver
sweep at tt. In a mismatch sample the driver sweep needs gmin stepping at most points and takes
about 8 CPU-min.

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

The planted fault ``tests/faults/zq_vref_top_resistor.patch`` draws the top resistor of zq_vref
83 um long, so vref_hi sits near 0.79 vdd. Its row is zcal_pullup. Applied to a copy and run at tt
only (``--samples 0``), it gave Z_pu = 40.6 Ohm at zpu = 47, so the row failed.

Figures
-------

From the schematic (no layout is drawn), made by
``signoff sim signoff/orcfirdriver.toml zcal --corner C --samples 0``:

.. list-table:: Nominal figures
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - zpu, zpd found
     - 25, 24
     - 45, 44
     - 9, 12
   * - Z_pu, worse leg (Ohm)
     - 50.35
     - 50.16
     - 50.36
   * - Z_pd, worse leg (Ohm)
     - 50.12
     - 50.46
     - 49.97
   * - cal_fail, cal_timeout
     - 0, 0
     - 0, 0
     - 0, 0
   * - offset at vdd/4 (mV)
     - -0.02
     - -0.13
     - -0.22
   * - offset at 3 vdd/4 (mV)
     - -0.25
     - 0.03
     - -0.39
   * - decision time at 1 mV (ns)
     - 1.32
     - 1.91
     - 0.97
   * - vref_lo, vref_hi against vdd/4, 3 vdd/4 (mV)
     - 0.80, -0.88
     - 0.93, -0.99
     - 0.86, -0.68
   * - largest trim step, both legs (%)
     - 1.56
     - 1.73
     - 1.63
   * - code 0, lower leg (Ohm)
     - 68.9
     - 84.9
     - 57.3
   * - code 63, higher leg (Ohm)
     - 35.5
     - 43.1
     - 30.2

Every search took 110 word clocks, and no corner set cal_fail or cal_timeout.

Mismatch samples at tt, from ``signoff sim signoff/orcfirdriver.toml zcal --corner tt`` (8 samples,
fixed seeds):

.. list-table:: Mismatch figures at tt
   :header-rows: 1

   * - sample
     - zpu, zpd
     - Z_pu (Ohm)
     - Z_pd (Ohm)
     - offset at vdd/4 (mV)
     - offset at 3 vdd/4 (mV)
   * - 1
     - 24, 24
     - 51.14
     - 50.20
     - -0.49
     - -3.84
   * - 2
     - 25, 24
     - 50.49
     - 50.18
     - -0.80
     - 1.11
   * - 3
     - 25, 24
     - 50.54
     - 50.18
     - -1.03
     - 0.44
   * - 4
     - 25, 26
     - 50.45
     - 49.01
     - -3.80
     - -0.55
   * - 5
     - 26, 23
     - 49.83
     - 50.81
     - 3.08
     - 1.48
   * - 6
     - 23, 25
     - 51.62
     - 49.66
     - -1.66
     - -1.85
   * - 7
     - 24, 24
     - 51.23
     - 50.23
     - -1.70
     - -2.76
   * - 8
     - 26, 23
     - 49.92
     - 50.91
     - 0.44
     - -0.04

Both impedance rows hold in every sample (Z_pu 49.8 to 51.6 Ohm, Z_pd 49.0 to 50.9 Ohm). The
comparator offset row does not. The larger offset of each sample gives a mean of -1.1 mV and a
3 sigma band from -8.5 to 6.3 mV against 5 mV. The nominal offsets are under 0.4 mV, so the spread
comes from the devices' mismatch, and about 2.6 mV of sigma is twice what the input pairs alone
give. The latch and the second path through mx and my still add their own offset behind too
little gain. The calibration absorbs it well (4 mV at the node is about 1.8 % of the replica), but
the row is unmet.

Decision times under mismatch were 1.29 to 1.35 ns at tt.
