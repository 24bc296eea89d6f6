gm·Rp/2 at band 15, second attempt: the bank switches, then the tail's reference
=================================================================================

What was tried
--------------

Band 15 runs about 17 % lower in frequency than band 0, and the coil's series loss gives a parallel
resistance that goes as f², so most of band 15's lower figure comes from the coil itself. The share of
the bank switches was measured first: every bank switch of the extracted core (commit 8de0f9a) was
made twice as wide, with twice the fingers and junction areas, in a copy of the netlist, and bands 0
and 15 were run at 0.35 V and 1.35 V with their start-up points at ff_125C_1v71 (design-mode
``benches/stage_osc.py --bands 0,15 --skip hold,cnode --levels 0.35,1.35``, bias block of that
commit). The layout's own wiring of the switches was left as extracted.

The tail's reference was then raised instead: ``xmnbias`` in the bias block went from five to six of
its 4 µm units, 50 µA to 60 µA, which raises both parts of the tail by a fifth. The bias block is not
drawn, so the core's layout does not change.

Figures and runs
----------------

Switch width at ff_125C_1v71 (design-mode runs as above):

.. list-table::
   :header-rows: 1

   * - Switch width
     - gm_rp_half_band15
     - Loaded Rp, band 15 (Ohm)
     - gm_rp_half_band0
     - range_high (GHz)
   * - as drawn
     - 1.945
     - 140.8
     - 2.638
     - 2.483
   * - twice as wide
     - 1.988
     - 143.9
     - 2.557
     - 2.440

Halving the switches' resistance gains 1.5e-4 S of band 15's 7.1e-3 S, so the switches as drawn take
about 4 % of its loss, and switches with no resistance at all would lift the figure to about 2.03. The
wider switches' junctions add fixed capacitance to the top band, and range_high falls to 2.440 GHz,
below the row's 2.46 GHz. The switches were left as drawn.

Six units in ``xmnbias``, same runs otherwise:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_rp_half_band15
     - gm_rp_half_band0
     - range_high (GHz)
   * - ff_125C_1v71
     - 2.069
     - 2.800
     - 2.485
   * - ss_125C_1v71
     - 2.076
     - 2.800
     - 2.487

A fifth more tail current raises gm by about 6 % at the hot corners, where the pair runs close to
strong inversion. This is the design that was kept (commit 883b3d6). The core's start bench on that
commit reads its least gm·Rp/2 over every band at V_lo and V_hi as 2.056 at ss_125C_1v71 and 2.051 at
ff_125C_1v71, both band 15 at V_lo, and start_up 4.33 ns at both. At tt the oscillator core draws
8.72 mW at band 8 and V_mid, against 8.09 mW with five units.
