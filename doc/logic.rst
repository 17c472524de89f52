Pattern logic and lane measurements
===================================

Pattern generator and gearbox
-----------------------------

The lane's data is made by two synthesisable modules. ``tx_prbs`` makes one
16-bit word of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) per word
clock, and ``tx_gearbox`` splits each word into two bytes on ck312. Word bit 0
is first on the line, the low byte goes first, and d[0] is the first bit of
each byte.

The sequence is defined by its first N bits, which are the seed (seed bit 0
first), and by the recurrence s[n] = s[n-N] xor s[n-N+1]. The state register
holds the next N bits in line order, and the word logic extends it by 16 steps
of the recurrence in one clock. An all-zero seed is replaced by all ones,
because it would hold the register at zero.

Until the first word clock after reset the seed input itself stands in for
the state. The first word is therefore valid during reset without an
asynchronous load of a variable value, which synthesis would map poorly.

.. list-table:: tx_prbs ports
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - word clock (156.25 MHz, from tx_gearbox)
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - pattern
     - in
     - 1
     - 0 selects PRBS7, 1 selects PRBS15
   * - seed
     - in
     - 15
     - first bits of the sequence (PRBS7 uses seed[6:0]), read until the first word clock after reset
   * - word
     - out
     - 16
     - generated word, bit 0 first on the line
   * - check_word
     - in
     - 16
     - received word for the checker, any bit offset
   * - check_clear
     - in
     - 1
     - synchronous clear of error_count
   * - check_lock
     - out
     - 1
     - checker locked to the pattern
   * - error_count
     - out
     - 16
     - bit errors counted while locked, saturating at 65535

.. list-table:: tx_gearbox ports
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - ck312
     - in
     - 1
     - 312.5 MHz byte clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - word
     - in
     - 16
     - word launched on the rising word clock
   * - word_clock
     - out
     - 1
     - ck312 halved, high during reset
   * - word_phase
     - out
     - 1
     - the same level from a flop of its own that toggles beside the divider, for tx_calck
   * - d
     - out
     - 8
     - one byte a ck312 period, zero during reset

The gearbox takes the word on the ck312 edge where the word clock falls, one
whole ck312 period (3.2 ns) after the word was launched. The crossing from the
divided clock back to ck312 therefore has no hold race whatever the skew of
the divider. The word clock is held high in reset, so the first ck312 edge
after reset sends the low byte of the seed word, and the generator advances
only after both bytes have left. The first line bits after reset are the seed
bits. The release of rst_n must be synchronous to ck312, which is the job of
the block that drives it.

Checker
-------

The checker is self-synchronising and works at any bit offset of the received
words. While hunting, each received word seeds a local copy of the generator
(its first N bits give the state), and the next word is compared in full. Four
clean words in a row set check_lock. Once locked the local copy runs free, so
every flipped bit counts exactly once. A word with four or more bit errors is
bad, and four bad words in a row drop the lock and restart the hunt. An
all-zero input never locks, because a zero state is refused.

Synthesis with ``yosys -p "read_verilog -sv rtl/*.sv; synth -top tx_prbs"``
gives 54 flip-flops and no latches. ``tx_gearbox`` gives 18 flip-flops.

Test benches
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Use
   * - tb/tb_word_order.sv
     - generator and gearbox, writes d[7:0] of every ck312 period to a file, fails on an unknown output in or after reset and on a checker that does not lock clean
   * - tb/tb_prbs_checker.sv
     - checker fed with the generator's words at a bit offset, with a slip, an error file or a stuck line
   * - tb/tb_gearbox.sv
     - gearbox fed with numbered words, which must give bytes 0, 1, 2 and so on

``benches/rtl_source.py`` runs the first bench in Icarus in its own folder
under build/rtl/ and returns the bytes. The aggressor seeds are 0x0001 and
0x4080. The second is the PRBS15 state 16384 bits after the first, so the two
aggressors are half a period apart.

``tests/test_rtl.py`` compares the line bits with the sequence computed in
Python from the polynomial, shows that a byte-swapped or bit-reversed copy
fails the same comparison, checks the periods (127 and 32767, with the proper
divisors of 32767 ruled out) and the counts of ones, counts nine injected
errors at three offsets and both patterns, relocks after a slip, and checks
the gearbox byte order.

Lane measurements
-----------------

``model/measure.py`` holds the eye definitions. Bit k occupies
[t_first + k UI, t_first + (k+1) UI).

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - eye_height
     - largest over 200 phases of one UI of the lowest 1 less the highest 0 at that phase, in volts
   * - eye_width
     - one less the peak-to-peak spread of the zero crossings, in UI
   * - sample
     - decisions of an ideal slicer at 0 V
   * - align
     - latency in bits (0 to 64) with the fewest errors, and that count
   * - lane_alignment
     - bit grid from the crossings, latency of the sent bit at t_first, and the errors

Zero crossings are found by linear interpolation and folded into one UI about
their circular mean, so a spread that straddles the fold is measured whole.
align compares the same number of bits at every latency, and its window stays
below the PRBS7 period so the match is unique. Bits whose UI is not wholly
inside the waveform are left out of the eye height. Every function raises
ValueError on missing, empty, non-finite, non-numeric or too short input.

Control logic
-------------

``tx_logic`` is the top of the logic. It holds ``tx_regs`` (register block),
``tx_zcal`` (impedance calibration), ``tx_seq`` (bring-up sequencer),
``tx_train`` (preset training on the back channel), ``tx_calck`` (comparator
clock, in ``rtl/tx_logic.sv``), ``tx_prbs`` and ``tx_gearbox``. Everything but the gearbox's byte register and the cal_ck
gate runs on the word clock, ck312 halved (6.4 ns). Reset is asynchronous,
active low, and its release must be synchronous to ck312.

