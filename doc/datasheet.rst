orcfirdriver datasheet
======================

orcfirdriver is a 2.5 GBd NRZ transmitter slice for IHP SG13G2 at 1.2 V. It
takes a 16-bit word on a 156.25 MHz word clock, serialises it on quadrature
1.25 GHz clocks, and drives a differential pad through a five-tap FIR whose
taps are T/2 apart. The driver is source-series terminated, 84 units a leg
of 4.2 kOhm each, and trims its own impedance to 50 Ohm against two
off-chip 600 Ohm resistors. One port serves a short trace (4 dB at
1.25 GHz) and a long one (14 dB) with one stored code set for each.

The slice is made of transistors throughout. Its control logic (register
block, calibration, sequencer, PRBS generator and checker, gearbox) is
synthesisable SystemVerilog. Four blocks are drawn and simulated as
extracted in the slice: the final mux and predriver of every tap (tap_main,
tap_side and tap_post2) and the clock buffer (clk_buf). The output stage
(seg_select at its five weights and sst_unit1 to 16) is drawn as well and
signed off alone, but the slice still simulates its schematics with
estimated wire loads, because with the drawn stage the return loss misses
-12 dB at fast (open items). Every other block is a schematic with
estimated wire loads. No compliance with a standard is claimed, and the
channels are the project's own models.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply (vdd)
     - 1.14 to 1.26 V, 1.20 V typical, one supply for core and driver
   * - Junction temperature
     - -20 to 105 °C
   * - Corners signed off
     - tt (1.20 V, 27 °C), slow (ss, 1.14 V, 105 °C, resistors, capacitors and HBT at wcs),
       fast (ff, 1.26 V, -20 °C, bcs)
   * - Line rate
     - 2.5 Gb/s NRZ (UI 400 ps)
   * - Calibration resistors
     - 600 Ohm from zqd to vdd and 600 Ohm from zqu to vss, on the board
   * - Far-end load in every figure
     - 100 Ohm differential with 200 fF a side

Ports
-----

tx_slice is the analog part. Every digital input is a full-swing CMOS level
from tx_logic or from the clock source.

.. list-table:: tx_slice
   :header-rows: 1

   * - Port
     - Dir
     - Function
   * - d[7:0]
     - in
     - byte from tx_logic, first line bit in d[0], sampled on the rising ck312
   * - ck312, ck625
     - in
     - byte clock (312.5 MHz) and second serialiser stage clock (625 MHz), in a fixed phase to cki
   * - cki, ckib, ckq, ckqb
     - in
     - 1.25 GHz quadrature clocks (I, Ib, Q, Qb); the taps are launched on them
   * - pre2_m[3:0], pre2_s, pre1_m[3:0], pre1_s, post1_m[3:0], post1_s, post2_m[4:0], post2_s
     - in
     - tap codes (magnitude in units, sign high for a negative tap); main takes the remaining units
   * - zpu[5:0], zpd[5:0]
     - in
     - pull-up and pull-down trim of the driver and the replicas
   * - oe
     - in
     - output enable; low turns every driver branch off
   * - cal_en, cal_pu, cal_ck
     - in
     - replicas and reference on; pull-up search selected; comparator clock
   * - cal_out, cal_valid
     - out
     - comparator decision (high: selected replica node above its reference) and its valid
   * - zqd, zqu
     - analog
     - calibration pins to the board resistors
   * - txp, txn
     - analog
     - differential pad, with the pad's ESD diodes
   * - vdd, vss
     - supply
     - 1.2 V and ground

.. list-table:: tx_logic
   :header-rows: 1

   * - Port
     - Dir
     - Function
   * - ck312, rst_n
     - in
     - byte clock; asynchronous reset, active low, released synchronously to ck312
   * - word[15:0], word_clock
     - in, out
     - core word, launched on the rising word clock (ck312 halved); word bit 0 goes first
   * - reg_addr[4:0], reg_wdata[15:0], reg_we, reg_rdata[15:0]
     - in, in, in, out
     - register port on the word clock; reg_rdata shows the addressed register one word clock later
   * - bc_req, bc_tag[4:0]
     - out
     - back-channel request for the count of the set now on the line, held until its answer, and
       its tag {verify, mode, preset}. A request with the verify bit set asks for the count at the
       mode's verify threshold
   * - bc_valid, bc_count[15:0], bc_count_tag[4:0]
     - in
     - the far end's answer on the word clock, held until it has seen bc_req low, with the tag of
       the request it answers. An answer whose tag is not the open request's is ignored
   * - check_word[15:0]
     - in
     - a received word for the PRBS checker, at any bit offset
   * - d[7:0] and every code, trim and calibration pin of tx_slice
     - out, in
     - to and from tx_slice

Registers
---------

