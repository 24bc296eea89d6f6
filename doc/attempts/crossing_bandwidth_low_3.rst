crossing_bandwidth_low, third attempt: the pump's steering switches resized
==========================================================================

What was tried
--------------

At slow transistors, −40 °C and 1.71 V the pump's charge per unit phase error falls below its DC current
toward the window's ends. The open-loop probe of the model bench (``FitDeck.pump_probe``, design code, VCTRL
free on the filter) reads 0.754, 0.827, 0.925, 0.947 and 0.894 of the DC current at 0.475, 0.641, 0.807,
0.974 and 1.141 V. Traces of the same probe with ammeters at the four switches show two things:

- The reset ends about 16 ps earlier or later when FB moves 20 ps either way, because the reset gate's
  delay depends on which latch sets first, so part of every skew moves both pulse ends together, and the
  balance of the two sides' currents at that moment enters the charge.
- The 250 ps pulses end before the switch currents settle. At V_hi the DN pair works as a cascode with its
  sink node near 0.6 V and its current peaks at 1.27 mA against 1.12 mA at DC, and at V_lo the UP pair
  does so with its source node 0.8 V above VCTRL. A 20 ps skew at V_lo added only 0.5 fC to the DN side
  where its width grew by 5.5 ps.

The switch pairs were resized to change their overdrive and their gate charge: every steering switch at
twice and at half its width (dnon and dnoff 40 and 10 µm, upon and upoff 96 and 24 µm, junction areas as
built).

Figure and run
--------------

Probes at V_lo, V_mid and V_hi at the design code, outside signoff, on the extracted core of commit 6bf94d9
with the pump edited in a copy of the cells (not committed), each corner's divider, hold and unit current
from the same cells, and the oscillator's share of the node from the gain bench's run. fc is the gain
bench's sweep after trim on its own tuning tables with these charge gains. Runs in
/work/runs/exp_crossing (r_base, r_v1, r_v2).

==========================  ======================  ==================
Switches                    charge gain lo/mid/hi   fc after trim (MHz)
==========================  ======================  ==================
as built (20 and 48 µm)     0.754 / 0.925 / 0.894   1.424 to 2.759
twice as wide               0.715 / 0.895 / 0.896   1.427 to 2.675
half as wide                0.774 / 0.909 / 0.872   1.391 to 2.720
==========================  ======================  ==================

Result
------

Neither width raises the charge gain at V_hi, where the least fc lies, and the wider pair lowers it at
V_lo. Nothing was kept.

The same sweep with a charge gain held at 0.925 from V_lo to V_hi (fine tuning tables on the eighths of
the window) gives 1.472 MHz, and with 1.0 throughout 1.582 to 3.009 MHz. The tuning slope alone spreads fc
over 1.90:1 at this crossing, against the 2:1 between the specification's limits, so even a pump whose
charge gain does not fall at the window's ends leaves neither limit a margin. The least fc stays in band 2
at V_hi on the schematic measurement, 1.42 MHz (gain bench, commit 6bf94d9), and the row stands unmet in
``signoff/pending``. A mend needs a tuning curve that keeps its slope toward V_hi at the low supply, which
the three taps of one string have not given (``doc/attempts/kvco_flatness_1.rst`` to ``_3.rst`` and the
second attempt here).