.. list-table:: tx_logic ports
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - ck312, rst_n
     - in
     - 1, 1
     - byte clock; asynchronous reset
   * - word, word_clock
     - in, out
     - 16, 1
     - core word launched on the rising word clock; the word clock. The core word (or the PRBS
       word) is registered on the next word clock and then goes to the gearbox, so the crossing
       to ck312 starts at a register
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 5, 16, 1, 16
     - register port on the word clock: a write takes effect on the word-clock edge that sees
       reg_we; reg_rdata is registered and shows reg_addr's register one word clock later
   * - check_word
     - in
     - 16
     - a received word for the PRBS checker, any bit offset, registered on the word clock before
       the checker
   * - d
     - out
     - 8
     - bytes to tx_slice, low byte of each word first
   * - pre2_m[3:0] pre2_s pre1_m[3:0] pre1_s post1_m[3:0] post1_s post2_m[4:0] post2_s
     - out
     - 21
     - tap code pins (magnitude, sign high for a negative tap)
   * - zpu[5:0], zpd[5:0]
     - out
     - 6, 6
     - pull-up and pull-down trim of the driver and the replicas
   * - oe, cal_en, cal_pu, cal_ck
     - out
     - 1 each
     - output enable; replicas and reference on; pull-up search; comparator clock
   * - cal_out, cal_valid
     - in
     - 1, 1
     - comparator decision (high: selected replica node above its reference) and its valid
   * - bc_req, bc_tag
     - out, out
     - 1, 5
     - back-channel count request on the word clock, and its tag {verify, mode, preset}
   * - bc_valid, bc_count, bc_count_tag
     - in, in, in
     - 1, 16, 5
     - the far end's answer, its count (up to 12288 with three sampling phases) and the tag of the
       request that it answers

``yosys`` (``read_verilog -sv -I rtl``, ``synth -flatten -top tx_logic``)
gives 814 flip-flops, two of them (the cal_ck gate's) on the falling ck312
edge, and no latch. The preset tables hold 336 of them, the counts 128,
tx_prbs 54, tx_gearbox 18 and the received word ahead of the checker 16.

Register map
~~~~~~~~~~~~

Sixteen-bit registers at 5-bit addresses. Bits and addresses not listed read 0 and ignore writes. The tap
registers hold the magnitude in the low bits and the sign (1 = negative) in
bit 7; main is what is left of 84 units and is not stored. The reset values
of both code sets come from ``rtl/tx_codes.svh``, which
``python3 -m model.codes_rtl`` (``make rtl_codes``, run by ``make codes``)
generates from ``model/codes.json``; ``tests/test_logic_codes.py`` fails when
the committed include differs from what the generator makes.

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
     - [0] mode (0 long, 1 short); [1] trim override; [2] PRBS generator on, replacing the core's
       word; [3] pattern (0 PRBS7, 1 PRBS15); [4] checker clear (clears while set)
     - 0
   * - 0x1 to 0x4
     - LONG_PRE2, LONG_PRE1, LONG_POST1, LONG_POST2
     - rw
     - [3:0] magnitude ([4:0] for post2), [7] sign
     - long set of model/codes.json: -2, -6, -15, -8
   * - 0x5 to 0x8
     - SHORT_PRE2, SHORT_PRE1, SHORT_POST1, SHORT_POST2
     - rw
     - as the long set
     - short set of model/codes.json: -1, 0, -6, -5
   * - 0x9
     - TRIM
     - rw
     - [5:0] zpu and [13:8] zpd used while the trim override is set (and cal_en is low)
     - 32, 32
   * - 0xA
     - STATUS
     - ro
     - [0] ready, [1] cal_fail, [2] cal_timeout, [3] checker lock, [4] step time-out of the
       sequencer
     - 0
   * - 0xB
     - ERRORS
     - ro
     - [15:0] checker error count (saturates at 65535)
     - 0
   * - 0xC
     - ZCAL
     - ro
     - [5:0] zpu and [13:8] zpd found by tx_zcal
     - 32, 32
   * - 0xD to 0x13
     - training registers
     - w, ro, rw
     - listed under Training
     - listed under Training

The tap pins take the selected mode's set through the sequencer's own
register, so a write of CTRL.mode, or of a tap register of the live set,
reaches the pins on the next word-clock edge (a word boundary) and starts
no calibration. The trim override acts only while cal_en is low, because
the replicas share the trim pins. The PRBS block is held in reset while
CTRL[2] is clear, so each enable restarts the generator from its seed
(0x7fff) and the checker from its hunt; change the pattern with the
generator off.

Sequencer
~~~~~~~~~

.. list-table:: tx_seq steps
   :header-rows: 1

   * - Step
     - Outputs
     - Ends
     - Time-out
   * - RESET
     - all off, tap pins 0
     - after 8 word clocks
     - 1024 word clocks (step_timeout, then on)
   * - CALIBRATE
     - cal_en high; tx_zcal started, cal_pu and cal_ck from it
     - on tx_zcal's done, one word clock after its last decision or time-out
     - each wait for cal_valid, in tx_zcal: 1024 word clocks, then cal_timeout and on
   * - LOAD
     - tap pins take the selected mode's set
     - when the pins hold the set (2 word clocks)
     - 1024 word clocks
   * - ENABLE
     - oe high
     - after 8 word clocks
     - 1024 word clocks
   * - READY
     - ready high; tap pins follow the selected set
     - never
     - none

cal_fail and cal_timeout never stop the sequence: the tap codes are loaded
and the output is enabled, and both stay readable in STATUS. A normal
calibration takes 122 word clocks of cal_en (1 to start, 12 decisions of 10,
1 for the sequencer), and 10 more for each extra compare at an end code.

Calibration search
~~~~~~~~~~~~~~~~~~

cal_out is high when the selected replica node is above its reference. In
both searches a higher code means more fingers and a lower replica
resistance.

.. list-table:: tx_zcal searches
   :header-rows: 1

   * - Search
     - cal_pu
     - Node and reference
     - cal_out high means
     - Trial bit on cal_out high
   * - zpd, first
     - 0
     - zqd (replica against 600 Ohm to vdd) and vref_lo = vdd/4
     - pull-down replica above 200 Ohm
     - kept (adds fingers)
   * - zpu, second
     - 1
     - zqu (replica against 600 Ohm to vss) and vref_hi = 3 vdd/4
     - pull-up replica below 200 Ohm
     - cleared (removes fingers)

.. list-table:: One search
   :header-rows: 1

   * - Step
     - Action
   * - start
     - code = 32 (trial bit 5); zpu and zpd rest at 32 from reset
   * - each trial
     - the trial code is applied and 8 word clocks pass. cal_out and cal_valid are registered on
       every word clock, and the decision is taken one word clock after the first word clock after
       that on which cal_valid is high, from the registered pair. The trial bit is kept or cleared
       and the next lower bit set; six decisions, MSB first
   * - end
     - the search keeps the code it ends on
   * - end code 0 or 63
     - one more compare at that code (8 word clocks, the register and a decision). cal_fail is set if it
       still shows the reference beyond the end: at 63 a decision to add fingers, at 0 one to
       remove them. The code stays at the end, never at mid scale. (A search reaches 63 only if
       its last trial was kept, so 63 always ends with cal_fail; 0 ends with it only when the
       replica at code 0 is already below 200 Ohm.)
   * - no cal_valid
     - a wait of 1024 word clocks after the settling and the register's word clock ends the
       calibration with cal_timeout set
       and the codes as they are (a pending trial included; a search not begun keeps 32)

Comparator clock
~~~~~~~~~~~~~~~~

``tx_calck`` makes cal_ck = ck312 | ~word_clock, gated by an enable that
changes on a falling ck312 edge while the word clock is high (when that term
is low, so the gate never cuts a pulse) and then takes the value cal_en holds
since the word clock rose. cal_en leaves a word-clock register, behind the
divider and the word-clock tree, and would reach that edge too late at the
slow corner. ``tx_seq`` therefore also gives cal_en's next value, which
``tx_calck`` takes one ck312 period earlier, on the falling edge while the
word clock is low, and passes on. The gate and both registers read
word_phase rather than the word clock. It is a flop in ``tx_gearbox`` on
ck312 that toggles beside the divider, so the half-period path to the
falling edge starts at a flop with few loads. While cal_en is high:

.. list-table::
   :header-rows: 1

   * - Time from the rising word clock (ns)
     - Edge
     - Use
   * - 0
     - word clock rises
     - tx_zcal registers cal_out and cal_valid; trial codes change on the pair registered a word clock earlier
   * - 1.6
     - ck312 falls, cal_ck falls
     - comparator precharges (cal_valid falls), 1.6 ns of hold after the sample
   * - 3.2
     - ck312 rises, word clock falls, cal_ck rises
     - comparator decides; 3.2 ns to the next sample
   * - 6.4
     - word clock rises
     - next sample

cal_ck first rises 3.2 ns after cal_en rises and its last pulse ends 1.6 ns
after cal_en falls; it is low outside calibration.

Training
~~~~~~~~

Each mode has a table of up to eight preset code sets. Preset 0 is the
mode's stored set, the one the sequencer loads, and the other presets are
the model's further sets for that mode. After ready, a write of 1 to
TRAIN[0] starts ``tx_train``, which ranks the presets of the selected mode
in turn on the far end's count, verifies the best one at a second threshold
and leaves the result in the mode's active set (the tap registers at 0x1 to
0x8). The reset values of the tables, the preset counts and the verify
reference counts are in ``rtl/tx_presets.svh``,
which ``python3 -m model.codes_rtl`` (``make rtl_codes``) generates from
``model/presets.json`` beside ``rtl/tx_codes.svh``. The generator checks that
each mode holds 1 to 8 distinct sets that fit the code fields and that
preset 0 is the mode's stored set in ``model/codes.json``, and
``tests/test_logic_codes.py`` fails when a committed include differs from a
fresh generation. The tests build tx_logic with an include generated from
the hand-written ``tests/cases/presets_stand_in.json`` (five long and three
short presets) so that they do not follow the model's table.