Sixteen-bit registers on the word clock at 5-bit addresses. Bits not listed
read 0 and ignore writes. A tap register holds the magnitude in its low bits and the sign in
bit 7 (1 for a negative tap).

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x0
     - CTRL
     - rw
     - [0] mode (0 long, 1 short); [1] trim override; [2] PRBS generator on, in place of the core's
       word; [3] pattern (0 PRBS7, 1 PRBS15); [4] checker clear
     - 0
   * - 0x1 to 0x4
     - LONG_PRE2, LONG_PRE1, LONG_POST1, LONG_POST2
     - rw
     - [3:0] magnitude ([4:0] for post2), [7] sign
     - long-mode set (below)
   * - 0x5 to 0x8
     - SHORT_PRE2, SHORT_PRE1, SHORT_POST1, SHORT_POST2
     - rw
     - as the long set
     - short-mode set (below)
   * - 0x9
     - TRIM
     - rw
     - [5:0] zpu and [13:8] zpd, used while the trim override is set and cal_en is low
     - 32, 32
   * - 0xA
     - STATUS
     - ro
     - [0] ready, [1] cal_fail, [2] cal_timeout, [3] checker lock, [4] sequencer step time-out
     - 0
   * - 0xB
     - ERRORS
     - ro
     - checker error count, saturating at 65535
     - 0
   * - 0xC
     - ZCAL
     - ro
     - [5:0] zpu and [13:8] zpd found by the calibration
     - 32, 32
   * - 0xD
     - TRAIN
     - w
     - [0] a write of 1 after ready starts training (reads 0)
     - 0
   * - 0xE
     - TRAIN_STATUS
     - ro
     - [0] train_busy, [1] train_done, [2] train_timeout, [3] train_fail, [6:4] the preset on trial
       while busy, then the preset loaded, [7] an answer with another tag was ignored in this run,
       [8] the open or next request is a verify request
     - 0
   * - 0xF
     - PRESETS
     - rw
     - [3:0] long and [11:8] short preset count, a written value held to 1 to 8
     - from the preset table
   * - 0x10, 0x11
     - LONG_REF, SHORT_REF
     - rw
     - [15:0] verify reference count of the mode
     - from the preset table (49, 650)
   * - 0x12
     - TABLE_INDEX
     - rw
     - [2:0] field (0 pre2, 1 pre1, 2 post1, 3 post2, 4 count), [6:4] preset, [8] mode (0 long, 1 short)
     - 0
   * - 0x13
     - TABLE_DATA
     - rw, counts ro
     - the indexed preset's tap field in the tap register format, or its last count (16 bits, up to
       12288 for three sampling phases)
     - preset table, counts 0
   * - 0x14
     - VERIFY_KEPT
     - ro
     - [15:0] verify count of the preset that the ranking kept
     - 0
   * - 0x15
     - VERIFY_FIRST
     - ro
     - [15:0] preset 0's count in the second verify, the one that follows a failed verify of
       another preset; 0 when no second verify was answered (preset 0 ranked first, the first
       verify passed, or a time-out or mode change came first)
     - 0

A write of CTRL.mode or of a tap register of the live set reaches the tap
pins at the next word-clock edge and starts no calibration.

Modes and codes
---------------

Each mode has one stored code set, the reset value of its four registers.
Both were solved once at the typical corner on transistor tap edges
simulated with the drawn blocks as extracted and the set applied (``make codes``), and every corner and every
bench loads them from tx_regs. The tap delays are 0, T/2, T, 3T/2 and 2T,
and tau2 is the relative offset of the sweep that chose the set.

.. list-table::
   :header-rows: 1

   * - Mode
     - pre2
     - pre1
     - main
     - post1
     - post2
     - tau2 (UI)
   * - long (CTRL.mode 0)
     - -2
     - -6
     - 53
     - -15
     - -8
     - -0.100
   * - short (CTRL.mode 1)
     - -1
     - 0
     - 72
     - -6
     - -5
     - +0.088

A tap stored at zero keeps its 1-unit segment on main. Post-tap
de-emphasis can be programmed from 0 to 11 dB in steps of at most 0.63 dB
(driver figures below).

Clock interface
---------------

cki, ckib, ckq and ckqb are 1.25 GHz clocks a quarter period apart, and
ck625 and ck312 come in a fixed phase to cki.
The data path keeps its bit order while a ck625 rise lies from 146 ps
before to 374 ps after an I rise, with ck312 rising 730 ps after ck625. This
window is common to every corner and to the four crossings of process,
supply and temperature against the passives. The benches put ck625 110 ps
and ck312 840 ps after an I rise, at least 253 ps inside the window at
every corner (clock_margin below). The benches feed every clock and data
input through 50 Ohm with real edges.

Power-up and calibration
------------------------

After rst_n is released, tx_seq brings the slice up on its own.

.. list-table::
   :header-rows: 1

   * - Step
     - What happens
     - Length (word clocks)
   * - RESET
     - every output off, tap pins at 0
     - 8
   * - CALIBRATE
     - cal_en high; the pull-down search, then the pull-up search, six decisions each, MSB first
     - 122 (10 more for each extra compare at an end code)
   * - LOAD
     - the tap pins take the selected mode's set
     - 2
   * - ENABLE
     - oe high
     - 8
   * - READY
     - STATUS.ready high; cal_en low, which turns the replicas and the reference off
     - 

Each step is timed out at 1024 word clocks, and so is every wait for
cal_valid. cal_fail (a reference beyond the trim range) and cal_timeout are
flags in STATUS and never stop the sequence, so the output is always
enabled with the codes that were reached. A new calibration needs a reset.
The codes set the impedance at the temperature and supply of the
calibration and are not updated afterwards. Calibrated at -20 °C and run at
105 °C, the impedance lies outside 50 Ohm ±10 %, so the slice must be reset
to calibrate again once temperature or supply has moved.
The trim override in CTRL and TRIM lets the core set the codes by hand once
the slice is ready.

Training
--------

A deployed lane cannot tell from its own side which set suits its board, so
tx_regs holds up to eight presets a mode; the table holds seven long and
three short. tx_train tries them against a count from the far end. Preset 0
is the stored set, the one the sequencer loads, and every binding figure of
this datasheet is taken with it. After ready, a write of 1 to TRAIN[0]
starts training in the selected mode. For each preset in turn the set is
loaded at a word boundary, 64 word clocks pass for the line to settle, and
bc_req is raised with bc_tag (the verify bit low, the mode and the preset
index) once bc_valid is low. bc_count is stored only when bc_valid comes with a bc_count_tag equal to
bc_tag. An answer with another tag is ignored and sets TRAIN_STATUS.stray,
and the wait goes on. The preset with the smallest count ranks first (the
lower index on a tie).

