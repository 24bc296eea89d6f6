step_response, sixth attempt: the held tank's creep taken apart node by node
============================================================================

What was tried
--------------

The whole-transistor settling run at tt_27C_1v80 locked, but step_error_pct against it read 32.1 %
(ten-cycle form 16.9 %). Against the model it carried a tail from cycle 10 to past cycle 100, and the
held tank's frequency in the same run rose by about 140 kHz between 30 and 200 ns and then fell. To find
which node moves the tank, ``make creep-probe`` (``benches/creep_probe.py``) runs the held tank of the
loop deck (``benches/osc_creep.sp``, band 7, VCTRL preset to 0.824 V and released at 15 ns) for 1.32 µs
from the kick. It saves the bias block's outputs, the core's bias and amplitude-loop nodes, the varactor
and compensation gates and the core's supply current. The tank's frequency and each node's mean over
whole tank cycles are taken in windows along the run. Short runs (62 ns) with one slow node held 5 mV
either side of its operating point give that node's df/dV over 40 to 60 ns. The share of each node is
its movement from the 30 to 40 ns window times its df/dV. The share of the tail mirror's filtered gate
(gate_tail) counts only its lag behind NBIAS, which has a share of its own.

Figures and runs
----------------

All figures are from the schematic at tt_27C_1v80, on the design of commit dd79b62 with the probe of
commit 6445ed1. The first two tables come from
``python3 benches/creep_probe.py`` (the held run took 220 CPU-seconds and each forced run 11 seconds).

======================  ============  ===============================  ======================
Node                    df/dV         movement, 30–40 to 1200–1300 ns  share at 1200–1300 ns
======================  ============  ===============================  ======================
gate_tail less NBIAS    30.0 MHz/V    +12.8 mV                         +383 kHz
VB_TEMP                 92.6 MHz/V    −4.84 mV                         −448 kHz
VB_VAR2                 −97.9 MHz/V   +0.81 mV                         −79 kHz
NBIAS                   45.0 MHz/V    +0.99 mV                         +44 kHz
VCTRL (floating)        51.4 MHz/V    −0.16 mV                         −8 kHz
VB_VAR1                 −17.8 MHz/V   −0.43 mV                         +8 kHz
VB_VAR0                 −11.1 MHz/V   −0.20 mV                         +2 kHz
======================  ============  ===============================  ======================

==============  ============  ==============  ===========
Window (ns)     Measured      Sum of shares   Remainder
==============  ============  ==============  ===========
60–100          +82 kHz       +82 kHz         0 kHz
150–200         +136 kHz      +149 kHz        −13 kHz
400–500         +64 kHz       +91 kHz         −28 kHz
800–900         −59 kHz       −28 kHz         −31 kHz
1200–1300       −130 kHz      −98 kHz         −33 kHz
==============  ============  ==============  ===========

The node shares account for the frequency's movement within 33 kHz. The rest follows the temperature
compensation gates, which lag VB_TEMP through their 91 kOhm feeds and were not forced. Two nodes make the
creep:

- The tail node's mean rises from 0.81 V to 1.02 V as the tank starts. Through the tail devices'
  gate-drain capacitance this pulls gate_tail 18 mV under NBIAS within 3 ns, and it recovers through the
  tail filter with a time constant near 100 ns. The tail current (core supply +96 µA of 4.60 mA) and
  the amplitude (+11.7 mV of 519 mV mean absolute differential swing) rise with it, and the amplitude loop's gate_sw falls
  by 16.8 mV but trims only part of it. That is the rise.
- VB_TEMP rises about 4.5 mV within 3 ns of the kick, as the mean capacitance of the temperature and bank
  compensation varactors moves with the swing. It then falls through its 101 kOhm with a time constant
  near 0.7 µs. A 3.2 µs run (``--stop 3.2e-6 --no-forced``, 574 CPU-seconds) shows VB_TEMP settling
  near 888.7 mV, 1.5 mV under its operating point of 890.2 mV, while the frequency is still falling by
  under 1 kHz a 100 ns at 3 µs (−217 kHz from the 30–40 ns window). The same deck with the tank damped
  held every node at its operating point for 3.2 µs, so the shift comes from the swing. That is the fall.

The probe also drives the model's loop with this creep as a reference shift from a 36 ns start. The loop
uses the measured Kvco as a straight tuning line, the pump gain (0.865 mA) and VCTRL node (0.545 pF) of
the loop bench at tt on commit dd79b62, and the filter, which gives fc 2.19 MHz. It lags by +3.9 ps at
cycle 20 and −2.8 ps at cycle 100. Less its own median over the last 20 of 120 cycles, as step_error_pct
reads it, that is 6.8 ps, 34 % of the step (``creep_share_pct``). This is an estimate, not a run of the
loop bench, but it has the size and the shape of the whole run's excess over the model. The pump's 1 µs sense path was not run on
its own. The creep accounts for the tail without it.