.. list-table:: Training registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0xD
     - TRAIN
     - w
     - [0] a write of 1 starts training (reads 0)
     - 0
   * - 0xE
     - TRAIN_STATUS
     - ro
     - [0] train_busy, [1] train_done, [2] train_timeout, [3] train_fail, [6:4] preset on trial
       while busy, then the preset loaded (0 after a time-out or a mode change), [7] stray: an
       answer with another tag met an open request in this run, [8] verifying: the open or next
       request is a verify request
     - 0
   * - 0xF
     - PRESETS
     - rw
     - [3:0] long and [11:8] short preset count, a written value held to 1 to 8
     - from the preset file
   * - 0x10, 0x11
     - LONG_REF, SHORT_REF
     - rw
     - [15:0] verify reference count of the mode
     - from the preset file
   * - 0x12
     - TABLE_INDEX
     - rw
     - [2:0] field (0 pre2, 1 pre1, 2 post1, 3 post2, 4 count), [6:4] preset, [8] mode (0 long, 1 short,
       not used for counts)
     - 0
   * - 0x13
     - TABLE_DATA
     - rw, counts ro
     - the indexed tap field in the tap register format, or the indexed preset's last count (16
       bits, up to 12288 with three sampling phases)
     - tables from the preset file, counts 0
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

A training run goes as follows. Every step is on the word clock.

#. The start clears the eight counts, both verify counts and the status
   bits, and the mode is taken as the trained mode.
#. The preset is loaded into the trained mode's active set, and the tap pins
   take it on the next word clock.
#. 64 word clocks pass for the line to settle.
#. bc_req is raised once bc_valid is low, so that the previous answer can
   never be taken for this preset. bc_tag carries {verify, mode, preset},
   with the verify bit low while ranking.