That preset is then loaded, settles for 64 word clocks and is counted once
more with the verify bit set, at the mode's verify threshold. Its verify
count goes to VERIFY_KEPT. If it is at most the mode's reference count,
train_done is set with that preset loaded. If it is above, train_fail is set
and preset 0 is verified too (unless it ranked first), its count going to
VERIFY_FIRST. Of the two, the one with the smaller verify count is loaded,
the ranked preset on a tie, and train_done is set as well. train_done thus
always means that training ran to its end with a chosen set loaded, and
train_fail that the far end counted the ranked set below the limit eye's
margin. A wait of more than 1024 word clocks, for bc_valid to fall or for
an answer, ranking or verify, ends training with train_timeout and with
preset 0 loaded. train_fail is set with it only when the wait was for
preset 0's second verify. That state means that the ranked set failed its
verify and preset 0 was loaded unverified, with the failed count in
VERIFY_KEPT and 0 in VERIFY_FIRST. A change of CTRL.mode, the verify step
included, stops training, drops bc_req, clears train_fail and loads preset
0 in both modes, so none of train_done, train_timeout and train_fail is
set afterwards. oe stays high throughout and no calibration runs.

The far end counts over one window of 4096 bits of PRBS15 (256 word clocks).
It samples every bit at its best instant and 0.1 UI either side (the wander
of its clock recovery), counts at each of the three instants the bits whose
margin against the sent bit is less than a threshold (errors included), and
returns the sum, 0 to 12288. A narrower eye therefore counts more at the
side instants, so the edge spread of a set is weighed as well as its
height. It counts a verify request the same way at the verify threshold,
half the mode's limit eye (30 mV long, 125 mV short). The far end must drop an answer to a request that bc_req has
already withdrawn within its release time, because a held answer blocks
the next request until that request's own time-out.

The table of each mode is built by ``make presets`` from four families, each
solved by its own tau2 sweep on the tt tap edges of the drawn blocks as
extracted:

.. list-table:: Preset families
   :header-rows: 1

   * - Family
     - Target
     - Taps that carry weight
   * - 1
     - T/2: 1 at the cursor, 0.5 at the two edge samples
     - all five (preset 0 is the stored set)
   * - 2
     - T: 1 at the cursor, 0 at the other data centres
     - all five
   * - 3
     - T
     - pre2, main and post2 (T apart), pre1 and post1 at 0
   * - 4
     - T/2
     - pre2, main and post2

A set enters the table only if the model gives it a window eye of at least
75 mVppd at slow (long mode) or 250 mVppd at every corner (short mode), and
0.5 UI at tt, slow and fast, with both aggressors at the bench phase, and
only if its tap_skew and pulse_width_error at slow, simulated with its own
codes on the taps it drives (``make preset_reuse``), are at most 10 ps. The
table takes preset 0, then the smallest-S admitted set of families 2, 3 and
4, then one further set of each family in turn, at least 0.05 UI of tau2
from the family's other presets, until eight are taken or no admitted set
is left, which leaves seven long and three short. Presets are stored in
family order, so preset 0 wins every tie it is in. The tables below hold the
sets and figures that ``rtl/tx_presets.svh`` was generated with
(``model/presets.json``); PRESETS reads 7 and 3 after reset.

.. list-table:: Long-mode presets (model, 4096-bit window with both aggressors at the bench phase, tt / slow / fast)
   :header-rows: 1

   * - Preset
     - Family
     - pre2, pre1, main, post1, post2
     - tau2 (UI)
     - S (1/V)
     - window eye (mVppd)
     - window width (UI)
   * - 0
     - 1
     - -2, -6, 53, -15, -8
     - -0.1000
     - 4.822
     - 97.8 / 102.4 / 134.5
     - 0.590 / 0.602 / 0.541
   * - 1
     - 1
     - 0, -11, 53, -10, -10
     - -0.0500
     - 4.909
     - 86.1 / 105.4 / 132.0
     - 0.610 / 0.591 / 0.537
   * - 2
     - 2
     - 0, -10, 52, +1, -21
     - -0.1625
     - 4.491
     - 115.5 / 125.6 / 159.4
     - 0.641 / 0.593 / 0.566
   * - 3
     - 3
     - -7, 0, 56, 0, -21
     - -0.0625
     - 3.567
     - 155.8 / 165.5 / 201.6
     - 0.683 / 0.620 / 0.597
   * - 4
     - 3
     - -9, 0, 56, 0, -19
     - -0.0125
     - 3.590
     - 148.6 / 164.3 / 192.2
     - 0.701 / 0.610 / 0.599
   * - 5
     - 4
     - -1, 0, 57, 0, -26
     - -0.2000
     - 3.493
     - 171.6 / 165.6 / 189.4
     - 0.615 / 0.625 / 0.587
   * - 6
     - 4
     - -3, 0, 57, 0, -24
     - -0.1500
     - 3.506
     - 168.4 / 169.3 / 200.0
     - 0.643 / 0.637 / 0.591

