step_response, ninth attempt: the tank's ripple in the fitted deck
==================================================================

What was tried
--------------

On the core with met5 tank sheets the ten transistor cycles missed their model by 20.2 % at
ff_m40C_1v89 (clean-clone ``.ci/run`` of commit 85c4657, extracted core). At every corner the
transistors removed the +30 ps error more slowly than the model in the first five cycles, at 0.47 of the
model's rate at ff_m40C_1v89 and 0.83 to 0.91 of it elsewhere. A run of ``benches/corner.py loop`` at
ff_m40C_1v89 outside sign-off (schematic core, band 15, where the ten cycles missed by 22.9 %), with
the model's inputs kept, and the waves of the sign-off run (band 9) gave these checks:

- Creep. The loop deck run without the detector for the whole ten cycles crept 4.50 ps, against 4.43 ps
  from ``benches/osc_creep.sp``, so the model's creep is the loop deck's own.
- Kvco. The transistor run's frequency per cycle, less the creep, against its mean VCTRL gave 48.0
  MHz/V in the sign-off run (48.8 MHz/V static at the lock) and 54.5 to 54.8 MHz/V in the run outside
  sign-off (55.5 MHz/V static).
- Pump gain. Charge per cycle from the C1 and VCTRL nodes against the run's errors gave 0.815 mA, as
  the model's 0.81 mA, but crossed zero at 15.1 ps against the fitted probe's 10.7 ps. In the model a
  locked error 6 ps larger brought the ten cycles within 0.8 ps of the transistors, while a pump gain
  20 to 40 % lower did not.
- Ripple. VCTRL in the loop deck carried 14 mV at twice the tank frequency, 30 mV peak to peak, against
  1.7 mV in the fitted deck. A current of the same frequency injected into the fitted deck, locked to
  the fitted phase and giving 27 to 30 mV peak to peak, moved the probe's locked error to 7.7, 13.1, 15.9
  and 9.7 ps at phases 0, 90, 180 and 270 degrees. The loop deck's ripple phase against P0's rise called
  for 180 degrees.

The loop bench now measures the ripple's first four harmonics in the loop deck's last pre-run, against
the tank's phase from P0's rise, and the fitted deck carries them between its filter node and the pump's
output (``The tank's ripple on VCTRL`` in the bench methods). The pre-runs move ahead of the fitted
deck's probes and serve the transistor run as before.

Figures and run
---------------

``signoff sim signoff/giatank.toml loop --corner NAME`` at each corner on the change above, extracted
core:

==============================  ===========  ============  ============  ============  ============
Figure                          tt_27C_1v80  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v71  ss_m40C_1v89
==============================  ===========  ============  ============  ============  ============
vctrl_ripple_2_mv               13.1         10.4          15.0          7.4           20.7
locked_error_ps, before         16.2         23.1          9.6           10.9          20.1
locked_error_ps                 16.7         24.7          13.6          11.8          18.7
step_error_fit_pct              2.9          7.4           6.0           2.9           2.3
step_error_transistor_pct       7.5          9.9           10.5          6.8           11.2
==============================  ===========  ============  ============  ============  ============

The clean-clone ``.ci/run`` of commit 20f534f (twice, with the same figures) read the same at every
corner but ff_m40C_1v89, where locked_error_ps is 13.7, step_error_fit_pct 4.7 and step_response
(step_error_transistor_pct) 10.9; the runs above were made in the work tree before the commit, and the
difference at that corner is not traced.

step_response is met at every corner. The transistors still remove the first error 0.17 to 0.66 ps a
cycle more slowly than the model, at every corner, and the difference peaks at the step's reversal
(1.35 to 2.25 ps). Lock, count, correction and power are figures of the transistor run and did not move
beyond the run's scatter (lock 0.07 to 0.39 ps).
