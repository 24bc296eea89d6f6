crossing_bandwidth_low, first attempt: the pump's trim outputs selected at their sources
========================================================================================

What was tried
--------------

At slow transistors, −40 °C and 1.71 V (passives low) the trim mirror's nmos output selects had too little
overdrive, and band scales 2 and 3 and the upper trim codes lost current (``doc/failures.rst``, "Trim
mirror out of headroom at slow, cold and low supply"). Each output finger is now selected by a pmos at its
source, driven by an inverter of its trim bit, with every output drain on NB.

Figure and run
--------------

Extracted core, ``signoff sim signoff/giatank.toml BENCH --corner ss_m40C_1v89 --at vdd=1.71``, one run
each:

=========================  ==============================  ==============================
Figure                     before (model bench, a593f10)   after (gain bench)
=========================  ==============================  ==============================
bw_min_mhz                 1.27                            1.42 (band 2, trim 3, V_hi)
bw_max_mhz                 2.45                            2.76 (band 0, trim 3, V_mid)
pm_min_deg                 63.3                            62.0
charge_gain_ratio_lo       0.67                            0.76
charge_gain_ratio_mid      0.82                            0.93
charge_gain_ratio_hi       0.81                            0.90
icp_design_ma              1.01                            1.12
pump_code_error_pct        21.7 (on the run's pump log)    1.67
=========================  ==============================  ==============================

Before: /work/runs/base_model_x. After: /work/runs/fixA_gain_x, where the slowest band's own code gives a
charge gain of 0.89 at V_hi (0.90 at the design code) and 1.42 MHz, and the model bench's own run of the
same commit (/work/runs/fixA_model_x) reads 1.43 MHz with the design code's gain alone. Both stop short of
their cold start, which checks its case against the corner's own supply.

What remains
------------

The pump now follows its codes at this crossing, and the least fc sits in band 2 at V_hi, 5 % short. There
the charge gain is 0.90 against 0.93 at V_mid, so most of the shortfall is the band's local tuning slope at
the top of the window. Its flatness figure, the least local slope within V_mid ± 0.4 V against the mean,
reads −29.6 % at this crossing against a worst of −17.3 % over every band at ss_m40C_1v89 itself, and the
top varactor tap reads 1.686 V, 24 mV under the supply (tuning points of the same run). The tap string
that sets it is the part that kvco_flatness found out of reach at the cold corners in its three attempts.

A loop-gain target about 6 % higher would put band 2 at about 1.51 MHz and band 0 at about 2.93 MHz here
(an estimate from fc's proportion to Icp, not run), but it would move the bandwidth and loop rows of every
corner, so it was not taken.