.. list-table:: Short-mode presets (model, 4096-bit window with both aggressors at the bench phase, tt / slow / fast)
   :header-rows: 1

   * - Preset
     - Family
     - pre2, pre1, main, post1, post2
     - tau2 (UI)
     - S (1/V)
     - window eye (mVppd)
     - window width (UI)
   * - 0
     - 1
     - -1, 0, 72, -6, -5
     - +0.0875
     - 1.296
     - 662.5 / 659.7 / 704.3
     - 0.956 / 0.892 / 0.878
   * - 1
     - 1
     - +1, -6, 60, +7, -10
     - +0.1375
     - 1.521
     - 547.5 / 566.4 / 611.7
     - 0.946 / 0.876 / 0.864
   * - 2
     - 4
     - -3, 0, 74, 0, -7
     - +0.1250
     - 1.250
     - 698.2 / 695.2 / 745.7
     - 0.951 / 0.898 / 0.881

The peak-distortion figures below come from a run of the model bench at tt,
slow and fast on an earlier table of eight presets a mode. A set's figures
are computed from preset 0's tap edges and its own weights alone, so they
do not depend on the rest of the table, and the rows are those of the sets
that the logic holds, numbered as in it. That run's counts are not given
(see the count model below).

.. list-table:: Long-mode figures by peak distortion (model): eye without and with both aggressors at their worst phase (mVppd), edge spread and 1e-12 timing margin (UI)
   :header-rows: 1

   * - Preset
     - tt
     - slow
     - fast
   * - 0
     - 142.3, 28.6; 0.252, 0.208
     - 135.5, 27.5; 0.256, 0.210
     - 149.4, 30.1; 0.236, 0.206
   * - 1
     - 140.1, 26.4; 0.241, 0.206
     - 132.9, 24.9; 0.246, 0.205
     - 147.6, 28.3; 0.226, 0.205
   * - 2
     - 166.4, 52.7; 0.232, 0.316
     - 157.5, 49.5; 0.243, 0.316
     - 175.7, 56.4; 0.221, 0.316
   * - 3
     - 194.9, 81.3; 0.280, 0.348
     - 187.5, 79.5; 0.288, 0.347
     - 204.0, 84.6; 0.264, 0.348
   * - 4
     - 180.8, 67.1; 0.291, 0.316
     - 173.4, 65.5; 0.300, 0.318
     - 189.5, 70.1; 0.276, 0.315
   * - 5
     - 194.0, 80.3; 0.269, 0.345
     - 182.9, 74.9; 0.279, 0.345
     - 204.5, 85.1; 0.257, 0.344
   * - 6
     - 201.9, 88.2; 0.268, 0.362
     - 190.1, 82.1; 0.276, 0.362
     - 211.5, 92.1; 0.255, 0.362

.. list-table:: Short-mode figures by peak distortion (model): eye without and with both aggressors at their worst phase (mVppd), edge spread and 1e-12 timing margin (UI)
   :header-rows: 1

   * - Preset
     - tt
     - slow
     - fast
   * - 0
     - 657.3, 519.0; 0.065, 0.799
     - 643.9, 512.5; 0.066, 0.800
     - 684.9, 539.6; 0.058, 0.802
   * - 1
     - 588.7, 450.4; 0.057, 0.797
     - 565.3, 433.9; 0.065, 0.792
     - 613.1, 467.8; 0.065, 0.798
   * - 2
     - 691.1, 552.8; 0.078, 0.796
     - 675.8, 544.3; 0.070, 0.801
     - 720.7, 575.4; 0.071, 0.797

The count model takes the corner's rising and falling tap responses
simulated with preset 0 applied, and reuses them for the other presets with
their own weights (``make preset_reuse`` measures what that costs; see the
design notes, cost of reuse). Its threshold is 74 mV in long mode and 322 mV
in short mode, with 4 mV rms of Gaussian noise at the far end's input. The
ranking threshold must give every preset a count, so it lies above every
margin of a window at the short limit eye, and a ranking count alone could
never fail in short mode. The verify threshold is 30 mV (long) and 125 mV
(short). The reference counts are 49 (long) and 650 (short), the verify
counts of preset 0's slow window scaled to a 60 mVppd and a 250 mVppd eye
(``make presets``, model, three instants of a 4096-bit window).

No table of counts, kept presets or verify counts is given here. The
committed count table (``model/train_counts.json``, ``make counts``) was
made on this preset table, but the schematics of seg_select1 to 16 and the
base resistors of sst_unit8 and sst_unit16 have changed since and the count
table has not been made again, so the model's counts now differ from it by
354 to 614 over the corners (train_counts_current, pending). Around the
committed table, training keeps long preset 6 (-3, 0, 57, 0, -24) at slow,
the set of the trained lane below. The logic bench runs the failed verify
in both modes at each corner with verify counts moved above the reference,
once with preset 0 verifying smaller (preset 0 loaded) and once level with
the kept preset (the kept preset stays).

By the peak-distortion tables above (model), long preset 6 gives 0.362 UI
of timing margin at 1e-12 at tt, slow and fast against preset 0's 0.208, 0.210 and 0.206 UI, so it meets the
specification's 0.3 UI timing-margin stretch row, which preset 0 misses.
Neither meets the 0.15 UI edge-spread row (0.268, 0.276 and 0.255 UI
against 0.252, 0.256 and 0.236 UI).

What the T/2 target buys and costs is read from the same tables at slow. On
all five taps (preset 0 against the family 3 set, preset 3) the T/2 target
buys 0.032 UI of edge spread (0.256 against 0.288 UI) and costs 52 mVppd of
eye without crosstalk (135.5 against 187.5), 52 mVppd with both aggressors
at their worst phase, and 0.137 UI of timing margin. On the three I taps
(family 4, preset 6, against family 3, preset 3) it buys 0.012 UI of edge
spread and costs nothing: 190.1 against 187.5 mVppd and 0.362 against
0.347 UI. The three-phase count sees both, which is why training around the
committed count table keeps a family 4 set at slow. On the short channel
the three sets of the table leave 565 to 676 mVppd of eye without
crosstalk, 434 to 544 mVppd with both aggressors at their worst phase, and
an edge spread of 0.065 to 0.070 UI at slow.