#. On the first word clock with bc_valid high and bc_count_tag equal to
   bc_tag, bc_count is stored as the preset's count and bc_req drops. A
   smaller count than the best so far (the first preset's count in any case)
   becomes the best, so a tie keeps the lower index.
#. The next preset follows from step 2 until the mode's preset count is
   reached.
#. The best preset is loaded, and after 64 word clocks of settling a verify
   request goes out for it with the verify bit set. Its answer is stored in
   VERIFY_KEPT and is not written to the count registers.
#. If the verify count is at most the mode's reference count, train_done is
   set with the best preset loaded.
#. Otherwise train_fail is set. Unless the best preset is preset 0, preset 0
   is loaded, settles and is verified in the same way, its count going to
   VERIFY_FIRST. Preset 0 stays loaded if its verify count is smaller than
   the best preset's, and the best preset is loaded again otherwise (a tie
   keeps it). train_done is then set as well.

train_done means that training ran to its end and left a chosen preset in
the active set, as before the verify step. train_fail on top of it means
that the verify count of the set that the ranking kept was above the
reference, and the preset shown is the one of the two verified sets with
the smaller verify count. The ranking had rated preset 0 worse, so preset 0
is loaded only when the far end's own verify count says it is better.

Steps 4 and 5 share one time-out of 1024 word clocks, counted from the end
of the settling, and so does each verify request. When it runs out, bc_req
drops, preset 0 is loaded into the trained mode and train_timeout is set.
train_fail is left as it was, so it is set with train_timeout only when
preset 0's second verify got no answer. That state means that the ranked
set failed its verify and that preset 0 was loaded unverified. VERIFY_KEPT
then holds the failed count and VERIFY_FIRST reads 0. oe stays high and no
calibration runs in any of these steps.

A change of CTRL.mode during training, the verify step included, stops it.
Preset 0 of both modes is loaded on the same word-clock edge that changes the mode, so the pins go
straight to the new mode's preset 0 and never show a set that training left
in the new mode earlier. train_fail is cleared as well, so the status bits
show none of train_done, train_timeout and train_fail. A new start during
training begins again from preset 0. A start written before ready is
dropped: no request follows, TRAIN_STATUS stays 0, and software must write
the start again once STATUS.ready is set.

Tag check
^^^^^^^^^

The back channel has its own latency, so an answer can reach the
transmitter after the request it answers has been dropped, on a time-out, a
mode change or a new start. Each request therefore carries a 5-bit tag,
bc_tag = {verify, mode, preset}, which the far end returns on bc_count_tag
with its count. The far end counts a request with the verify bit set at the
mode's verify threshold and any other at the ranking threshold. tx_train
compares the two tags while a request is open.

.. list-table::
   :header-rows: 1

   * - bc_valid and tag while bc_req is high
     - Action
   * - high, bc_count_tag equal to bc_tag
     - count stored, bc_req drops, next preset or verify step
   * - high, another tag
     - ignored: no count is stored and no step is taken, the wait runs on to its own
       time-out, TRAIN_STATUS[7] is set
   * - low
     - the wait goes on

A late answer to an earlier preset of the run, or to the other mode after a
mode change, is thus never booked to the request now open, and the verify
bit keeps a late ranking answer of the best preset or of preset 0 from
being taken as its verify count. The tag does not
tell two runs of one mode apart. A late answer to preset k of an earlier run
carries the tag of preset k of a new run, and it is taken if it comes while
that request is open. With the 1024-clock wait and about 70 word clocks from
a start to the first request, this needs an answer to preset 0 more than
about 1100 word clocks after its request, with the new run started at once.

Loop model and benches
~~~~~~~~~~~~~~~~~~~~~~

``tb/zq_loop_model.sv`` is a behavioural model of replica, reference,
selector and comparator (never synthesised). It reads the figures of
``benches.zq_sweep.measure`` from a plain text file of reals (64, vdd,
r_ext_ohm, vref_lo, vref_hi, offset_lo_v, offset_hi_v, decision_ns, the 64
pull-down and the 64 pull-up resistances), and takes the board resistors as
parameters or variables: zqd = vdd R_pd/(R_pd + R_ext_pd), zqu = vdd
R_ext_pu/(R_ext_pu + R_pu). decision_ns after each cal_ck rise with cal_en
high, cal_out = (v(inp) - v(inn) > offset) and cal_valid rises; cal_valid
falls with cal_ck. A switch keeps cal_valid low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Use
   * - tb/tb_logic_run.sv
     - tx_logic from reset to ready around the model, and training after ready if a far-end
       table is given; prints the codes, flags, counts and every static pin.
       ``benches/logic_run.py`` (calibrate, slice_codes, trained_codes) runs it for the zcal,
       driver, model and lane benches.
   * - tb/tb_logic_bench.sv
     - the self-checking logic bench (below)
   * - tb/tb_train_bench.sv
     - the self-checking training bench (below)
   * - tb/bc_far_end.sv
     - behavioural far end of the back channel (never synthesised), below
   * - tb/tb_logic_reset.sv
     - four copies of tx_logic from an unknown start and from registers forced to all ones, all
       zeros and alternate bits; counts output bits unknown from one ck312 period into reset
       through calibration to ready, a training run and a read of every address and table field
       (reset_unknowns)

