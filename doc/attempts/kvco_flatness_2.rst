kvco_flatness, second attempt: the lower segments at the unit resistor's width
==============================================================================

What was tried
--------------

The 2 µA sink is a tenth of IUNIT, which is VDD/3 across ``xrunit`` (2.85 µm wide), so the drop across a
tap segment is a fixed fraction of VDD only if the segment and ``xrunit`` move alike. At 0.35 µm they do
not. A 215 µm segment is 7.23 times ``xrunit`` at tt_27C_1v80, 7.03 at the ss corners and 7.46 at the ff
corners (res_high_po alone, one operating point at each corner), so VB_VAR0 lies 0.054 V further below
the diode's gate at ff_m40C_1v89 than at ss_m40C_1v89. ``xrtapmid`` and ``xrtaplo`` were redrawn at
2.85 µm, 8.73 times as long for the same drop at tt, with the start-step replica changed alike. That gap
then differs by 0.019 V between the two cold corners.

The same width was then tried with the lower taps moved as in the first attempt, the middle tap close
above the lower one (``xrtapmid`` 2130 to 1692 µm, ``xrtaplo`` 367 to 1015 µm).

Figure and run
--------------

Design-mode runs of ``benches/stage_osc.py`` at the model bench's seven levels, ``--skip
hold,cnode,start``, on the extracted core of commit 2e3c483 with the schematic bias block edited in a copy
of the tree (not committed). Each cell gives the least and the greatest figure of flatness() over the
bands run, in percent, with the band in parentheses.

.. list-table::
   :header-rows: 1

   * - Segments (µm, 2.85 µm wide)
     - VB_VAR1, VB_VAR0 at tt (V)
     - Bands
     - tt_27C_1v80
     - ss_m40C_1v89
     - ff_m40C_1v89
     - ss_125C_1v71
     - ff_125C_1v71
   * - as built (0.35 µm)
     - 1.452, 1.019
     - 0, 8, 9, 15 (hot: 0, 8, 15)
     - −10.0 (15) / +13.9 (8)
     - −13.1 (0) / +12.8 (0)
     - −14.2 (15) / +17.5 (15)
     - −7.0 (0) / +5.6 (15)
     - −10.5 (15) / +8.4 (15)
   * - 611, 1877
     - 1.454, 1.023
     - 0, 8, 15
     - −9.7 (15) / +13.8 (8)
     - −12.4 (0) / +12.5 (15)
     - −12.0 (15) / +16.0 (15)
     - −4.6 (15) / +8.1 (15)
     - −9.2 (15) / +7.4 (8)
   * - 2018, 538
     - 1.131, 1.008
     - 0, 4, 8, 9, 13, 15
     - −10.1 (15) / +11.4 (15)
     - −14.0 (0) / +9.4 (0)
     - −12.8 (15) / +11.9 (13)
     - −8.6 (15) / +9.6 (15)
     - −15.6 (15) / +13.1 (15)

In band 8 alone, with the middle tap close above the lower one:

.. list-table::
   :header-rows: 1

   * - Segments (µm, 2.85 µm wide)
     - VB_VAR1, VB_VAR0 at tt (V)
     - tt_27C_1v80
     - ss_m40C_1v89
     - ff_m40C_1v89
   * - 2130, 367
     - 1.105, 1.021
     - −8.6 / +9.7
     - −12.6 / +6.6
     - −9.8 / +10.1
   * - 2018, 538
     - 1.131, 1.008
     - −9.6 / +9.6
     - −11.9 / +7.2
     - −10.9 / +10.9
   * - 1909, 712
     - 1.156, 0.993
     - −10.8 / +10.5
     - −11.2 / +8.0
     - −12.2 / +12.0
   * - 1692, 1015
     - 1.206, 0.974
     - −12.4 / +12.1
     - −10.1 / +9.4
     - −14.8 / +13.8

The top varactor section's peak |Vgs| is unchanged within 1 mV, because VB_VAR2 does not move: 1.977 V
at ss_m40C_1v89 in band 0 at the start of the point (1.976 V as built), 1.858 V settled (1.859 V).

Result
------

The wide segments alone narrow the worst figure from +17.5 % to +16.0 % (ff_m40C_1v89, band 15) and bring
ff_125C_1v71 inside ±10 %, and every other corner stays within 1.3 points of where it was. With the middle
tap moved down as well, tt_27C_1v80 and ff_m40C_1v89 come near ±10 % in band 8 and the peak above V_mid
shrinks at every cold corner, but ff_125C_1v71 then falls to −15.6 % at V_mid. At that corner the varactor's
threshold is lowest and VB_VAR2 sits highest against it, so the upper section's step moves up and only the
middle section had filled the gap at V_mid. None of these settings was committed.
