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
gives 54 flip-flops and no latches. ``tx_gearbox`` gives 17 flip-flops.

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
