crossing_bandwidth_low, second attempt: the lowest varactor tap moved down
========================================================================

What was tried
--------------

At slow transistors, −40 °C and 1.71 V the local tuning slope of every band is one bump. In band 0 it reads
66.8 MHz/V at V_lo, peaks at 95.6 MHz/V near 0.77 V and falls to 52.7 MHz/V at V_hi (chords on the
eighths of the window, the end eighths split in two). VB_VAR2 follows the supply and cannot rise above
it, while VB_VAR1 and VB_VAR0 follow V_mid plus the tap diode's Vgs, so with slow devices, cold, the top
section's step lies close to the two below it and all three add at the peak. The trim sets Icp from the
average slope between V_lo and V_hi, so fc at V_hi after trim follows the ratio of the slope there to that
average.

Moving VB_VAR0 down takes the lowest section's step partly below V_lo, which lowers the peak and the
average and leaves the top section's tail at V_hi as it is. ``xrtaplo`` (215 µm at 0.35 µm) was lengthened
to 260 and 300 µm, about 0.09 and 0.17 V more drop at the 2 µA sink at tt, with the start-step replica
changed alike. The bias block is not drawn, so no layout changed.

Figure and run
--------------

Tuning tables of every band at the model bench's seven levels (``stage_osc.run``), one process a band,
outside signoff, on the extracted core of commit 6bf94d9 with the schematic bias block edited in a copy of
the cells (not committed). The pump, divider, hold and filter and the design code's charge gains are each
corner's own from the same cells unchanged, and fc and margin come from the model bench's sweep after the
logic's trim. "crossing" is ss_m40C_1v89 at 1.71 V. Each cell gives the least and greatest fc (MHz), then
Kvco flatness (least and greatest local slope against the mean over V_mid ± 0.4 V, %). The as-built row
reproduces the sign-off figures of the five corners. Runs in /work/runs/exp_crossing (ev_base, ev_t5,
ev_t3).

.. list-table::
   :header-rows: 1

   * - ``xrtaplo`` (µm)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - ff_125C_1v71
     - ss_m40C_1v89
     - crossing
   * - 215 (as built)
     - 1.756–2.599, −8.2/+13.0
     - 1.781–2.445, −6.1/+8.2
     - 1.621–2.765, −13.4/+17.1
     - 1.789–2.650, −9.7/+8.4
     - 1.542–2.691, −17.3/+16.7
     - 1.431–2.756, −31.1/+22.8
   * - 260
     - 1.548–2.798, −17.1/+19.1
     - 1.771–2.604, −10.3/+11.6
     - 1.341–2.956, −24.1/+25.6
     - 1.593–2.872, −17.5/+16.6
     - 1.555–2.739, −12.6/+15.0
     - 1.470–2.699, −28.5/+21.1
   * - 300
     - 1.378–2.910, −25.0/+26.4
     - 1.611–2.741, −16.9/+16.5
     - 1.174–3.144, −33.2/+34.5
     - 1.416–2.986, −25.2/+25.0
     - 1.508–2.855, −14.8/+20.7
     - 1.517–2.700, −25.6/+19.7

At 300 µm the crossing's band 0 peaks at 83.3 MHz/V and reads 51.9 MHz/V at V_hi (fine chords as above),
a ratio of 1.60 against 1.81, and the least fc there moves to V_lo (band 4), where the design code's charge
gain is 0.76 against 0.93 at V_mid.

Result
------

The crossing meets 1.5 MHz at 300 µm, but tt_27C_1v80, ff_m40C_1v89 and ff_125C_1v71 then miss
bandwidth_low (1.378, 1.174 and 1.416 MHz), ff_m40C_1v89 misses bandwidth_high (3.144 MHz), ff_125C_1v71 misses
phase_margin (54.5°), and Kvco flatness worsens at the four corners other than ss_m40C_1v89. With faster devices the top section's step sits higher against the two
diode-referred taps, so a lower VB_VAR0 opens a dip below V_mid instead of taking a share of the peak.
Nothing from this attempt was kept. The spacing that the cold slow corners want differs from the one that
the fast corners want by about the threshold's spread, which one resistor of the string cannot follow.