The logic bench closes training in Icarus around each corner's table. One
transistor lane at slow (lane_trained, in its own configuration) runs the
set that training keeps there, long preset 6 (-3, 0, 57, 0, -24):

.. list-table:: Trained long lane at slow (transistors, drawn blocks extracted, 128 bits compared)
   :header-rows: 1

   * - Figure
     - Trained set
     - Preset 0 (binding lane)
     - Limit
   * - errors
     - 0
     - 0
     - 0
   * - eye height (mVppd)
     - 187.6
     - 129.6
     - at least 150
   * - eye width (UI)
     - 0.704
     - 0.655
     - at least 0.55
   * - energy (pJ/bit)
     - 6.77
     - 7.15
     -
   * - model against transistors (%)
     - 6.2
     - 8.25
     - at most 20

``doc/plots/train_counts.png`` (model, ``make counts``, 4096-bit window at
three instants) plots every preset's count at each corner and marks the one
kept on an earlier table of eight presets a mode, numbered as in that
table, not as the logic holds them.

Figures
-------

Every figure below comes from one run of ``.ci/run`` on a clean clone
(54.7 minutes of wall time on 8 cores, SIGNOFF PASS for all five configurations), whose ``signoff run`` runs every
bench of the slice's configuration at tt, slow and fast, the trained lane at slow in a configuration of its own, and
each drawn block alone in its own configuration at tt, slow, fast, slow_cold and fast_hot_low. The channel bench, the logic bench and the flow run once,
and the mismatch rows run over 8 fixed-seed samples at tt. The long lane
compares the model with its own far end only at slow, where that row is
judged, because the model's tap edges add about three minutes to a lane run,
so the agreement at tt and fast is marked not run.
``signoff sim signoff/orcfirdriver.toml BENCH --corner C`` repeats one bench.

The source column says where a figure comes from:

- transistors: ngspice on the schematic leaves with estimated wire loads
  (the calibration, comparator and zq_vref benches hold nothing else);
- transistors, extracted blocks: the same, with the extracted layouts of the
  four drawn blocks, tap_main, tap_side, tap_post2 and clk_buf, wherever a
  bench holds them;
- extracted layout: one drawn block alone, from its own configuration;
- model: the equaliser model, built at the corner from transistor tap edges
  simulated with the mode's codes applied, through the channel's own model;
- logic: Icarus simulation of the RTL, with the calibration loop closed
  around a model that carries the corner's transistor figures;
- flow: the kit's stock OpenROAD flow on tx_logic, each corner timed alone.

Every transistor figure of the slice is taken with the output stage
(seg_select1 to 16 and sst_unit1 to 16) as schematics with estimated wire
loads, so every row of the specification is met with the schematic output
stage. With the drawn output stage the return loss misses -12 dB at fast
(-11.4 dB, pending; open items).

