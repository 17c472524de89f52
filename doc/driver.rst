SST driver
==========

Design
------

Each leg (txp, txn) is 84 units of 4.2 kOhm in 18 segments, and each segment is one seg_select
and one sst_unit scaled by its weight. The txp and txn halves of a segment share one instance of
each, because their data is complementary: a shared static switch carries the current of one half
at a time, which halves the trim and enable switches and the code inverters. The whole driver holds
1260 transistors and 252 rppd.

A unit leg is a base branch and six binary trim branches in parallel. Each branch is its own rppd
(60 %) with a pull-up and a pull-down switch (40 %), and trim branch k has 2^k a of the base
conductance (a = 1.5 %). A trim branch is a data switch in series with a static trim switch gated
by zpu (inverted in seg_select) or zpd. The enable switches in series with the supplies turn every
branch off when oe is low. Branches that would need a resistor longer than 60 um keep that length
and put the rest of their resistance in the trim switch with a longer L, never in the data switch.

seg_select selects tap or main with transmission gates and drives both the pull-up and pull-down
data switches of its half from one inverter.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - parameter
   * - seg_select
     - tap main tapn mainn sel zpu0..zpu5 zpd0..zpd5 oe gp gn cpu0..cpu5 oeb vdd vss
     - weight
   * - sst_unit
     - gp gn cpu0..cpu5 zpd0..zpd5 oe oeb padp padn vdd vss
     - weight
   * - pad_esd
     - pad vdd vss
     -

tap and main feed the txp half and tapn and mainn the txn half. gp and gn are the data gates
(low pulls the pad up), cpu the inverted pull-up codes. zpd passes through seg_select to the unit.

Figures
-------

Impedance with the pad loaded by 50 Ohm to vdd/2, from ``python3 -m benches.impedance``:

.. list-table::
   :header-rows: 1

   * - corner
     - pull-up code 0 / 63 (Ohm)
     - pull-down code 0 / 63 (Ohm)
     - largest step pull-up / pull-down
     - code nearest 50 Ohm (zpu, zpd)
   * - tt
     - 69.7 / 35.6
     - 68.9 / 34.8
     - 1.53 % / 1.56 %
     - 26 (49.8 Ohm), 24 (50.1 Ohm)
   * - slow
     - 84.9 / 43.1
     - 86.2 / 42.9
     - 1.56 % / 1.73 %
     - 45, 45
   * - fast
     - 57.3 / 29.3
     - 59.4 / 30.2
     - 1.52 % / 1.63 %
     - 10, 12

Both legs give the same figures, and every sweep falls with the code.

Driver rows at the hand codes, from ``python3 -m benches.driver_pulse rows``:

.. list-table::
   :header-rows: 1

   * - corner
     - worst Sdd11, 10 MHz to 1.25 GHz
     - largest de-emphasis
     - largest step to 9 dB
     - post2 off
   * - tt
     - -16.2 dB
     - 11.18 dB
     - 0.58 dB
     - 0.00 dB
   * - slow
     - -16.9 dB
     - 10.97 dB
     - 0.63 dB
     - 0.00 dB
   * - fast
     - -15.6 dB
     - 11.34 dB
     - 0.59 dB
     - 0.00 dB

The tap and main inputs load their predriver with 2.2 fF and 1.9 fF a unit at 100 MHz.
