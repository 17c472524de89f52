Notes of the logic branch
=========================

Readings of the plan
--------------------

.. list-table::
   :header-rows: 1

   * - Point
     - Reading taken
   * - Which timer ends a calibration without cal_valid
     - tx_zcal's, 1024 word clocks of waiting counted after the 8 settling clocks of the trial
       code. The sequencer's own 1024-clock timer covers RESET, LOAD and ENABLE, whose ends are
       fixed counts, so it never fires today; a second timer on the calibrate step would only
       race tx_zcal's. A calibration without any cal_valid takes 1034 word clocks of cal_en.
   * - Codes kept at a time-out
     - as they stand: the pending trial code (the first is 32) and 32 for a search not begun.
       zpu and zpd reset to 32.
   * - End compare
     - made whenever a search ends at 0 or 63. A search ends at 63 only when its last trial was
       kept, so 63 always sets cal_fail; "just inside" the low-resistance end is code 62, and
       "just inside" the high-resistance end is code 0 with a passing extra compare.
   * - Mode change
     - the tap pins are the sequencer's register of the selected set, renewed every word clock in
       ENABLE and READY, so a mode write (or a write of the live set) reaches the pins on the next
       word-clock edge without a calibration.
   * - PRBS pattern change
     - tx_prbs keeps its state across a pattern change (a PRBS15 state whose low 7 bits are zero
       would stick PRBS7 at zero), so tx_logic holds the PRBS block in reset while CTRL[2] is
       clear; change the pattern with the generator off.
   * - Trim override during calibration
     - ignored: the replicas share the trim pins, so the override acts only with cal_en low.
   * - Comparator slower than 3.2 ns
     - simulated, not refused: cal_valid never stands at a sample, and calibrate() returns
       cal_timeout = 1.

Tool traps met
--------------

.. list-table::
   :header-rows: 1

   * - Symptom
     - Cause
     - Fix
   * - vvp 13 crashed (segmentation fault) while the loop model read its figures
     - an automatic task with an inout argument, called from another automatic task with an
       output argument bound to module variables
     - static tasks and a module-level flag
   * - ``$value$plusargs's second argument must be a variable, found a vpiMemoryWord``
     - vvp refuses an array element as the target
     - read into a plain string, then copy
   * - Icarus "constant selects in always_* processes are not fully supported"
     - part selects of registers inside an always_comb case
     - the read images are continuous assigns; the case selects whole vectors
   * - Icarus refuses an output argument of a function
     - functions take inputs only in Icarus 13
     - tasks

Runs on the transistor figures
------------------------------

After the merge of branch zq (commit 62617f9, "zq_sweep:"), ``python3 -m benches.logic_bench``
took 3 min of one core (the three zq_sweep runs; the Icarus benches take about a second) and
gave failures = 0 over 235 checks, cal_fail_flagged = 2, reset_unknowns = 0 from all four start
states, and these codes, each what the search rule gives on that corner's table:

.. list-table::
   :header-rows: 1

   * - Corner
     - zpd
     - zpu
     - word clocks of cal_en
   * - tt
     - 23
     - 25
     - 110
   * - slow
     - 43
     - 45
     - 110
   * - fast
     - 11
     - 9
     - 110

The planted fault (tests/faults/logic_pullup_polarity.patch) on the same figures gives 47
failures. ``signoff sim signoff/orcfirdriver.toml logic --corner tt`` refused the bench's cell
list until zq_replica, zq_vref, zq_sel and zq_cmp were in [library] cells. After the merge of
zq's commit 14ada91, which adds them, it met logic_bench (0), logic_cal_unreachable (2) and
logic_reset (0) at tt in 3 min 14 s, with the same codes as above.
