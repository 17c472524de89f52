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

An LC ladder passes frequencies up to its section cutoff 1/(pi sqrt(LC)) and
rings there after every edge, which holds the simulator's time step down in
every lane run. Each section's inductance therefore carries a damper on every
conductor, 100 Ohm (about 2 Z0) in series with a capacitor that puts the
damper's corner at the section cutoff. At the cutoff the inductance's
reactance is 2 Z0 too, so the capacitor is about a quarter of the section's
capacitance. Well below the cutoff the damper adds 2 Z0 (f/fc)^4 of series
resistance to a section, so N sections cost N (f/fc)^4 nepers. On the long
channel the model gives 0.19 dB at 1.25 GHz, 3.3 dB at 2.5 GHz and 48 dB at
5 GHz, where the channel already loses 49 dB. A plain 100 Ohm resistor across each inductance,
without the capacitor, would cost 21.5 dB at 1.25 GHz on the long channel
(model). The skin term and the coupling between neighbouring pairs are set with
the dampers in, so the loss and FEXT figures below include them.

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
Rs at 1 GHz                       73.0 Ohm/m    82.4 Ohm/m
tan_delta                         0.02          0.02
section cutoff                    14.1 GHz      15.7 GHz
damper on each conductor          100 Ohm,      100 Ohm,
                                  113 fF        102 fF
SPICE elements                    20485         6281
================================  ============  ============

Model
-----

``model/channel.py`` evaluates the same sections as the netlist (symmetric pi
sections, connectors at the same boundaries, the damper across each
inductance) with the continuous loss terms in every section, cascades them as S-parameters and returns a 12-port
``skrf.Network`` (ports as in the table, 50 Ohm a line). The ladder and not the
distributed line is the channel, because the lumped sections lag the
distributed line by 2 ps at 1 GHz and 19 ps at 3 GHz on the short channel.
The distributed line, without dampers, is kept for comparison
(``channel_s(..., exact=True)``).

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
Sdd21 loss at 1.25 GHz, ladder         13.99 dB   3.99 dB    13.5 to 14.5, 3.5 to 4.5
FEXT each aggressor, ladder            -30.10 dB  -30.00 dB  -31 to -29
Sdd21 loss at 1.25 GHz, model          14.28 dB   4.08 dB
FEXT each aggressor, model             -30.44 dB  -30.13 dB
ladder pulse against model             1.91 %     1.05 %     5 %
model ladder against distributed line  9.8 %      17.4 %
CPU, pulse check (1 ps steps)          305 s      24 s
=====================================  =========  =========  ======================

The ladder figures come from ``signoff sim signoff/orcfirdriver.toml channel
--corner tt`` (``benches/channel.sp``, an .ac run at 1.25 GHz). The pulse
check is ``ladder_pulse_error_pct``: a 400 ps pulse with 50 ps edges from a
100 Ohm differential source through the ngspice ladder, against the same
pulse from the model's S-parameters, largest difference over twice the delay
plus 6 ns, as a share of the model's peak. The CPU row is the whole check,
ngspice and model, for each channel. The distributed-line row compares the
model's pulse with the same pulse through ``channel_s(..., exact=True)`` by
the same measure. The distributed line has no dampers. Without them the row
was 3.8 % and 10.1 %, and they add most on the short channel, whose pulse
keeps more of the band above 2.5 GHz where the dampers cost.

The model reads 0.3 dB more loss than the ladder on the long channel because
the five-pole skin fit is 2 % low near 1.7 GHz. Rs is set for the ladder
figure, which is the one judged.