``tb/bc_far_end.sv`` answers on the word clock and in the level style. It
sees a request rise, and after its latency (300 word clocks unless a case
sets another, the 256 of the 4096-bit window and the back channel's own
delay) it raises bc_valid with the count that its table gives the code set on
the tap pins (the verify count when the tag's verify bit is set), and returns
the request's tag on bc_count_tag. The count is
looked up by the code set and never by the preset number, so a preset that
the logic loads wrongly, or a table in tx_regs that differs from the preset
file, finds no entry and is counted as a miss. bc_valid stays
high until bc_req has been seen low for the release latency (80 word clocks
unless a case sets another). That is longer than the 64 word clocks of
settling, so every normal run also shows that no answer is taken twice.
Outside an answer bc_count holds 0xdead and bc_count_tag is unknown. The far
end also counts a request raised less than 64 word clocks after the pins
changed, pins that change between a request and its answer, a request raised
while bc_valid was still high, and a request dropped before its answer.

A case can also set the far end to answer out of step:

.. list-table::
   :header-rows: 1

   * - Setting
     - Behaviour
   * - late_request, late_latency
     - the request of that number is answered late_latency word clocks after it rose, even after it
       was dropped, and that answer is held for the release latency whatever bc_req does. A request
       that rises meanwhile is counted from its own rise and answered once bc_valid has been low
       for a word clock. Answers to dropped requests, and those among them given while a newer
       request was raised, are counted
   * - other_tag_answer, other_tag, other_tag_retry
     - the answer of that number returns its tag XOR other_tag (01000, the same preset of the other
       mode; 10000, the verify bit turned). With other_tag_retry set, that answer is dropped after
       the release latency while bc_req is still high, and the request is answered again with its
       own tag
   * - answers_left, answer_count
     - the far end falls silent after that many answers; every answer carries one fixed count

``logic_run.trained_codes(params, mode, counts, folder, presets=None,
verify_counts=None)`` runs tx_logic to ready against a corner's calibration
figures, as slice_codes does, and then trains it against a far end that
answers each preset's code set with its entry of counts (one a preset, in
the order of the preset file, ``model/presets.json`` unless another is
given) and each verify request with its entry of verify_counts (0 for every
preset if none are given). It returns slice_codes's result with the kept
preset, train_done, train_timeout, train_fail, the counts read back from the
count registers and both verify counts. It raises when the pins do not
hold the kept preset's set, when the far end met a code set that is not in
the mode's table, or on a missing or malformed preset file or count list.

``benches/logic_bench.py`` is the command bench ``logic`` (no_corners: logic
simulation, which no corner changes). It takes each corner's figures from
``benches.zq_sweep.measure(folder, corner=NAME)`` at tt, slow and fast, runs
the logic bench, the training bench and the reset test, and prints failures, cal_fail_flagged, reset_unknowns, the
codes found at each corner (zpd_code_slow and so on), the word clocks
calibration took and the preset that training kept in each case
(train_slow_long_preset and so on). The Verilog checks itself; Python counts
FAIL lines, cases that did not close and a bench that did not finish, each as
a failure, and compares the pick of every case on a corner's own table with
the rule computed from the same table (a late answer case that had to write a
second preset is left out). It exits non-zero when a transistor run failed or the count
tables could not be read.

The training bench reads ``model/presets.json`` and
``model/train_counts.json`` (``--presets`` and ``--counts`` name others). A
missing or malformed file, a missing corner or mode, a count list whose
length differs from the mode's preset count, a count that is not a 16-bit
integer, or a preset 0 that is not the stored set raises in
``logic_bench.read_tables``, and the bench then counts a failure and exits
non-zero, so it never passes without its tables. ``--figures hand`` runs it on
the hand-written test input ``tests/cases/zq_params_hand.json``.

.. list-table:: Cases of tb_logic_bench
   :header-rows: 1

   * - Case
     - Checks
   * - corner_tt, corner_slow, corner_fast
     - codes equal to the search rule on the corner's table, the codes applied equal to the
       successive approximation's trials, each held 8 word clocks, the register and a decision, no cal_fail or
       cal_timeout, duration, cal_ck edges in their slots and only with cal_en, long set loaded,
       oe high, STATUS and ZCAL registers, quiet after ready
   * - beyond_below, beyond_above (counted in cal_fail_flagged)
     - references past each end for both searches: codes 63 and 0, cal_fail, output enabled
   * - pd_below, pd_above, pu_below, pu_above
     - one search past an end, the other at the board's resistor: cal_fail, the other code
       unharmed
   * - inside_low_r, inside_high_r
     - references just inside each end (codes 62, and 0 after the extra compare): no cal_fail
   * - valid_never, valid_stops_in_pullup
     - cal_timeout after exactly 1024 word clocks of waiting, codes kept, output enabled
   * - mode_change
     - long to short and back at one word-clock edge, no calibration, trim held; live write;
       register read-back, read-only registers; trim override and its release
   * - prbs
     - core word through the gearbox; PRBS7 and PRBS15 line bits obey their recurrence, the
       checker locks on the looped-back line, counts a burst of flipped bits exactly, and clears

The cases after the corner cases train the mode that holds more presets in
the typical table (the long mode with the committed presets, which hold
seven long and three short, the long mode on a tie), so that a stale
answer, a restart and a mode change meet more than one preset wherever the table allows it. The
cases of the tag check and of the verify step run around each corner's
table, and the tie, eight and one preset cases write their own presets.

