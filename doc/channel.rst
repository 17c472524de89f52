Channels
========

Design
------

Each channel is a six-conductor coupled RLGC ladder: a victim pair between two
aggressor pairs of 100 Ohm differential FR-4 stripline. One parameter file per
channel (``channel/long.toml``, ``channel/short.toml``) holds the length, the
per-metre L and C matrices, the loss terms and the ladder settings. The netlist
generator and the model both read it, so the ladder in every lane run and the
S-parameters in the model describe the same board.

The line loss is

* series: R(f) = Rdc + Rs sqrt(f) (1 + j), the causal skin-effect form, so the
  internal inductance is kept,
* shunt: Y = jwC (jw / jw_ref)^-a with a = (2/pi) atan(tan_delta) and
  w_ref at 1.25 GHz, a causal dielectric with constant loss angle.

The generator fits the skin term with five parallel R-L branches in series and
the dielectric term with five series R-C branches beside every capacitor
(ground and mutual), both over 10 MHz to 10 GHz with fixed log-spaced poles.
About 5 % of each capacitance sits in the branches. Losses are lumped every
tenth section; the plain L, K and C are placed in every symmetric section.
Crosstalk comes from raising the inductive coupling between neighbouring pairs
above the homogeneous value C^-1/v^2 (kL 0.035 to 0.037 against kC 0.024).
The long channel adds two connectors (1 nH series, 0.25 pF each side per pin)
at 0.15 m and 0.95 m.

Ports of ``channel_long`` and ``channel_short`` (``build/channel/NAME.spice``,
written by ``python3 -m channel.ladder``):

========================  ====================================================
port                      meaning
========================  ====================================================
a1p a1n                   near end, aggressor pair 1
vp vn                     near end, victim pair
a2p a2n                   near end, aggressor pair 2
fa1p fa1n fvp fvn         far end, in the same order
fa2p fa2n
========================  ====================================================

================================  ============  ============
item                              long          short
================================  ============  ============
length                            1.1 m         0.3 m
delay                             7.38 ns       2.01 ns
sections (section delay)          330 (22 ps)   100 (20 ps)
Rdc                               10 Ohm/m      10 Ohm/m
Rs at 1 GHz                       74.8 Ohm/m    83.6 Ohm/m
tan_delta                         0.02          0.02
SPICE elements                    16525         5081
================================  ============  ============

Model
-----

``model/channel.py`` evaluates the same sections as the netlist (symmetric pi
sections, connectors at the same boundaries) with the continuous loss terms in
every section, cascades them as S-parameters and returns a 12-port
``skrf.Network`` (ports as in the table, 50 Ohm a line). The ladder and not the
distributed line is the channel, because the lumped sections lag the
distributed line by 2 ps at 1 GHz and 19 ps at 3 GHz on the short channel.
The distributed line is kept for comparison (``channel_s(..., exact=True)``).

``far_end_pulse`` and ``far_end_fext_pulse`` use the lane's own terminations:

* near end: the driven pair from an open-circuit differential source behind
  50 Ohm a side, every other line 50 Ohm to ground,
* far end: 100 Ohm across every pair and 200 fF from every line to ground.

Results
-------

All figures at tt (the channel has no corner).

=====================================  =========  =========  ======================
figure                                 long       short      limit
=====================================  =========  =========  ======================
Sdd21 loss at 1.25 GHz, ladder         14.01 dB   4.00 dB    13.5 to 14.5, 3.5 to 4.5
FEXT each aggressor, ladder            -30.12 dB  -30.02 dB  -31 to -29
Sdd21 loss at 1.25 GHz, model          14.31 dB   4.09 dB
FEXT each aggressor, model             -30.46 dB  -30.15 dB
ladder pulse against model             2.29 %     1.45 %     5 %
model ladder against distributed line  3.8 %      10.1 %
CPU, pulse check (1 ps steps)          331 s      30 s
CPU, 64 ns alone, 1 ps steps           1076 s     201 s
CPU, 64 ns alone, 5 ps steps           282 s      99 s
=====================================  =========  =========  ======================

The ladder figures come from ``signoff sim signoff/orcfirdriver.toml channel
--corner tt`` (``benches/channel.sp``, an .ac run at 1.25 GHz). The pulse
check is ``ladder_pulse_error_pct``: a 400 ps pulse with 50 ps edges from a
100 Ohm differential source through the ngspice ladder, against the same
pulse from the model's S-parameters, largest difference over twice the delay
plus 6 ns, as a share of the model's peak. The distributed-line row compares
the model's pulse with the same pulse through ``channel_s(..., exact=True)``
by the same measure. The CPU rows are ngspice's analysis time for each ladder
alone, 50 Ohm sources and loads, 160 bits of NRZ.

The model reads 0.3 dB more loss than the ladder on the long channel because
the five-pole skin fit is 2 % low near 1.7 GHz. Rs is set for the ladder
figure, which is the one judged.
