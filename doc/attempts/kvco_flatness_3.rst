kvco_flatness, third attempt: the middle tap 0.07 V lower on 0.69 µm segments
=============================================================================

What was tried
--------------

The second attempt kept the taps where they were and showed that every cold corner and tt carries a peak of
+12 to +16 % halfway between V_mid and V_hi, where the upper section's step and the middle section overlap,
while ff_125C_1v71 needs the middle section near V_mid. The middle tap was lowered in steps of about
0.05 V, and the lower tap raised by 0.03 V, on 2.85 µm segments:

.. list-table::
   :header-rows: 1

   * - ``xrtapmid``, ``xrtaplo`` (µm, 2.85 µm wide)
     - VB_VAR1, VB_VAR0 at tt (V)
     - tt_27C_1v80
     - ss_m40C_1v89
     - ff_m40C_1v89
     - ss_125C_1v71
     - ff_125C_1v71
   * - 611, 1736
     - 1.453, 1.055
     - −6.6 (8) / +12.3 (8)
     - −14.2 (0) / +13.8 (0)
     - −8.5 (15) / +13.8 (15)
     - −5.7 (0) / +7.5 (0)
     - −7.2 (15) / +6.5 (8)
   * - 829, 1519
     - 1.403, 1.055
     - −5.7 (8) / +11.0 (8)
     - −15.2 (0) / +13.7 (0)
     - −7.7 (15) / +12.4 (15)
     - −4.7 (0) / +6.6 (0)
     - −7.6 (15) / +5.3 (8)
   * - 916, 1575
     - 1.384, 1.022
     - −8.4 (15) / +12.1 (8)
     - −13.9 (0) / +12.0 (0)
     - −10.9 (15) / +14.1 (15)
     - −3.7 (15) / +6.6 (0)
     - −9.9 (15) / +5.7 (8)
   * - 1133, 1358
     - 1.334, 1.022
     - not run
     - −14.6 (0) / +11.8 (0)
     - −10.4 (15) / +12.8 (15)
     - not run
     - −10.6 (15) / +6.4 (15)
   * - 1349, 1141
     - 1.284, 1.023
     - not run
     - −15.1 (0) / +11.5 (0)
     - −10.1 (15) / +11.8 (15)
     - not run
     - −11.6 (15) / +8.1 (15)

Raising the lower tap costs ss_m40C_1v89 as in the first attempt. Lowering the middle tap by 0.07 V
(916 and 1575 µm) lowered the worst figure at every corner but ss_m40C_1v89, and further steps trade
ff_m40C_1v89 against ss_m40C_1v89 and ff_125C_1v71.

The 2.85 µm segments failed the bias bench at tt_27C_1v80 (``signoff sim``, bench bias, on that
setting): VB_VAR0 was still 5.6 mV from its level at the end of the 3 µs run. Every segment of the
start-step replica is 32 copies, and the kit's model gives the two wide segments about 1.0 pF to substrate
a copy, so some 32 pF hung on the replica's taps against their 3.2 pF bypass capacitors, and the replica had
not brought VB_VAR0 up when the step ended. The
setting was therefore redrawn at 0.69 µm (221 and 381 µm), where a segment's ratio to the unit resistor
differs by 2.4 % between the ss and ff corners (6.1 % at 0.35 µm), and the capacitance to substrate is
about 0.11 pF a copy, 2.7 times that of the 0.35 µm segments. This is the committed tap string.

Figure and run
--------------

Flatness as in the first two attempts (design-mode ``benches/stage_osc.py`` at the model bench's seven
levels, bands 0, 8 and 15, extracted core, schematic bias block from a copy of the tree with the segments
above), least and greatest over the three bands with the band in parentheses. The committed string is
that of commit 1ebd94f. The as-built figures are those of the second attempt.

.. list-table::
   :header-rows: 1

   * - Corner
     - As built
     - Commit 1ebd94f
     - Top section |Vgs|, band 0, as built (V)
     - Top section |Vgs|, band 0, 1ebd94f (V)
   * - tt_27C_1v80
     - −10.0 (15) / +13.9 (8)
     - −8.5 (15) / +12.1 (8)
     - 1.80498
     - 1.80495
   * - ss_m40C_1v89
     - −13.1 (0) / +12.8 (0)
     - −14.1 (0) / +12.3 (0)
     - 1.97596
     - 1.97624
   * - ff_m40C_1v89
     - −14.2 (15) / +17.5 (15)
     - −11.7 (15) / +14.6 (15)
     - 1.92209
     - 1.92224
   * - ss_125C_1v71
     - −7.0 (0) / +5.6 (15)
     - −3.7 (0) / +6.6 (0)
     - 1.62875
     - 1.62920
   * - ff_125C_1v71
     - −10.5 (15) / +8.4 (15)
     - −10.3 (15) / +6.0 (8)
     - 1.57940
     - 1.57984

