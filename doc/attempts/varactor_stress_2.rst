varactor_stress, second attempt: a lower regulated amplitude
============================================================

What was tried
--------------

The amplitude loop compares the tank's detected peak, less the drop of about 10 µA in ``xroffset``
(12 µm of res_high_po, about 11 kOhm), with a replica of the detector at rest. The cold corners, whose
coil loses least, are the ones where the loop regulates. ``xroffset`` was shortened to 8 and 6 µm in the
extracted netlist, which lowers the regulated amplitude and would need the same change in the drawing.

Figure and run
--------------

``benches/stage_osc.py`` with the device stress of every MOS device, bands 0 and 15 at 0.35 V and
1.35 V, on the extracted core of commit b3ba861 with the resistor's length edited in the netlist
(design-mode runs in the working tree, not committed):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``xroffset`` (µm)
     - stress_max_v
     - stress_settled_max_v
     - top section, settled
   * - ss_m40C_1v89
     - 12 (as built)
     - 2.066
     - 1.942
     - 1.942
   * - ss_m40C_1v89
     - 8
     - 2.038
     - 1.939
     - 1.923
   * - ss_m40C_1v89
     - 6
     - 2.023
     - 1.939
     - 1.912
   * - tt_27C_1v80
     - 8
     - 1.846
     - 1.837
     - 1.757

Halving the offset lowers the settled swing on the top section's gate by only 30 mV, because most of the
regulated amplitude comes from the detector's own drop against its replica, and the start of each point
still overshoots by about 0.12 V. The whole point stays above 1.98 V at ss_m40C_1v89. Kvco flatness was
not run on these variants, and the change was not kept.