.. list-table:: Cases of tb_train_bench (the far end at 300 and 80 word clocks unless stated)
   :header-rows: 1

   * - Case
     - Far end and table
     - Checks
   * - train_tt_long, train_tt_short, train_slow_long, train_slow_short, train_fast_long,
       train_fast_short
     - the corner's committed counts of the mode
     - the smallest count's preset (lower index on a tie) verified, and kept unless its verify
       count is above the reference, then train_fail and the smaller verify count of it and
       preset 0; TRAIN_STATUS; pins and active set hold the preset loaded; the other mode's set
       untouched; presets 0 to n-1 asked in turn with their tags, then the verify requests with
       the verify bit, each found in the table, settled 64 word clocks, pins still during the
       window, no request while bc_valid is high; bc_req low at the end; oe high and no
       calibration throughout; tap changes at word-clock edges; the eight count registers,
       VERIFY_KEPT and VERIFY_FIRST
   * - late
     - answer 1023 word clocks after each request, release at once
     - as a corner case: the last word clock of the 1024-clock wait still takes the answer
   * - stale
     - release 600 word clocks after the request drops
     - as a corner case: every preset waits for bc_valid low, no answer is taken twice
   * - fail
     - typical verify counts moved together so the best preset's is one above the reference
     - as a corner case: train_done and train_fail, preset 0 verified too, the smaller verify
       count loaded
   * - fail_edge
     - the best preset's verify count moved to the reference
     - the smallest count's preset kept, no train_fail, one verify request
   * - silent, too_late
     - no answer, or every answer 1024 word clocks late
     - train_timeout alone, preset 0 on the pins and in the active set, one request withdrawn,
       bc_req low, oe high
   * - stops_answering
     - two answers (at most one less than the presets), then none
     - train_timeout with preset 0 loaded from the preset that got no answer
   * - tie
     - four long presets written through TABLE_INDEX and TABLE_DATA, counts 9, 5, 7, 5
     - table read-back, PRESETS held to 1 to 8, LONG_REF read-back, preset 1 kept
   * - mode_change
     - typical counts, the other mode's set written to another set beforehand; CTRL.mode changed
       while the second preset settles (with the first request open in a mode of one preset)
     - training stops with no flag, one change of the pins straight to the other mode's preset 0,
       both active sets at their preset 0, no further request, the trained mode's preset 0 back
       with the mode
   * - restart
     - a new start with a request open, after two answers at most
     - presets asked again from 0, then as a corner case
   * - before_ready
     - a start written during calibration
     - no request and TRAIN_STATUS 0 at ready and 600 word clocks on, preset 0 on the pins; a
       start after ready then trains as a corner case
   * - late_answer_restart_tt, _slow, _fast
     - the corner's counts; preset 1 answered 1200 word clocks after its request, past the
       time-out, and a new run started as soon as the first stops (a mode of one preset gets a
       second one written, one count above preset 0)
     - the first run times out with one answer; the late answer comes while the new run's preset 0
       request is open and is ignored (TRAIN_STATUS[7] set, no request dropped); then as a corner
       case, the new run's counts in the count registers
   * - mode_change_in_window_tt, _slow, _fast
     - the corner's counts of both modes; CTRL.mode changed 150 word clocks into the first
       request's window, the old request still answered at 300 word clocks, the new mode trained
       at once
     - training stops with no flag; the old mode's answer comes during the new mode's first request
       and is ignored (TRAIN_STATUS[7] set); then as a corner case in the new mode
   * - other_tag_tt, _slow, _fast
     - the corner's counts; preset 1 (preset 0 in a mode of one) answered with the tag of the same
       preset of the other mode
     - train_timeout and TRAIN_STATUS[7], preset 0 loaded, only the counts of properly tagged
       answers stored, no request dropped
   * - verify_fail_tt_long_first, _tie, verify_fail_tt_short_first, _tie, and the same at slow
       and fast
     - the corner's counts of the mode; the best preset's verify count one above the reference,
       preset 0's one less (first) or equal (tie). Where preset 0 has the smallest count, it is
       moved one above the next smallest, so that preset 0 is verified second
     - as a corner case: train_fail and train_done, preset 0 loaded (first) or the best preset
       kept (tie), VERIFY_KEPT and VERIFY_FIRST
   * - verify_other_bit_timeout_tt, _slow, _fast
     - the corner's counts; the verify request answered with the verify bit cleared
     - train_timeout and TRAIN_STATUS[7], preset 0 loaded, both verify registers 0, no request
       dropped
   * - verify_other_bit_answer_tt, _slow, _fast
     - as above, and the far end drops that answer after the release latency and answers the
       same request again with its own tag
     - as a corner case with TRAIN_STATUS[7] set
   * - verify_timeout_tt, _slow, _fast
     - the corner's counts; every ranking request answered, the verify request never
     - train_timeout alone, preset 0 loaded, the ranking counts in the count registers, one
       request withdrawn
   * - verify_second_timeout_tt, _slow, _fast
     - the corner's counts (a second preset written in a mode of one), preset 0's count moved one
       above the smallest where it ranks first, the best preset's verify count one above the
       reference; the ranking and the first verify answered, preset 0's verify never
     - train_timeout and train_fail, preset 0 on the pins and in the active set, VERIFY_KEPT the
       failed count, VERIFY_FIRST 0, the ranking counts in the count registers, the last request
       preset 0's verify and withdrawn
   * - verify_mode_change
     - typical counts; CTRL.mode changed 100 word clocks after the verify request rose
     - TRAIN_STATUS[8] set and the best preset's verify tag before the change; training stops with
       no flag, the other mode's preset 0 on the pins and the trained mode's set at its preset 0,
       no further request
   * - verify_mode_change_second_tt, _slow, _fast
     - counts as in verify_second_timeout; CTRL.mode changed 100 word clocks after preset 0's
       verify request rose
     - TRAIN_STATUS[8] and train_fail set and preset 0's verify tag before the change; then as
       verify_mode_change, train_fail cleared
   * - verify_fail_preset0_tt, _slow, _fast
     - the corner's counts, preset 0's count moved to 0 and its verify count one above the
       reference
     - as a corner case: train_done and train_fail, preset 0 loaded, exactly one verify request,
       VERIFY_FIRST 0
   * - eight_presets
     - eight long presets written through the table registers, LONG_REF 12288, counts 12288,
       12000, 9001, 12287, 6000, 8191, 12288 and 5999, verify counts 12288 less 1000 a preset
     - as a corner case, preset 7 kept
   * - one_preset
     - PRESETS holding one long preset, the typical long count
     - as a corner case, preset 0 kept after one request

We ran the logic bench with the verify step through signoff (``ZQ_JOBS=1
signoff sim signoff/orcfirdriver.toml logic``) on the committed
``model/presets.json`` and ``model/train_counts.json`` (eight presets in each
mode) with the transistor calibration figures of ``zq_sweep.measure`` at tt,
slow and fast, taken one corner after the other (137.6 CPU-s). ZQ_JOBS caps
the corners simulated at once, three by default. We also ran the Icarus part
(``--figures hand``) once on a copy of the tree with each training fault
patch applied. The patches were not run through signoff's [[fault]] entries
here.