The two lanes compare 128 bits of PRBS7 after their run-in, out of 169
simulated bits on the long channel and 156 on the short one, with both
aggressors switching. A short run proves no low error rate, and ngspice's
devices are silent in transient, so a count of zero errors is a count and
not a rate. Rows marked own are the project's own, beside the
specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
     - Bits
     - Status
   * - channel_long_loss
     - long channel differential insertion loss at 1.25 GHz, 100 Ohm reference, channel alone (dB)
     - 13.50 to 14.50
     - 13.99
     - 
     - 
     - channel model
     - channel
     - 
     - met
   * - channel_short_loss
     - short channel differential insertion loss at 1.25 GHz, 100 Ohm reference, channel alone (dB)
     - 3.50 to 4.50
     - 3.99
     - 
     - 
     - channel model
     - channel
     - 
     - met
   * - channel_long_fext
     - far-end crosstalk of each aggressor pair into the victim pair at 1.25 GHz, long channel (dB)
     - -31 to -29
     - -30.10
     - 
     - 
     - channel model
     - channel
     - 
     - met
   * - channel_short_fext
     - far-end crosstalk of each aggressor pair into the victim pair at 1.25 GHz, short channel (dB)
     - -31 to -29
     - -30.00
     - 
     - 
     - channel model
     - channel
     - 
     - met
   * - channel_ladder_pulse
     - largest error of each ladder's simulated pulse response against the FFT of its S21, share of the peak (%)
     - at most 5
     - 1.91 (long), 1.05 (short)
     - 
     - 
     - model
     - model
     - 
     - met
   * - zcal_pullup
     - pull-up output impedance of each leg after calibration at the same corner, transistors (Ohm)
     - 45 to 55
     - 50.36
     - 50.17
     - 50.36
     - transistors, then logic
     - zcal
     - 
     - met
   * - zcal_pulldown
     - pull-down output impedance of each leg after calibration at the same corner, transistors (Ohm)
     - 45 to 55
     - 50.71
     - 50.49
     - 50.62
     - transistors, then logic
     - zcal
     - 
     - met
   * - zcal_pullup_mismatch
     - pull-up impedance after calibration under mismatch, fixed seeds, transistors (Ohm)
     - 45 to 55
     - 49.80 to 50.60 over 8 samples
     - 
     - 
     - transistors, then logic
     - zcal
     - 
     - met
   * - zcal_pulldown_mismatch
     - pull-down impedance after calibration under mismatch, fixed seeds, transistors (Ohm)
     - 45 to 55
     - 50.24 to 50.79 over 8 samples
     - 
     - 
     - transistors, then logic
     - zcal
     - 
     - met
   * - return_loss
     - worst differential return loss at the pad from 10 MHz to 1.25 GHz, transistors (dB)
     - at most -12
     - -16.42
     - -16.84
     - -15.80
     - transistors, schematic output stage with estimated wire loads (tap leaves and clk_buf
       extracted); drawn output stage: -11.4 at fast, missed, pending
     - driver
     - 
     - met with the schematic output stage; missed with the drawn one (pending)
   * - deemphasis_max
     - largest post-tap de-emphasis, transistors (dB)
     - at least 9
     - 11.19
     - 10.98
     - 11.35
     - transistors, extracted blocks
     - driver
     - 
     - met
   * - deemphasis_step
     - largest step between neighbouring post-tap codes up to the first code past 9 dB, transistors (dB)
     - at most 1
     - 0.589
     - 0.629
     - 0.585
     - transistors, extracted blocks
     - driver
     - 
     - met
   * - deemphasis_zero
     - de-emphasis with the post tap off, transistors (dB)
     - -0.200 to 0.200
     - 0
     - 0
     - 0
     - transistors, extracted blocks
     - driver
     - 
     - met
   * - lane_prbs_tt
     - PRBS7 errors over the long channel with both aggressors, whole transistor lane, typical corner
     - at most 0
     - 0
     - 
     - 
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - lane_prbs
     - PRBS7 errors over the long channel with both aggressors, whole transistor lane, every corner
     - at most 0
     - 0
     - 0
     - 0
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - lane_bits
     - bits compared in the transistor lane run
     - at least 127
     - 128
     - 128
     - 128
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - lane_eye_height
     - far-end eye height, long channel with both aggressors, transistors (mVppd)
     - at least 60
     - 130.4
     - 129.6
     - 166.1
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - lane_eye_width
     - far-end eye width, long channel with both aggressors, transistors (UI)
     - at least 0.450
     - 0.750
     - 0.655
     - 0.693
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - lane_energy
     - energy from every supply of the slice, clock buffers included, long-mode codes, transistors (pJ/bit)
     - at most 14
     - 8.22
     - 7.15
     - 9.35
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - model_agreement
     - model against transistor far-end eye height, long channel, same pattern (%)
     - at most 20
     - not run
     - 8.25
     - not run
     - transistors, extracted blocks
     - lane
     - 128 of 169
     - met
   * - short_eye_model
     - far-end eye height, short channel with short-mode codes and both aggressors, model (mVppd)
     - at least 250
     - 519.0
     - 512.5
     - 539.6
     - model
     - model
     - 
     - met
   * - timing_margin_model (stretch)
     - estimated timing margin at 1e-12, long channel with crosstalk, model (UI)
     - at least 0.300
     - 0.208
     - 0.210
     - 0.206
     - model
     - model
     - 
     - missed (stretch)
   * - edge_jitter_model (stretch)
     - spread of far-end edge crossings, long channel, model (UI)
     - at most 0.150
     - 0.252
     - 0.256
     - 0.236
     - model
     - model
     - 
     - missed (stretch)
   * - logic_bench
     - failed checks of the self-checking logic bench, loops closed around the model
     - at most 0
     - 0
     - 
     - 
     - logic
     - logic
     - 
     - met
   * - logic_cal_unreachable
     - bench cases with a reference beyond the trim range, one below and one above, that end with cal_fail set
     - at least 2
     - 2
     - 
     - 
     - logic
     - logic
     - 
     - met
   * - logic_reset
     - output bits unknown after reset in the Icarus reset test
     - at most 0
     - 0
     - 
     - 
     - logic
     - logic
     - 
     - met
   * - flow_route
     - router violations of the logic in the kit's stock OpenROAD flow
     - at most 0
     - 0
     - 
     - 
     - flow
     - flow
     - 
     - met
   * - flow_setup_slow
     - worst setup slack at the slow corner with 5 % derate (ns)
     - at least 0
     - 0.260
     - 
     - 
     - flow, ``make flow`` after the CI run
     - flow
     - 
     - met
   * - flow_hold_slow
     - worst hold slack at the slow corner with 5 % derate (ns)
     - at least 0
     - 0.200
     - 
     - 
     - flow, ``make flow`` after the CI run
     - flow
     - 
     - met
   * - flow_setup_fast
     - worst setup slack at the fast corner with 5 % derate (ns)
     - at least 0
     - 1.060
     - 
     - 
     - flow, ``make flow`` after the CI run
     - flow
     - 
     - met
   * - flow_hold_fast
     - worst hold slack at the fast corner with 5 % derate (ns)
     - at least 0
     - 0.100
     - 
     - 
     - flow, ``make flow`` after the CI run
     - flow
     - 
     - met
   * - zcal_trim_step (own)
     - largest change of either driver leg between neighbouring trim codes, share of the lower code's impedance, transistors (%)
     - at most 2
     - 1.56
     - 1.74
     - 1.63
     - transistors
     - zcal
     - 
     - met
   * - zcal_code0 (own)
     - lower of the pull-up and pull-down driver impedance at trim code 0, transistors (Ohm)
     - at least 55
     - 
     - 
     - 57.31
     - transistors
     - zcal
     - 
     - met
   * - zcal_code63 (own)
     - higher of the pull-up and pull-down driver impedance at trim code 63, transistors (Ohm)
     - at most 45
     - 
     - 43.13
     - 
     - transistors
     - zcal
     - 
     - met
   * - zq_vref_level (own)
     - error of the farther reference tap from vdd/4 or 3 vdd/4 with the string on, transistors (mV)
     - -3 to 3
     - -0.88
     - -1.00
     - 0.85
     - transistors
     - zq_vref
     - 
     - met
   * - clk_buf_crossing (own)
     - worst 50 % crossing of clk_buf's outb from out on either edge, each of the slice's six buffers into its loads, transistors (ps)
     - at most 2
     - 0.88
     - 1.25
     - 0.98
     - transistors, extracted blocks
     - clk_buf
     - 
     - met
   * - train_counts_current (own)
     - largest difference of the model's back-channel counts and verify counts of every preset of both modes (and at slow the reference counts) from the committed tables, 4096-bit window, model (counts)
     - at most 2
     - 0
     - 0
     - 0
     - model
     - model
     - 4096 (window)
     - met in that run; unmet since, pending (open items)
   * - lane_trained_prbs, lane_trained_bits (own)
     - PRBS7 errors and bits compared over the long channel with both aggressors, the set that training picks at slow (long preset 6), whole transistor lane
     - at most 0, at least 127
     - 
     - 0, 128
     - 
     - transistors, extracted blocks
     - lane_trained
     - 128 of 169
     - met
   * - lane_trained_eye_height, lane_trained_eye_width (own)
     - far-end eye height (mVppd) and width (UI), long channel with both aggressors, the set that training picks at slow (long preset 6), transistors
     - at least 150, at least 0.550
     - 
     - 187.6, 0.704
     - 
     - transistors, extracted blocks
     - lane_trained
     - 128 of 169
     - met
   * - lane_trained_model_agreement (own)
     - model against transistor far-end eye height, long channel, the set that training picks at slow, same pattern (%)
     - at most 20
     - 
     - 6.25
     - 
     - transistors, extracted blocks
     - lane_trained
     - 128 of 169
     - met
   * - zcal_comparator_offset
     - comparator offset of the larger of the two searches with the selector and reference, 3 sigma over mismatch (mV)
     - -5 to 5
     - mean -0.15, 3-sigma band -3.93 to +3.63 over 8 samples
     - 
     - 
     - transistors
     - zcal
     - 
     - met
   * - tap_skew
     - worst 50 % crossing of any tap's rising or falling pad edge from its T/2 slot, stored codes of both modes, transistors (ps)
     - at most 10
     - 8.02
     - 8.75
     - 4.61
     - transistors, extracted blocks
     - driver
     - 
     - met
   * - pulse_width_error
     - worst error of any tap's one-UI pad pulse width from 400 ps, stored codes of both modes, transistors (ps)
     - at most 10
     - 9.65
     - 8.96
     - 4.60
     - transistors, extracted blocks
     - driver
     - 
     - met
   * - clock_margin
     - distance of the bench's ck625 and ck312 phase from the nearer edge of the window against cki in which ser_8to2 and tap_retimer keep the bit order, transistors (ps)
     - at least 150
     - 314
     - 253
     - 255
     - transistors, extracted blocks
     - clock
     - 
     - met
   * - lane_short_prbs
     - PRBS7 errors over the short channel with both aggressors, short-mode codes, whole transistor lane
     - at most 0
     - 0
     - 0
     - 0
     - transistors, extracted blocks
     - lane_short
     - 128 of 156
     - met
   * - lane_short_bits
     - bits compared, PRBS7 over the short channel with both aggressors, short-mode codes, whole transistor lane
     - at least 127
     - 128
     - 128
     - 128
     - transistors, extracted blocks
     - lane_short
     - 128 of 156
     - met
   * - lane_short_eye_height
     - far-end eye height, short channel with both aggressors, short-mode codes, whole transistor lane (mVppd)
     - at least 250
     - 689.4
     - 662.2
     - 714.7
     - transistors, extracted blocks
     - lane_short
     - 128 of 156
     - met
   * - lane_short_eye_width
     - far-end eye width, short channel with both aggressors, short-mode codes, whole transistor lane (UI)
     - at least 0.450
     - 0.947
     - 0.906
     - 0.908
     - transistors, extracted blocks
     - lane_short
     - 128 of 156
     - met
   * - tap_main_edge
     - 20-80 % edge of outp and outn into the main inputs of all 84 driver units and 40 fF of wire a side, worst of rise and fall, extracted layout (ps)
     - at most 70
     - 45.08
     - 61.65
     - 34.08
     - extracted layout
     - tap_main
     - 
     - met
   * - tap_main_duty
     - largest difference between the rising and the falling delay from the select clock to outp and to outn, same load, extracted layout (ps)
     - at most 10
     - 3.01
     - 2.67
     - 0.84
     - extracted layout
     - tap_main
     - 
     - met
   * - tap_side_edge (own)
     - 20-80 % edge of outp and outn of tap_side and tap_post2, each into the tap inputs of its own segments at the full code and 20 fF of wire a side, worst of both blocks, extracted layout (ps)
     - at most 70
     - 48.14
     - 67.93
     - 35.43
     - extracted layout
     - tap_side
     - 
     - met
   * - tap_side_duty (own)
     - largest difference between the rising and the falling delay from the select clock to outp and to outn, same load, worst of both blocks, extracted layout (ps)
     - at most 10
     - 3.45
     - 7.84
     - 3.91
     - extracted layout
     - tap_side
     - 
     - met
   * - clk_buf_block_crossing (own)
     - worst 50 % crossing of outb from out on either edge, one clk_buf into the seven retiming latches of the Ib clock and 30 fF of spine a side, data switching, extracted layout (ps)
     - at most 2
     - 0.74
     - 1.00
     - 0.65
     - extracted layout
     - clk_buf_block
     - 
     - met
   * - clk_buf_block_duty (own)
     - worst high time of out less half the period, same load, extracted layout (ps)
     - at most 10
     - 0.41
     - 2.20
     - 0.42
     - extracted layout
     - clk_buf_block
     - 
     - met

