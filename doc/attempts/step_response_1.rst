step_response, first attempt: two runs compared over five cycles
=================================================================

What was tried
--------------

The model took the oscillator's tuning table, the pump bench's DC currents at the bench's 20 uA unit
current, the filter and the node capacitance, and was compared with the first five transistor cycles of a
run started in lock with the reference 20 ps late, and with the fitted settling run from its start.

Figure and run
--------------

1.7 % at tt_27C_1v80 over the five transistor cycles (loop bench on commit cc93340, schematic). The
comparison was too short to see the model's lag: against the whole fitted settling run the model lagged
by about two cycles, up to about 7 ps (35 % of the step) between cycles 3 and 10, and a whole-transistor
settling run at tt, run to its end outside CI, read 33.8 %.

Why it missed
-------------

The model's pump was 27 % strong at ss_125C_1v71 (20 uA against the bias block's 15.8 uA), and the pump's
charge per pulse followed VCTRL's recent moves, which the model did not carry. The comparison now covers
the ten transistor cycles and the whole settling run, each from its own start state.
