step_response, third attempt: a pump without memory, a settled tank and its creep in the model
================================================================================================

What was tried
--------------

The pump lost its memory of VCTRL (a 1 us replica sense path, a faster dump follower, no capacitors on the
source and sink nodes), which brought the open-loop memory from 1.0 to 2.0 pF down to 0.06 to 0.20 pF and
the charge gain in the loop from 0.57 to 0.78 up to 0.78 to 0.93 of the DC current. The bank's off nodes
stopped rectifying the swing, so the held tank no longer crept by 1.5 MHz over its first 300 ns. The last
pre-run of the transistor loop now lasts as long as the run and the model takes the held tank's remaining
creep from it. Every pump current follows the bias block's unit current at the corner.

Figure and run
--------------

The fitted settling run now agrees with the model within 1.8 to 6.3 % at tt_27C_1v80, ss_125C_1v71 and
ff_m40C_1v89, and the ten transistor cycles read 39.0 % at tt, 42.2 % at ss_125C_1v71 and 9.2 % at
ff_m40C_1v89 (`signoff run signoff/giatank.toml` on commit 655488b, R1 at 6.2 kOhm, before the creep
was modelled, schematic). With R1 at 7.75 kOhm and the creep modelled, the clean-clone run of commit
086f3f7 read 27.9 % at tt, 64.8 % at ss_125C_1v71, 15.4 % at ff_m40C_1v89, 32.6 % at ff_125C_1v71 and
48.4 % at ss_m40C_1v89, with the fitted settling run within 2.3 to 5.8 % at every corner. The creep's sign
follows the corner (+3.5 ps at tt, −5.9 ps at ff_m40C_1v89), and where it is negative the modelled creep
uncovers the larger offset below.

Why it missed
-------------

The fitted deck, which finds the locked error that places the transistor run's 20 ps start, drives the
detector's FB input with a 90 ps edge; in the transistor loop the counter's output stage gives P0 a
190 ps edge, and the detector's delay follows the edge rate, so the transistor loop locks about 8 ps
(tt) to 16 ps (ss_125C_1v71) further from zero and the run starts much nearer its own lock than the model
assumes. A fitted deck with the counter's own output stage found that offset but put 1 to 2.5 ps of
cycle-to-cycle scatter on the settling run from its time steps, and was taken back. The row stays open
until the detector's delay no longer follows the FB edge, or the fitted deck's output stage runs at a
finer step.
