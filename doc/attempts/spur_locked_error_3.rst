spur locked error, third attempt: the pump's replica, not adopted
=================================================================

What was tried
--------------

The spur decks of three samples, from a working state with the first attempt's circuit (its detector's
devices in another order than in commit a324958, the pump's draws those of commits a324958 and a090432),
were run again with chosen pump devices made free of mismatch. Their random values stay in
place, since each device still draws its number. In sample 7, whose current mismatch in lock is +5.26 %,
the pump without mismatch reads +2.65 %, and the replica's four ratio devices account for 2.0 points of
the 2.6: the replica source (sky130_fd_pr__pfet_01v8_lvt, 60/1 um) 1.3, the replica sink (60/2 um) 0.4
and the two replica switches 0.25. The amplifier, the gate diode, the dump follower and the output
switches together move it by under 0.6 points. In sample 3 (−1.13 %) the replica source gives 2.1 points
and the replica sink 1.1. At their operating point (ss_125C_1v71, 0.9 V, band 3, trim 5) the source runs
at a gm/Id of 9.1 /V and the sink at 13 /V, so the replica source's 1.4 mV sigma of threshold is a
1.3 % sigma of current on its own.

Two changes were tried on the same decks. A replica at 1/6 in place of 1/18 (source 180/1 um, sink
180/2 um, switches three times as wide) moved sample 7 from 5.26 to 4.83 % and sample 4 from 3.58 to
3.90 %. A standard-threshold source, replica source and gate diode, for the pfet's smaller mismatch
coefficient, raised the pump bench's nominal UP/DN mismatch over the window at ss_125C_1v71 from 1.58 to
4.23 %, because the source then runs out of headroom at the top of the window (stage_pump on a copy of
that working state, `python3 benches/stage_pump.py --corner ss_125C_1v71`).

Figure and run
--------------

Probe runs of the spur bench's own decks for samples 3, 4 and 7 (`signoff sim -j 3
signoff/giatank.toml spur --corner ss_125C_1v71` on that working state, run folders copied and rerun with
ngspice), extracted core, outside the project. The closed loop was not placed at each variant's own lock,
so those figures carry up to 1.2 ps of drift over the read cycles. No bench run carries these changes.

What remains
------------

Neither change was kept. The replica at 1/6 costs three times its current for about a sixth of the spread,
and the standard-threshold source breaks the window. Halving the current spread would need about four
times the area of the source and its replica at the same current density, with the source's gate and
drain capacitance to match, which the pump's memory and charge gain in the loop would have to be
measured again for.
