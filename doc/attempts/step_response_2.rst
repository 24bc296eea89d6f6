step_response, second attempt: the pump measured in open loop, with a memory of VCTRL
=====================================================================================

What was tried
--------------

The loop bench measured the detector and pump in open loop in the fitted deck (single-cycle kicks of
±20 ps and ±10 ps among cycles at the locked error), with the bias block's own unit current: the
charge gain, the locked error and a memory of VCTRL (charge per volt of VCTRL's move over a fitted lag
and high-pass). The model took all three, and its start state from each run (VCTRL and the C1 node
averaged over the cycle before the first comparison). step_error_pct became the worse of the model
against the fitted settling run and against the ten transistor cycles.

Figure and run
--------------

111.9 % at tt_27C_1v80, 64.9 % at ss_125C_1v71, 40.5 % at ff_m40C_1v89 and 117.8 % at ff_125C_1v71; no
value at ss_m40C_1v89, where the whole-transistor deck's operating point failed (loop bench, `signoff sim
signoff/giatank.toml loop --corner CORNER` on commit f4d5f4a, schematic).

Why it missed
-------------

The pump's charge gain in the loop was 0.57 to 0.78 of its DC current and its memory 1.1 to 2.0 fC/mV,
larger than one lag and fade can hold, so the fitted model still lagged the settling run by 35 to 78 %
of the step. The ten transistor cycles also carried a frequency creep of the held tank (about 8 kHz/ns
from the bank's off nodes rectifying the swing), which no model of the loop holds.