.. list-table:: Logic bench with the committed tables
   :header-rows: 1

   * - RTL
     - failures
     - checks, train_checks
     - Picks
   * - as committed, zq_sweep figures
     - 0
     - 235, 975
     - the model's picks in every case on a corner's table (long 7, 7, 6 and short 5, 4, 6 at tt,
       slow and fast), each verify 0 against the references 49 and 650; verify_fail first 0 and
       tie the kept preset in both modes at every corner; verify_fail_preset0 0 at every corner;
       tie 1, eight_presets 7; 16 and 61 cases closed; reset_unknowns 0
   * - tx_train_any_tag.patch, hand figures
     - 57
     - 235, 975
     - failed checks in the cases of the tag check and of the verify answer without its verify bit
   * - tx_train_largest_count.patch, hand figures
     - 274
     - 235, 975
     - the picks follow the largest count in every case that ranks a corner's table

Three planted logic faults are [[fault]] entries with fails =
"spec:logic_bench". ``tests/faults/logic_pullup_polarity.patch`` makes the
pull-up search take cal_out with the pull-down polarity.
``tests/faults/tx_train_largest_count.patch`` makes tx_train keep the largest
count in place of the smallest. ``tests/faults/tx_train_any_tag.patch``
leaves the tag compare out of answer, so tx_train takes any answer whatever
its tag. Both training patches were made again on the tx_train with the
verify step and apply with no fuzz.

``tests/test_logic_run.py`` checks the parsing of the
run's output (garbled, unknown or missing lines raise), the parameter checks
and the codes against a search computed in Python, and runs trained_codes on hand-made count
lists over the stand-in presets (the smallest count in several orders, a tie, a failed verify
with preset 0 smaller and with a tie, a verify count equal to the reference, counts up to 12288,
bad counts and verify counts, presets that tx_regs does not hold).
``tests/test_logic_bench.py`` checks the reading of the count tables (a missing corner or
mode, a list of ranking or verify counts of the wrong length, a count that is not a 16-bit
integer, garbled JSON and missing files raise), the rule of the pick and of the verify in both
orders, the picks wanted of the cases of
the tag check for either trained mode, the bench on the hand-written figures and stand-in
tables, the bench on tables of eight and one presets and of one in each mode with counts up to
12288. The planted logic faults are checked by signoff's [[fault]] entries alone.
``tests/test_logic_codes.py`` also rejects malformed preset files. ``tests/test_logic_synth.py``
synthesises tx_logic in yosys and fails on a latch, an error, an undriven
signal or a missing yosys.

Layout flow
-----------

tx_logic is placed and routed by the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2). ``flow/run_flow.sh [FOLDER]`` runs ``make finish`` of ORFS with
``flow/config.mk`` and two threads into FOLDER (build/flow by default, ``make
flow``), so nothing is written into ORFS or the project tree outside build/.
The flow synthesises the RTL with ``TX_FLOW`` defined, which puts named kit
buffers behind the divider of ``tx_gearbox`` (below). Without the define
the same signals are plain assignments, which Icarus and the yosys test use.

