step_response, eighth attempt: the detector's delay on the divider's own edge
==============================================================================

What was tried
--------------

With the extracted core, the ten transistor cycles missed the model by 21.6 % at ss_125C_1v71 and
25.6 % at ss_m40C_1v89 (``signoff run signoff/giatank.toml`` on commit bb4e7ef). The difference grew by
0.4 to 0.7 ps a cycle in both halves of the run. Three causes were ruled out at ss_m40C_1v89 first, with
runs outside sign-off on the same commit:

- The varactor gates' lag. The held tank of ``benches/osc_creep.sp``, given a 0.15 pC charge on VCTRL
  and compared with the same run without it, followed the static slope of the deck (58.1 MHz/V from two
  runs 30 mV apart) with a gate share of 0.055 and a time constant of 27 ns, 0.6 ps of the tank's phase
  at most. The model's slope at the lock was 57.4 MHz/V.
- The VCTRL node. The same runs fit the filter with the measured node capacitance of 1.0 pF within
  1 mV, so a clean charge moves VCTRL as the model says.
- The bias taps. VB_VAR0 to VB_VAR2, VB_TEMP, NBIAS and IUNIT moved by less than 0.7 mV over the ten
  cycles.

VCTRL between pulses in the transistor run stood 1.2 mV above the model's after the first pulse and about
2 mV above for the rest, as if the loop's locked error were a few picoseconds larger than the fitted
deck's. In the model, a locked error 6 ps larger brought the ten cycles within 4.6 % and a pump gain 10
or 20 % lower did not help (29.1 and 27.6 %). Saving the detector's UP and DN in both decks then showed
the cause: DN rose 486.5 ps after the divider's own P0 and 484.2 ps after the fitted deck's edge of the
same 10-90 % rise (the real edge is slower at the top, 61 ps from 20 to 50 % and 82 ps from 50 to 80 %,
against 68 and 64 ps), and UP rose 0.9 ps sooner after REF. The transistor loop therefore locks about
3.2 ps later than the fitted deck.

The loop bench now saves UP and DN in both decks, takes the detector's skew
(DN delay less UP delay, ten cycles against fitted settling run, ``stage_loop.detector_delays``) and
starts the model of the ten cycles from the fitted deck's locked error plus that skew.

Figures and run
---------------

``signoff sim signoff/giatank.toml loop --corner ...`` at each corner, extracted core, on the change
above (committed as the commit after bb4e7ef):

=====================================  ===========  ============  ============  ============  ============
Figure                                 tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
=====================================  ===========  ============  ============  ============  ============
detector_skew_ps                       2.78         3.95          0.59          3.01          2.92
step_error_transistor_pct, before      12.6         21.6          13.1          10.4          25.6
step_error_transistor_pct              6.7          7.2           11.6          3.8           13.9
step_error_fit_pct                     3.0          4.6           2.3           4.7           3.2
=====================================  ===========  ============  ============  ============  ============

step_response is met at every corner. The lock, count, correction and power figures are unchanged, since
the skew enters only the model of the ten cycles.
