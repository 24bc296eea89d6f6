drift_offset, first attempt: a PTAT bias of its own for the temperature varactor
================================================================================

What was tried
--------------

VB_TEMP had been the main bias loop's current into poly. That loop runs in moderate inversion, so
VB_TEMP's rise from -40 to 125 C followed the resistor corner (0.355 V at ff_125C_1v71, 0.389 V at
tt_27C_1v80, 0.434 V at ss_m40C_1v89). With the oscillator run at V_mid and VB_TEMP forced from a source
at 0.5 to 1.3 V at both temperatures, every corner asked for about the same rise, 0.40 to 0.44 V in band 0
and 0.38 to 0.41 V in band 15 from the level it had cold, so the rise has to hold over the corners more
than the level does. The bank's share was too strong at every corner, most at ss.

VB_TEMP now comes from a loop of its own in weak inversion in the bias block: a unit and an eight-unit
nfet at equal currents put n kT/q ln 8 across poly, and a five-unit pfet mirror carries five times that
current into 2.6 times that poly, so VB_TEMP's 3.2 pF bypass settles about as fast as before (within
72 mV short of its final level 1 us after enable at ss_125C_1v71 and 7 mV after 2 us, against 84 and
5 mV before). The loop has its own start-up and shutdown. The bank's temperature varactors and their
coupling capacitors are three quarters of their former size. The temperature varactor, its 1.6 pF
coupling and its feed from VB_VAR2 are unchanged, and the tuning taps are untouched.

Figure and run
--------------

f at V_mid from -40 to 125 C in MHz, and VB_TEMP's rise, both schematic. Before: the same decks run on
commit ae02234. Now: ``make drift-vmid`` on commit 088174a, runs /work/runs/wt-temp_vmid_CORNER.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: bands 0, 7, 15
     - Before: rise (V)
     - Now: bands 0, 7, 15
     - Now: rise (V)
   * - tt_27C_1v80
     - -3.1, -0.9, +0.3
     - 0.389
     - +1.3, +2.0, +2.0
     - 0.433
   * - ss_125C_1v71
     - -7.2, -4.8, -2.7
     - 0.375
     - -0.7, +0.4, +1.4
     - 0.439
   * - ff_m40C_1v89
     - +0.3, +2.4, +2.6
     - 0.407
     - -1.3, -1.1, -2.4
     - 0.413
   * - ff_125C_1v71
     - -9.2, -8.0, -7.1
     - 0.355
     - -2.0, -1.8, -1.7
     - 0.408
   * - ss_m40C_1v89
     - +1.4, +7.3, +10.1
     - 0.434
     - -1.0, +1.7, +2.2
     - 0.438

The drift bench (schematic, with the pump's charge gain in the loop), each run as
``signoff sim signoff/giatank.toml drift --corner CORNER --out /work/runs/wt-temp_drift_CORNER``, on
the circuits of commit f28dba9 (ss_125C_1v71 on commit 088174a, which changes no circuit):

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl_offset_max_v
     - bw_min_mhz
     - bw_max_mhz
     - pm_min_deg
     - cpu_s
   * - tt_27C_1v80
     - 0.331
     - 1.60
     - 2.72
     - 63.9
     - 638
   * - ss_125C_1v71
     - 0.291
     - 1.53
     - 2.59
     - 62.6
     - 615
   * - ff_m40C_1v89
     - 0.312
     - 1.66
     - 2.80
     - 64.5
     - 647
   * - ff_125C_1v71
     - 0.337
     - 1.77
     - 3.00 (2.998)
     - 58.3
     - 724
   * - ss_m40C_1v89
     - 0.301
     - 1.54
     - 2.65
     - 64.6
     - 707

The clean-clone run of commit 086f3f7 read 0.302, 0.353, 0.354, 0.479 and 0.455 V in the order of the
table. drift_bandwidth_high at ff_125C_1v71 is met by 0.1 %, and drift_bandwidth_low at ss_125C_1v71
and ss_m40C_1v89 by 2.0 and 2.4 %, about the scatter of the pump's open-loop probe. The osc bench on
commit 088174a keeps its rows at ff_125C_1v71 (range 2.092 to 2.517 GHz, overlap 39.9 %,
/work/runs/wt-temp_osc_ff_125C_1v71) and at ss_m40C_1v89 (range 2.315 to 2.735 GHz, overlap 49.9 %,
/work/runs/wt-temp_osc_ss_m40C_1v89).
