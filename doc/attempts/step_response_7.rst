step_response, seventh attempt: a sharper P0 edge into the detector
===================================================================

What was tried
--------------

With the route to the logic on every phase (25 fF), the counter's phase drivers were made three times as
strong (p 6 / n 3, fed by a p 2 / n 1 stage), so P0 rose in 106 to 143 ps over the corners against about
190 ps before. Since the detector's delay follows its input's edge, a sharper edge was expected to bring
the transistor loop's locked error closer to the fitted deck's and the ten transistor cycles closer to the
model.

Figures and run
---------------

``signoff run signoff/giatank.toml`` on commit 90c2148 (schematic), in a clone of the project:

=======================================  ===========  ============  ============  ============  ============
Figure                                   tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
=======================================  ===========  ============  ============  ============  ============
P0 rise, ps                              121.1        143.4         105.7         123.0         124.3
step_error_pct                           13.7         16.2          13.8          8.0           21.0
lock_error_ps                            0.30         0.36          0.50          0.34          0.62
locked error of the fitted deck, ps      5.6          9.6           4.6           4.4           6.5
bandwidth_low (model), MHz               1.70         1.73          1.62          1.77          1.495
pump charge gain ratio at V_lo (model)   0.787        0.807         0.779         0.856         0.741
=======================================  ===========  ============  ============  ============  ============

step_response was met at four corners and missed by 1.0 % at ss_m40C_1v89. But the pump's charge per
unit phase error falls with the sharper edge. At ss_m40C_1v89 the open-loop probe at V_lo read 0.747 of
the DC current with a 124 ps edge and 0.767 with a 190 ps edge, everything else the same (the model
bench's probe on its own, outside sign-off), and bandwidth_low, met before, read 1.495 MHz there.

Why it was not kept
-------------------

bandwidth_low is a row that was met, and it may not be missed. The drivers are now sized (p 3.5 / n 1.75)
for a P0 rise near the old 190 ps with the route, and step_response stays pending at the slow corners.
The result shows where the remaining disagreement lives: the detector's response to its feedback edge.
A detector input stage whose delay does not follow the edge would let the divider drive a sharp edge
without costing charge gain at V_lo.