The drawn blocks' own configurations also run at the two temperature
crossings of their locked limits, slow_cold (ss, 1.14 V, -20 C) and
fast_hot_low (ff, 1.14 V, 105 C), in the same run (extracted layout, every
row met):

.. list-table:: Drawn blocks at the temperature crossings, extracted layout (ps)
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
   * - tap_main_edge
     - at most 70
     - 55.24
     - 45.36
   * - tap_main_duty
     - at most 10
     - 4.39
     - 4.90
   * - tap_side_edge (own)
     - at most 70
     - 62.30
     - 47.04
   * - tap_side_duty (own)
     - at most 10
     - 5.33
     - 4.60
   * - clk_buf_block_crossing (own)
     - at most 2
     - 1.09
     - 0.48
   * - clk_buf_block_duty (own)
     - at most 10
     - 2.28
     - 1.59

Estimates
---------

The stretch rows are model estimates and gate nothing. The timing margin
at 1e-12 assumes 1 ps rms of random jitter at the transmitter and 1 ps rms
on the clock, and takes every ISI and crosstalk term at its worst sign at
once. The edge spread is that of the far-end crossings over every bit
pattern. Both are missed (the table gives the figures).

The model bench sets the stored T/2 set beside the smallest-S T-spaced
five-tap set, each with its own codes, at every corner. The table gives the
long channel at slow (model, peak distortion over every bit pattern). The
T/2 set spreads the edges less, and the T-spaced set keeps more eye and
timing margin, because its smaller S leaves more cursor above the
crosstalk. On the short channel both sets leave over 500 mVppd with both
aggressors (512 and 581 mVppd at slow).

