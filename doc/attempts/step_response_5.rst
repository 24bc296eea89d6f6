step_response, fifth attempt: the counter's own P0 edge in the fitted deck
==========================================================================

What was tried
--------------

The divider bench loaded P0 with a bare flip-flop, so its P0 was faster and earlier than in the loop,
where P0 drives the detector's strong input inverter. The bench now carries the detector's feedback
input on P0 and measures P0's 10–90 % rise (189 ps at tt, the same as the loop deck's own P0). The fitted
deck's divided edge, vdd/2·(1 + tanh(k·sin)), takes k from that rise time at each corner, so the detector
in the fitted runs (the held probe, the pump probe and the settling run) sees the edge rate that it sees in
the transistor loop. The model bench's and the drift bench's charge-gain probes take the same edge.

Figure and run
--------------

``signoff run signoff/giatank.toml`` on commit cd1f277 (schematic), loop bench:

====================================  ===========  ============  ============  ============  ============
Figure                                tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
====================================  ===========  ============  ============  ============  ============
step_error_pct                        16.9         30.3          13.5          13.5          26.7
step_error_pct, clean-clone 086f3f7   27.9         64.8          15.4          32.6          48.4
locked error of the fitted deck, ps   8.9          15.2          5.7           8.6           10.2
====================================  ===========  ============  ============  ============  ============

The row is met at tt, ff_m40C_1v89 and ff_125C_1v71. The fitted settling run agrees with the model within
2.5 to 6.1 % at every corner.

Why it missed at the slow corners
---------------------------------

At ss_125C_1v71 the transistor error falls by 5.7 ps over the five cycles with the reference late, where the
model gives 9.1 ps, and rises by 6.3 ps over the five with it early, where the model gives 4.8 ps. A loop
that corrects less above its lock and more below it is locked further out than the model assumes, which
points at the fitted deck still placing the transistor loop's lock a few picoseconds short. At
ss_m40C_1v89 the first five cycles show the same shortfall (6.7 ps against 10.9 ps) but the last five agree
(11.4 against 11.3 ps), so the offset is not the whole of it, and the transistor loop also starts more
slowly than the model there. What the fitted feedback edge still lacks is the counter's own edge shape
(its 126 ps fall and the output stage's drive against the detector input's kick); the earlier deck that
drove P0 through the counter's output stage found a larger offset but scattered the settling run.
