kvco_flatness, first attempt: the lower two taps on the narrow string
=====================================================================

What was tried
--------------

The three varactor sections take their gate bias from one string. VB_VAR2 hangs just under VDD, the
diode's gate sits at V_mid plus a diode Vgs, and VB_VAR1 and VB_VAR0 lie below that gate by the drops of
``xrtapmid`` (70 µm) and ``xrtaplo`` (215 µm) at the 2 µA sink, 0.14 and 0.43 V at tt_27C_1v80. A finer
sweep of band 8 at tt (13 levels, 0.0875 V apart) shows a dip of −16 % near 0.72 V, between the lower and
the upper section, and a peak of +20 % near 1.07 V, where the upper section's step lies. The middle section
(7.08 µm against 42.48 and 59 µm) is too light to fill the dip from where it sat.

VB_VAR1 and VB_VAR0 were moved by changing the two lengths, with 0.35 µm poly as before, so that the
diode's gate and VB_VAR2 stay where they were. The start-step replica was changed alike. The bias block is
not drawn, so no layout changed.

Figure and run
--------------

Design-mode runs of ``benches/stage_osc.py`` at the model bench's seven levels (V_lo − 0.1 V to
V_hi + 0.1 V), with ``--skip hold,cnode,start``, on the extracted core of commit 2e3c483 and the schematic
bias block edited in a copy of the tree (not committed). The figures are the model bench's flatness()
over V_mid ± 0.4 V in band 8, least and greatest local slope against the mean, in percent. Taps are at
tt_27C_1v80 from an operating point of the bias block with its loads.

.. list-table::
   :header-rows: 1

   * - ``xrtapmid``, ``xrtaplo`` (µm)
     - VB_VAR1, VB_VAR0 at tt (V)
     - tt_27C_1v80
     - ss_m40C_1v89
     - ff_m40C_1v89
   * - 70, 215 (as built)
     - 1.452, 1.019
     - −9.8 / +13.9
     - −12.0 / +10.8
     - −12.5 / +16.5
   * - 119, 141
     - 1.353, 1.069
     - −5.7 / +9.4
     - −16.5 / +12.0
     - −6.2 / +10.7
   * - 169, 91
     - 1.253, 1.069
     - −6.0 / +7.7
     - −17.1 / +11.1
     - −6.3 / +8.9
   * - 194, 91
     - 1.204, 1.019
     - −7.8 / +9.2
     - −14.3 / +7.8
     - −11.0 / +11.5
   * - 244, 42
     - 1.103, 1.017
     - −8.9 / +9.8
     - −13.5 / +6.5
     - −12.3 / +11.7
   * - 273, 12
     - 1.045, 1.019
     - −9.6 / +10.4
     - −13.1 / +6.2
     - −13.1 / +12.0
   * - 219, 81
     - 1.154, 0.990
     - −11.1 / +10.7
     - −12.2 / +7.4
     - −14.8 / +13.7
   * - 194, 116
     - 1.204, 0.970
     - −12.8 / +12.3
     - −11.2 / +8.7
     - −16.7 / +15.7

At tt alone, raising VB_VAR1 by 0.1 V (20 and 265 µm) made band 8 worse (−12.2 / +16.4), because the
middle section then adds to the upper section's peak. Lowering it by 0.1 V (120 and 165 µm) gave
−8.2 / +11.5.

Result
------

Raising VB_VAR0 by 0.05 V fills the dip, and tt and ff_m40C_1v89 come within ±10 %, but ss_m40C_1v89 falls
to −17 % at V_hi. Lowering VB_VAR0 helps ss_m40C_1v89 and costs ff_m40C_1v89 as much, so no setting of the
two lengths meets ±10 % at all three corners. At ss_m40C_1v89 the pattern of the three sections is
narrower than at ff_m40C_1v89. Against the varactor's own threshold, VB_VAR0 sits 0.036 V higher there,
because the narrow poly's ratio to the unit resistor (2.85 µm wide) is 7.03 at ss and 7.46 at ff, while
VB_VAR2 is 1.86 V at both, because it follows VDD and not the diode, and so sits 0.034 V lower against a
threshold that is 0.035 V higher at ss. The second attempt takes up the
first cause. Nothing from this attempt was kept.
