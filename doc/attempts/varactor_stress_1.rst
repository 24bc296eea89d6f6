varactor_stress, first attempt: a lower top tap
===============================================

What was tried
--------------

VB_VAR2 hangs from VDD through ``xrtapx`` (4.3 µm) above ``xrtaphi`` (38.5 µm) to the diode's gate, so it
sits about 0.29 V above that gate at every corner and reaches 1.86 V at both 1.89 V corners. The top
varactor section's gate rides on it with about 0.8 of the tank's swing, and its channel sits at VCTRL, so
its gate-to-channel voltage is largest at 0.35 V. ``xrtapx`` was lengthened and ``xrtaphi`` shortened by
the same length (12 and 30.8 µm, then 17.6 and 25.2 µm), with the start-step replica changed alike, so the
string's current, the diode's gate, VB_VAR1 and VB_VAR0 stay where they were and VB_VAR2 moves down by
about 0.06 and 0.1 V. No layout changes, since the bias block is not drawn.

Figure and run
--------------

``benches/stage_osc.py`` with the device stress of every MOS device, bands 0 and 15 at 0.35 V and
1.35 V, on the extracted core of commit b3ba861 and the bias block edited as above (design-mode runs in
the working tree, not committed). The largest peak over every device, the whole 10 ns point and from
4.5 ns on:

.. list-table::
   :header-rows: 1

   * - Corner
     - Taps (µm)
     - stress_max_v
     - stress_settled_max_v
     - top section, settled
   * - ss_m40C_1v89
     - 4.3 and 38.5 (as built)
     - 2.066
     - 1.942
     - 1.942
   * - ss_m40C_1v89
     - 12 and 30.8
     - 2.036
     - 1.941
     - 1.911
   * - ss_m40C_1v89
     - 17.6 and 25.2
     - 2.015
     - 1.941
     - 1.888
   * - ff_m40C_1v89
     - 12 and 30.8
     - 1.977
     - 1.932
     - 1.863

Each figure of the whole point is set by the start of the point, where the swing overshoots before the
amplitude loop trims the tail, and the tap moves it by only half of its own move. Bringing the whole
point under 1.98 V at ss_m40C_1v89 this way would need the top tap close to the diode's gate, which
moves the top section's step down by several tenths of a volt and takes the temperature varactor's gate
bias (fed from VB_VAR2) with it. Kvco flatness and the drift rows were not run on these variants. The
variants were not kept.