Bench holds were then tried on the slow nodes while the tank starts (``--holds``). Each node (gate_tail,
VB_TEMP, VB_VAR0 to VB_VAR2) is tied through 100 Ohm to a 10 nF capacitor at its own operating point,
and the ties open at a release time. VCTRL's preset is released at the same time. The estimate above
gives the creep's share of step_error_pct. The last row is ``--settled``, where VB_TEMP is tied to the
level at which a tie would carry no current under the swing. Two 300 ns runs of the held tank find this
level from the tie's current at VB_TEMP's operating point and 3 mV under it. At tt the level is
889.1 mV (about 60 CPU-seconds a run), 0.4 mV above where the 3.2 µs run was heading.

=======================================================  ===========================  ===============
Start                                                    Frequency after the release  Creep's share
=======================================================  ===========================  ===============
plain, detector at 36 ns                                 +136 kHz, then −130 kHz      34 %
holds released at 15 ns, detector at 36 ns               −253 kHz by 1.3 µs           12 %
holds released at 60 ns, detector at 81 ns               −147 kHz by 1.3 µs           7.6 %
holds released at 60 ns, VB_TEMP tied at 888.7 mV        −32 kHz by 1.3 µs            1.8 %
holds released at 60 ns, VB_TEMP at its tie level        −64 kHz by 1.3 µs            3.4 %
=======================================================  ===========================  ===============

Longer holds alone gain little (a plain start with the detector at 500 ns still leaves 12 %), because
VB_TEMP's shift under the swing settles over microseconds. The loop deck itself was also run with the
holds released at 15 ns and the detector off for 400 ns (322 CPU-seconds). It crept about four fifths as
far as the held tank with the same holds (−71 against −85 kHz at 100 to 150 ns, −133 against −166 kHz
at 350 to 400 ns, both from the 20 to 32 ns window). It drew a steady 9.23 mA from 40 ns on, where the
whole run's current rose from 9.08 to 9.29 mA.

With the bias block's start step
--------------------------------

The bias block then gained its start step and a 20 kHz filter on VB_TEMP (260 kOhm into 27 pF, the 27 pF
behind 10 kOhm). The decks hold START low, as after the step. The same probe on commit ebb374b
(``python3 benches/creep_probe.py``, 308 CPU-seconds and 15 seconds a forced run, and ``--settled
--no-forced``) reads as follows.

=========================================  ==============================  ==============================
Figure                                     before (dd79b62)                with the start step (ebb374b)
=========================================  ==============================  ==============================
VB_TEMP's jump at the kick                 +4.3 mV                         +2.2 mV
VB_TEMP, 30–40 to 1200–1300 ns             −4.84 mV                        −2.18 mV
VB_TEMP's tie level under the swing        889.1 mV (op 890.2 mV)          886.5 mV (op 890.2 mV)
share of gate_tail at 1200–1300 ns         +383 kHz                        +377 kHz
share of VB_TEMP at 1200–1300 ns           −448 kHz                        −202 kHz
share of VB_VAR2 at 1200–1300 ns           −79 kHz                         −84 kHz
plain start, frequency from 30–40 ns       +136 kHz, then −130 kHz         +123 kHz by 500 ns, +90 kHz
plain start, creep's share                 34.1 %                          12.5 %
settled start, frequency after release     −64 kHz                         −48 kHz
settled start, creep's share               3.4 %                           1.9 %
=========================================  ==============================  ==============================

The filter halves VB_TEMP's jump and slows its recovery, so VB_TEMP's share within the run falls from
−448 to −202 kHz. VB_TEMP now heads for a level 3.7 mV under its operating point through the filter's
260 kOhm, and it is still falling by about 0.05 mV every 100 ns at 1.3 µs. The tail mirror's part is
unchanged, so the plain start still rises by about 120 kHz over its first 400 ns. The remainder of the
node shares reaches 46 kHz, from the compensation gates, which lag VB_TEMP.

What it showed
--------------

The whole run's tail comes from the tank's start, not from the loop. The tail mirror's gate and VB_TEMP recover from
the kick over 0.1 and 0.7 µs, and the whole run enabled its detector 36 ns after the kick with no creep
in its model. The whole run now starts from a settled tank (``doc/loop_whole.rst``). The bench holds
gate_tail and VB_VAR0 to VB_VAR2 at their operating points until 60 ns, and VB_TEMP at its tie level. It enables the detector after 80 ns, and the
model takes what creep remains from the held tank with the same start, as in the ten cycles. The ten
cycles keep their start and their modelled creep. The recorded whole run with this start is still to
come.