The top section's peak, at the start of the point at the lowest level, is 0.15 to 0.45 mV higher at four
corners, with VB_VAR2 unchanged. After settling it is the same or lower (1.859 V at ss_m40C_1v89, as
built). Every band stays within 2.06 to 2.67 GHz at the five corners, and band 0 and band 15 move by at
most 2 MHz, so the range and overlap rows are not expected to move. Overlap itself was not run.

The bias bench (``signoff sim``, bench bias, commit 1ebd94f's string):

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_settle (µs)
     - VB_VAR0 settling (µs), as built
     - VB_VAR0 settling (µs), 1ebd94f
   * - tt_27C_1v80
     - 0.867 (VB_TEMP)
     - not run
     - 0.694
   * - ss_125C_1v71
     - 0.867 (VB_VAR0)
     - 0.770
     - 0.867
   * - ff_125C_1v71
     - 0.810 (VB_VAR0)
     - 0.732
     - 0.810
   * - ss_m40C_1v89
     - 0.742 (VB_TEMP)
     - not run
     - 0.674
   * - ff_m40C_1v89
     - 0.666 (VB_TEMP)
     - not run
     - 0.542

At the hot corners VB_VAR0 is now the slowest tap, 0.08 to 0.1 µs later than as built, because the
replica's segments carry 2.7 times the capacitance. The row's 1 µs still holds.

The model bench (``signoff sim signoff/giatank.toml model``, commit 1ebd94f, extracted core, every other
block schematic), every band from its own tuning points. The right-hand figures are the project's table
of rows, whose run was not repeated here, and the Kvco figures of the earlier model runs at the same
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - tt, earlier
     - ss_m40C_1v89
     - ss_m40, earlier
   * - ``kvco_flat_low_pct`` (band)
     - −8.5 (15)
     - −9.1 (9)
     - −14.1 (0)
     - −15.0 (0)
   * - ``kvco_flat_high_pct`` (band)
     - +12.1 (8)
     - +13.5 (9)
     - +12.3 (0)
     - +14.5 (0)
   * - ``kvco_band8_mhz_per_v``
     - 54.7
     - 56.5
     - 57.3
     - 59.0
   * - bandwidth_low (MHz)
     - 1.704
     - 1.74
     - 1.630
     - 1.55
   * - bandwidth_high (MHz)
     - 2.613
     - 2.66
     - 2.598
     - 2.61
   * - phase_margin (°)
     - 60.91
     - 60.2
     - 62.67
     - 62.5
   * - jitter (ps)
     - 0.313
     - 0.303
     - tt only
     - 
   * - cold_start (µs)
     - 16.77
     - 16.06
     - 16.88
     - 16.65
   * - drift_offset (V)
     - 0.326
     - 0.267
     - 0.273
     - 0.236
   * - drift_bandwidth_low (MHz)
     - 1.810
     - 1.83
     - 1.875
     - 1.86
   * - drift_bandwidth_high (MHz)
     - 2.778
     - 2.77
     - 2.600
     - 2.61
   * - drift_phase_margin (°)
     - 60.52
     - 59.5
     - 62.59
     - 62.4
   * - acquire_kick (mV)
     - 1.06
     - 1.01
     - 1.43
     - 1.43

Every row is met at both corners. The drift offset rose by 0.06 V at tt and 0.04 V at ss_m40C_1v89 and
the cold start by up to 0.7 µs, both well inside their limits. The model bench took 1544 CPU-seconds at tt
and 1104 at ss_m40C_1v89.

Result
------

The worst figure over the five corners falls from +17.5 % to +14.6 % (ff_m40C_1v89, band 15), and tt and
the hot corners improve, but ss_m40C_1v89's low side is 1.0 point worse and ±10 % is met at the hot corners
alone. At ss_m40C_1v89 the window's top lies beyond the upper section's step, which VB_VAR2 cannot follow
because it is already 1.86 V and the top section's |Vgs| is at the 1.98 V limit. Lowering the middle tap
further only moves the error between corners, so the taps cannot reach ±10 % at every corner. A heavier
middle section (filling the dip between the outer two) or more swing on the upper section's gate at the
cold corners is needed, both of which change the varactor sections and the drawing.

The string of this attempt was not taken into the design. It leaves the plan's ±10 % missed at tt and the
cold corners, and it was run on the model and bias benches alone, while every other bench had been signed
off on the tap string as it stands; the taps stay at ``xrtapmid`` 70 µm and ``xrtaplo`` 215 µm, 0.35 µm
wide.