.. list-table:: Long channel at slow, model
   :header-rows: 1

   * - Figure
     - T/2 (stored)
     - T-spaced
   * - codes (pre2, pre1, main, post1, post2)
     - -2, -6, 53, -15, -8
     - +2, -11, 53, -15, -3
   * - S (1/V)
     - 5.18
     - 4.12
   * - cursor less ISI, no crosstalk (mVppd)
     - 135.5
     - 182.2
   * - eye with both aggressors at their worst phase (mVppd)
     - 27.5
     - 74.2
   * - edge spread (UI)
     - 0.256
     - 0.277
   * - timing margin at 1e-12 (UI)
     - 0.210
     - 0.334

Power
-----

The lane's energy covers every supply of the slice, the clock buffers
included, with the calibration off as it is after ready. At tt it takes 8.22 pJ a bit with the long-mode codes, 20.6 mW at
2.5 Gb/s, and 7.41 pJ a bit with the short-mode codes. The six clock
buffers take about 4.7 mW at tt (clock-buffer bench, each buffer into its
loads). The replicas and the reference draw
about 3.6 mW while cal_en is high, for the 122 word clocks of a calibration.

Open items
----------

Every row of the specification is met in the run above with the schematic
output stage, and all five configurations of that run ended SIGNOFF PASS.
The items below stand in the pending list, beside the model's two missed
stretch rows; the first is the drawn output stage, with which the return
loss misses -12 dB at fast:

- With the output stage's ten leaves extracted and the drawn floorplan's
  loads, the driver bench gives a return loss of -12.2, -13.2 and -11.4 dB
  at tt, slow and fast against -12 dB, tap_skew of 23.2 to 41.9 ps and
  pulse_width_error of 16.2 to 47.6 ps against 10 ps, so the slice still
  simulates the stage's schematics. The drawn unit cells load the pad with
  4.8 to 33.7 fF a unit of weight against 3.1 fF after three recorded
  attempts (design notes, output stage in the slice, and pad capacitance of
  the unit cells, attempts).
- The long lane costs 901 to 982 CPU seconds for 169 bits (5.33 to 5.81 a
  bit) in the run above, with all 8 cores loaded, against the 4 a bit (720
  over 180 bits) that the design review set. Every corner is over (design
  notes, lane).
- The whole CI run takes 54.7 minutes against its 30-minute aim (design
  notes, sign-off time, with the run's timeline).
- Under device mismatch, 64 fixed-seed samples of the driver bench at tt
  put tap_skew over 10 ps in 44 and pulse_width_error in 59 (means 11.69
  and 14.58 ps, worst 22.05 and 23.94 ps), because each side tap's pulse
  width varies by 5.7 to 6.7 ps rms against nominal margins of 2.0 and
  0.35 ps. The rows are judged on nominal devices (design notes, tap timing
  under mismatch).
- A tap's pad timing still follows its share of the leg. With their own
  codes applied at slow (``make preset_reuse``) and only the taps they
  drive judged, six sets of an earlier table of eight presets a mode gave
  eight tap-timing figures over 10 ps (10.06 to 11.91 ps). ``make presets``
  has dropped those sets, and every preset of the table that the logic
  holds met 10 ps in the same run; long preset 6, the trained lane's set,
  gave 7.06 and 5.52 ps (design notes, tap timing on the driven taps).
- The count table has not been made again since the schematics of
  seg_select1 to 16 and the base resistors of sst_unit8 and sst_unit16
  changed, and the model's counts differ from it by 354 to 614 over the
  corners against 2 (train_counts_current).
- Both stretch rows of the model.
- In the committed count table the verify counts of the kept sets (0 at
  every corner) lie far below the reference counts, so a failed verify is
  shown only with the logic bench's moved counts and not by the model or a
  transistor lane.
