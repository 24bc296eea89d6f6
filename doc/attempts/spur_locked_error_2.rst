spur locked error, second attempt: a low threshold at the detector's inputs
============================================================================

What was tried
--------------

The detector's path skew in the spur run (−21.2 to −13.7 ps after the first attempt) comes mostly from
its inputs: the feedback edge rises in about 230 ps and the reference in 50 ps, and a slow rising edge
reaches the set stack later. A lower switching threshold makes a slow rising edge trip the input
inverter earlier. Widening the input nfets (12, 18, 24 and 30 um against the 12 um pfet) cut the skew at
the nominal point to −7.5, −4.0, −1.5 and +0.8 ps, but loaded P0 so much that its rise grew from 232 ps
to 267, 302, 337 and 373 ps. A narrower input pfet against the 6 um nfet lowers the threshold and the
load together: 3 um gave −7.6 ps with P0 rising in 195 ps, 1.5 um gave −6.5 ps and 189 ps. The 3 um pfet
was kept, since the input's falling edge only arms the latch and is never timed. These trials were
nominal runs of the spur bench on the extracted core at ss_125C_1v71 outside the project.

Figure and run
--------------

Spur bench, commit a090432, extracted core, eight mismatch samples at ss_125C_1v71:
`signoff sim -j 3 signoff/giatank.toml spur --corner ss_125C_1v71 --out build/signoff/spur_c3`.

==========================  ================  ================
Figure (8 samples)          commit a324958    commit a090432
==========================  ================  ================
p0_rise_ps                  230.7 to 236.2    193.6 to 197.5
locked_error_ps             +13.5 to +33.1    +7.3 to +26.9
pfd_path_skew_ps            −21.2 to −13.7    −15.0 to −7.5
lock_current_mismatch_pct   −1.14 to +5.31    −1.12 to +5.30
spur_dbc                    −102.4 to −88.8   −100.3 to −89.1
==========================  ================  ================

The nominal run on the schematic core (`python3 benches/spur.py --corner ss_125C_1v71`, commit a090432)
locks at +20.2 ps with a skew of −15.3 ps and a current mismatch in lock of +3.38 %.

What remains
------------

The skew still lies 17 to 25 ps from the pump bench's +9.9 ps with equal edges, and every sample locks
late. The pump's current mismatch in lock (−1.1 to +5.3 %) spreads the samples' locked error over about
16 ps, which the third attempt takes up.