Floorplan and settings
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.60
     - about 80,000 um2 of cells after synthesis, with room for the repair buffers and fast detailed routing
   * - CORNERS
     - slow fast (the platform's SLOW_LIB_FILES and FAST_LIB_FILES)
     - the flow repairs both corners, not only the typical one
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns, 0.05 ns
     - margin over the repair, so that routing and extraction keep the slack positive
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the kit's fanout limit of 8 binds the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree is built, so that the port delays count from the tree's mean arrival, and timing is repaired then
   * - MAKE_TRACKS, FASTROUTE_TCL
     - ``flow/tracks.tcl``, ``flow/fastroute.tcl``
     - tracks of 0.48 um across and 0.42 um up on Metal1 to Metal5, on the cells' pin grid; 0.3 layer adjustment
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells among the fillers
   * - GPL_TIMING_DRIVEN
     - 0
     - timing-driven global placement stopped in OpenSTA on this design (design notes)
   * - DONT_BUFFER_PORTS, PRE_GLOBAL_PLACE_TCL, PRE_CTS_TCL
     - 1, ``flow/port_buffers.tcl``, ``flow/pre_cts.tcl``
     - every port is buffered, and the buffers on word_clock and cal_ck are held at their size and handed to CTS as netlist cells, so that CTS builds the word-clock tree

Clocks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Clock
     - Defined on
     - Waveform
   * - ck312
     - port ck312
     - 3.2 ns
   * - word_clock
     - gearbox.word_clock_buffer/X, the buffer behind the divider register
     - generated, ck312 divided by 2
   * - cal_ck
     - port cal_ck
     - generated, -combinational from ck312

A generated clock on the divider register's own output stops the tree builder,
so it sits on the kit buffer that drives the word clock. The byte select
reads the divider through a buffer of its own and ``tx_calck`` reads the
word_phase flop, so the word clock's path to its tree is short. A kit inverter in that place is cloned by
the flow's repair of clock inverters, which takes the generated clock's pin
away and stops the tree builder. cal_ck is ck312
through the gate in ``tx_calck``; as a -combinational clock its latency is
not traced through the gate's enable register. Only cal_ck's rises at the
falling word clock are real, which the comparator's input delays take into
account. Every clock carries 0.1 ns of setup and 0.05 ns of hold uncertainty.

Derate and ports
~~~~~~~~~~~~~~~~

``flow/constraint.sdc`` sets ``set_timing_derate -early 0.95 -late 1.05`` on
cells and nets, so every slack the flow reports carries the 5 % derate. Port
delays count from the mean clock arrival at the registers (``at_mean_arrival``
of the sign-off tools), which is the bare clock edge until the tree is built.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay (ns)
     - Reason
   * - word, reg_addr, reg_wdata, reg_we, check_word, bc_valid, bc_count, bc_count_tag
     - word_clock
     - 1.0 max, 0.2 min
     - the core's registers on the word_clock output, their clock to output and wiring
   * - reg_rdata, bc_req, bc_tag
     - word_clock
     - 2.0 max, 0.0 min
     - sampled by the core on the next word clock
   * - cal_out, cal_valid
     - cal_ck, from the cal_ck port
     - 2.0 max, 1.6 min
     - the comparator decides within 2 ns and holds until cal_ck falls 1.6 ns after a rise; registered in tx_zcal on the next word clock without a synchroniser, with no logic ahead of the register
   * - rst_n
     - ck312
     - 0.5 max, 0.1 min
     - asserted asynchronously, released by a register on ck312
   * - d[7:0]
     - ck312
     - 1.6 max, -0.1 min
     - ser_8to2 samples on the next ck312 rise; the slice benches apply the bytes half a period ahead, and 100 ps of hold covers the slice's clock buffers
   * - tap codes, zpu, zpd, oe, cal_en, cal_pu
     - word_clock
     - 2.0 max, 0.0 min
     - static levels for the slice's analog parts, bounded on the word clock that changes them

Three exceptions carry their proof in the SDC. The removal check from rst_n
to the word-clock registers is void because the word clock is held high in
reset and first rises two ck312 periods after the release. The recovery check
from rst_n to the two registers of the cal_ck gate, half a period after the
release, is void because both take their reset value on that edge. The path
from the word clock to ``calck.armed`` has one more ck312 period, because that
register loads only on the falling edge while the word clock is low.

Bench and figures
~~~~~~~~~~~~~~~~~

``benches/flow_bench.py`` is the command bench ``flow`` (no_corners: the flow
times its own slow and fast corners). It runs the flow into $SIGNOFF_DIR/flow
(build/flow by hand; ``--read FOLDER`` only reads a finished run) and prints
route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns
and hold_slack_fast_ns. The violations are the detailed router's count after
its last iteration, which must agree with the route step's metrics. The slacks
are the worst of ``reports/.../6_finish_corners.rpt``, which the flow's final
step writes (``flow/corner_report.tcl``): each corner is timed in an OpenROAD
session of its own, with that corner's Liberty, the final database, its
extracted parasitics and the final constraints, because a session with both
corners mixes their latencies on the generated word clock. Both corners use
the flow's one extraction. A missing report, corner, section or path, an
unreadable slack or count, a verdict against its sign, or final constraints
without the 5 % derates make the bench exit non-zero with no figure printed.
``tests/test_flow_bench.py`` checks the parser on report excerpts typed in
``tests/cases/flow/``.

.. list-table:: Flow bench figures (``make flow``, read by ``benches/flow_bench.py --read``; the flow times slow and fast)
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - route_violations
     - 0
     - 0 at most
   * - setup_slack_slow_ns
     - 0.26
     - 0 at least
   * - hold_slack_slow_ns
     - 0.20
     - 0 at least
   * - setup_slack_fast_ns
     - 1.06
     - 0 at least
   * - hold_slack_fast_ns
     - 0.10
     - 0 at least

These are the figures of ``make flow`` on the logic with the comparator
registers in tx_zcal, the word_phase flop and the received word registered
ahead of the checker (814 flip-flops, 794 of them on the word clock), read
by ``python3 -m benches.flow_bench --read build/flow``. The run took 659 s
of wall time and 1205 CPU-s with two threads at the lowest priority, 509 s
of it in detailed routing and 52 s in global routing with its repair. That
is over the few minutes CI can spend on it. The placed design holds 97,352
um2 of cells at 36 % of the core. A second run on the same logic by
``signoff sim signoff/orcfirdriver.toml flow`` gave the same five figures in
677 s of wall time and 1242 CPU-s.

.. list-table:: Worst paths of that run
   :header-rows: 1

   * - Check
     - Path
     - Slack (ns)
   * - setup, slow
     - ``regs.table_index[3]`` to ``regs.rdata[4]``; reg_addr to the tap registers
     - 0.26, 0.27
   * - setup, slow, other paths
     - checker to ``prbs.error_count``; word_phase to ``calck.armed``; cal_valid and cal_out to
       their registers in tx_zcal; tx_zcal's decision from those registers
     - 0.65; 0.61; 0.92, 1.53; 2.13
   * - setup, fast
     - gearbox bytes to d; cal_valid to its register
     - 1.06
   * - hold, slow
     - check_word to ``received_word``
     - 0.20
   * - hold, fast
     - ``regs.rdata`` to reg_rdata
     - 0.10
   * - back channel, slow
     - back-channel inputs to ``train.best_count`` (setup), to ``regs.counts`` (hold); tx_train's
       registers to bc_tag (setup, hold)
     - 0.53, 0.49; 3.64, 0.35

The setup slack at slow is now held by the read of the training tables.
TABLE_INDEX reaches the read multiplexer of reg_rdata through a chain of
seven fanout buffers of drive 1 to 4 (3.4 ns, with slews up to 0.54 ns).
The other paths in the table were timed on the final database with the
flow's SDC, the slow Liberty and the extracted parasitics in an OpenROAD
session of their own.

The comparator no longer lies on a one-cycle path with logic behind it.
cal_out and cal_valid go from their port buffers straight into two
registers of tx_zcal, which decides from them a word clock later. At slow
the port and the two hold-repair delay cells on cal_valid (1.28 ns) leave
0.92 ns. The decision logic has a whole word clock, and its worst endpoint
in tx_zcal keeps 2.13 ns. The half-period path to ``calck.armed`` now starts at the word_phase
flop, whose clock-to-output (0.27 ns), one buffer of drive 1 with four loads
(0.18 ns) and the enable multiplexer (0.29 ns) leave 0.61 ns.

Before these changes, the clean-clone run of ``.ci/run`` with the
eight-preset tables gave 0 route violations and setup and hold slacks of
0.04 and 0.32 ns at slow and 0.90 and 0.11 ns at fast. Its worst setup path
at slow was the half-period path from the divider to ``calck.armed``, in
which the divider's inverter of drive 1 with four loads and the word-phase
buffer took 0.57 ns, and the next was cal_out to ``zcal.zpu`` (0.08 ns in
the ``make flow`` run before it). The first run with the comparator
registers and the word_phase flop is a design note.
