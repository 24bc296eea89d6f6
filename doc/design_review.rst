Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by
hand. A second review of the plan followed. Each fault that held is listed here with the fix that the
design carries and the test or run that covers it. "Not run yet" means that the covering test does not
exist yet; such items also stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band search kept the nearer of the last two trials, which bracket the target only half the
       time; bands 0, 4, 8 and 12 could never be chosen.
     - blocks lock
     - Every trial's count is kept and the bracketing pair (k, k+1) is recounted over 128 cycles;
       codes 0 and 15 are ends.
     - Logic bench case ``band_sweep`` (cocotb on the RTL, closed around the model): the bank moved so
       that 2.400 GHz lies 1, 3 and 5 MHz either side of each of the 15 boundaries, on the model-bench
       cases of tt_27C_1v80, ff_125C_1v71 and ss_m40C_1v89; all 270 points lock with CAL_FAIL low, in
       a band no further from the goal than the nearest by more than two 128-cycle counts (3.1 MHz). The planted fault ``tests/faults/search_last_two.patch`` brings back the old
       rule and fails the bench.
   * - R2
     - Lock landing on the varactor's shoulder lowers the local Kvco to 0.64 to 0.72 of the trimmed
       slope, so fc falls to 1.3 to 1.45 MHz.
     - blocks bandwidth_low
     - Three varactor sections on staggered gate-bias taps linearise Kvco over V_mid ± 0.4 V; the
       trim holds at V_lo and V_hi.
     - Oscillator bench (bench ``osc``) prints f(V) per band; the ``model`` bench takes fc and PM over
       every band and every VCTRL from V_lo to V_hi with the local slope.
   * - R3
     - A linear 3-bit trim cannot span Kvco·VDD over the bands and supplies; the end bands saturated
       and raised CAL_FAIL.
     - blocks bandwidth rows, cold start
     - Coarse pump scale from BAND[3:2] removes the f³ trend; the trim spans ≥ 1.6× in steps
       ≤ 8.5 %; saturation is a status, not a failure.
     - ``model`` bench prints the trim code and the count of saturated bands at each corner;
       trim arithmetic in ``tests/test_model.py`` and, on the RTL, ``tests/test_rtl_trim.py``. Logic
       bench cases ``trim_low`` and ``trim_high`` (TARGET 20 and 200 give codes 0 and 7 with TRIM_SAT)
       and ``count_error`` (the V_hi count read two low: code 5 for ΔN 47 at tt, bandwidth 1.84 to
       2.60 MHz by the model).
   * - R4
     - The oscillator's own VCTRL capacitance beside a small C2 cost phase margin (54° typical,
       45° at the RC-high corner).
     - blocks phase_margin
     - C2 is the whole VCTRL node at its largest and at least three times the oscillator's share;
       C1/C2 ≥ 20; zero at fc/4.5.
     - The oscillator bench measures the node capacitance at V_lo, V_mid and V_hi (0.71, 0.58 and
       0.41 pF at tt) and the model adds its largest value to the filter's C2. The filter carries only
       1.0 pF of its own, so the whole node is 2.4 times the oscillator's share, not 3, and C1/C2 is 18;
       the rule is not met yet (``r4_filter`` in ``signoff/pending``). The model's phase margin at tt is
       57 to 60°.
   * - R5
     - With the tail node near 0.4 V the pair cannot start (gm·Rp/2 about 0.7 at 125 °C).
     - blocks every oscillator row
     - Pair in moderate inversion, tail node near 0.9 V, gm·Rp/2 ≥ 2 at 125 °C with every load.
     - ``benches/osc_start.sp`` from a 1 mV kick, bands 0 and 15: gm·Rp/2 is 2.74 and 2.01 at tt, but
       1.27 at ss_125C_1v71 band 15 (Rp 148 Ohm), where the tank needs about 1.6 times the pair's gm.
       Not met; ``r5_start_up`` in ``signoff/pending``.
   * - R6
     - The transistor loop cannot start from a known 20 ps error, because P0's first edge is
       unknown and the time step shifts the tank.
     - blocks lock rows
     - The loop deck presets VCTRL and lets it go before the detector is enabled, about 100 ns after
       the start; pre-runs of the same deck with the same maximum step give P0's edge and frequency;
       VCTRL is corrected by Δf/Kvco until the pre-run is within 50 kHz, and the reference is placed
       20 ps from the locked error, which a short run of the fitted loop measures first.
     - ``loop`` bench prints ``first_error_ps`` (from the settling run, against its own locked value)
       and ``prerun_freq_error_khz`` beside ``lock_error_ps``.
   * - R7
     - CPU time of all benches exceeded the CI aim.
     - CI time
     - One oscillator run per band on a VCTRL staircase; short decks for the blocks; CPU time of each
       run recorded.
     - CPU seconds of every deck are printed by ``benches/corner.py``; see the CPU table in the
       README.
   * - R8
     - Lock detection saw frequency only, and acquisition had no timeout.
     - silent fault
     - LOCKWIN phase window from the PFD; acquisition timeout retries once, then CAL_FAIL.
     - PFD bench cases of LOCKWIN; the model bench measures the window (``lockwin_ns``). Logic bench
       case ``drift`` (the tank falls 10 MHz over 50 µs with its tuning held at the window's edge:
       LOCK falls 3.56 µs in, with 0.18 of a period slipped, and the logic calibrates and locks
       again) and ``never_acquires`` (a pump without charge ends in CAL_FAIL after one retry).
   * - R9
     - The band table and the oscillator bench disagreed at the supply ends (V_mid quoted as a fixed
       0.85 V).
     - blocks band_table
     - The oscillator bench holds VCTRL through the hold block's own V_mid tap; test mode counts 256
       cycles a band.
     - Row ``band_table`` (bench ``monitor``, test mode of the RTL against the bench's own V_mid points
       at every corner) and logic bench case ``band_table`` on each model-bench case.
   * - R10
     - An in-band line of −105 dBc/Hz alone used more than the pump's jitter share.
     - stretch margin
     - In-band line ≤ −110 dBc/Hz.
     - The jitter estimate of the ``model`` bench at tt (extracted core) prints the in-band phase noise
       from every source shaped by the loop: −113.4 dBc/Hz at 100 kHz, −114.7 dBc/Hz at 1 MHz, and
       rj_ps 0.307 ps in all, of which the pump 0.119 ps and the detector 0.091 ps (sign-off run of
       commit c2b425c).
   * - R11
     - At release C1 lags VCTRL through R1 (τ ≈ 0.33 µs).
     - acquisition time
     - R1·C1 is 0.58 µs at tt and about 0.79 µs hot, so the release holds V_mid for 350 cycles
       (3.5 µs, 4.4 to 6 τ), not 1 µs.
     - The hold deck runs the logic's own trim and release; logic bench case ``release`` (the C1 node
       within 5 mV of VCTRL at pump turn-on: 0.9 mV at tt) and the cold-start trace of the model
       bench at every corner (row ``cold_start``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A part calibrated at −40 °C drifts as it warms: the tank falls through the coil's resistance, so
       VCTRL must rise past the window.
     - lock, bandwidth over temperature
     - None yet. A temperature slope on the varactor taps is the fix under consideration.
     - ``benches/drift.py``: band 7 at tt and 1.8 V locks at 0.68 V at −40 °C and at 1.09 V at 125 °C,
       a 0.41 V move for 24 MHz, worse than the case assumed. With half a band step of calibration error
       on top, lock leaves the window. The case holds; ``temperature_drift`` in ``signoff/pending``.
   * - S2
     - LOCKWIN sampled only after REF, so feedback arriving early read clean and LOCK could rise with
       an error still present.
     - false lock
     - A second flip-flop, clocked by the delayed feedback, samples the pump's pulses; LOCKWIN is the
       OR of the two. The sampling delay is 2.3 ns, because the reset pulse itself lasts 0.5 to 0.75 ns.
     - Pump bench (``benches/pump_pfd.sp``): +3 ns and −3 ns flag, ±0.2 ns read clean, at tt,
       ss_125C_1v71 and ff_m40C_1v89.
   * - S3
     - A 60-minute CI trigger would have replaced the transistor settling run while each corner
       still fitted in 30 minutes.
     - verification gap
     - Only a corner whose whole run passes 30 minutes may use the two-run form; signoff runs the
       corners side by side.
     - CPU time of the loop run at each corner, recorded in the README.

Review of the first loop
------------------------

The first loop that landed was read against its netlists, decks, logs and a clean clone's CI run. The
figures for each covering run are in the README's results table, from the sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The oscillator benches swept 16 bands × 7 points of 10 ns, every operating point failed gmin and
       source stepping, and the clean-clone CI run took over 100 minutes.
     - CI time
     - Each bench runs only its own points (``doc/benches.rst``). The tuning decks carry the counter's
       input inverter in place of the counter and reset before each point. Every deck now reaches its
       operating point by ngspice's adaptive gmin stepping (a step count above 1 had selected spice3's
       fixed stepping, which failed and fell back to a transient operating point), and runs on the KLU
       solver, about 1.5 times as fast as sparse on the loop deck. The loop bench sweeps only its own pump
       code, takes the holds at DC and the node capacitance at its own lock point, and finds the held
       VCTRL and the tank's creep on the loop deck without its counter, detector and pump, so only one or
       two 47 ns pre-runs and the ten cycles run on the whole deck. The hold's settling deck steps at
       5 ns, not 0.5 ns.
     - CPU of every bench at every corner in the README: 211 CPU-minutes in all, the slowest bench run
       16.3 CPU-minutes, the whole clean-clone ``.ci/run`` of commit ac04189 30.5 minutes.
   * - R13
     - gm·Rp/2 was 1.27 at ss_125C_1v71 band 15 and a band was still starting after 10 ns at
       ff_125C_1v71.
     - blocks every oscillator row hot
     - Wider pair at 0.25 µm length, stronger tail, and an amplitude loop that trims the tail
       once the tank has started.
     - ``osc`` bench prints ``gm_rp_half_min`` (2.22 to 6.15 over the corners); the core's own
       configuration (``signoff/osc_core.toml``, bench ``start``) holds ``start_up`` over 16 bands at V_lo
       and V_hi at every corner (2.12 to 4.27 ns, schematic, commit cd1f277).
   * - R14
     - The VCTRL node-capacitance measurement found no clean step at ff_m40C_1v89.
     - blocks every row at that corner
     - The ripple on VCTRL and the start-up drift were the cause. The measurement now differences a held
       and a stepped run of one operating point over whole tank cycles (``doc/benches.rst``).
     - ``tests/test_stage_osc.py`` recovers a known 0.5 pF and 1.0 pF through 0.13 mA of ripple and a
       drift, and refuses unlike runs; ``model`` and ``loop`` benches at ff_m40C_1v89.
   * - R15, R22
     - The filter's C2 left the node at 2.4 times the oscillator's share and C1/C2 at 18, so the margin
       was 53.0° at ss_125C_1v71.
     - blocks phase_margin
     - Pump at 1.0 mA, C1 75 pF, filter C2 1.5 pF, so C1 is 30 to 32 times the node. R1 is 7.75 kOhm,
       1.25 times the DC design of 6.2 kOhm, because the pump gives 0.78 to 0.93 of its DC current per
       pulse in the loop; the zero then sits at 274 kHz, fc/6 to fc/10.
     - ``phase_margin`` at every corner and band (bench ``model``), met at all five corners (60.0 to
       64.7°, commit cd1f277). The node is
       2.9 to 3.3 times the oscillator's share, just under the plan's 3 at tt_27C_1v80 and
       ss_m40C_1v89.
   * - R16
     - At ss_125C_1v71 the loop bench read 1.28 ps of lock error and 51.5 % model against transistors.
     - undermines every model row
     - The pump bench's fixed 20 uA unit current made the model's pump 27 % strong at that corner. Every
       bench now scales the pump to the bias block's own unit current at the corner, and the model bench
       takes the pump's charge gain in the loop from open-loop probes at the three holds
       (``doc/benches.rst``). The pump's memory of VCTRL, the larger cause, is mended in the pump
       (``doc/failures.rst``), and the fitted settling run now agrees with the model within 2.5 to 6.1 %
       at every corner. At ss_125C_1v71 the lock error was 0.17 ps and step_error_pct 30.3 % on commit
       cd1f277, and is 0.13 ps and 19.1 % on commit f287d96 (see R26).
     - ``lock`` and ``step_response`` at every corner (bench ``loop``).
   * - R17
     - Reset pulse of 525 ps and DN 40 ps wider than UP, so REF led by 53 ps in lock.
     - spur
     - Shorter reset path and matched UP and DN paths in the detector.
     - Pump stage of the ``model`` bench: reset width, static phase offset and the slope of the net
       charge against phase error over ±50 ps at every corner (README). Row ``spur`` (bench ``spur``, eight
       mismatch samples at ss_125C_1v71 on the extracted core): −92.0 to −106.8 dBc (sign-off run of
       commit c2b425c).
   * - R18, R20
     - A part calibrated cold moved 0.41 V of VCTRL by 125 °C; a CTAT slope on the tuning taps would
       have pushed lock onto the varactor's shoulder.
     - lock lost over temperature
     - A temperature varactor on its own bias (VB_TEMP), which comes from a weak-inversion loop of its
       own so that its rise over temperature does not follow the resistor corner; the tuning taps track
       Vth only.
     - The drift cases of the ``model`` bench (a bench of their own until R27) hold the project's rows
       ``drift_offset`` (VCTRL within V_mid ± 0.45 V), ``drift_bandwidth_low``,
       ``drift_bandwidth_high`` and ``drift_phase_margin`` at every corner, with the pump's charge gain
       probed at both temperatures (``doc/benches.rst``). All four rows are met at the five corners (lock
       within 0.34 V of V_mid, fc 1.62 to 2.84 MHz, margin at least 59.4°, clean-clone run of f287d96).
   * - R19
     - Bank switches saw 2.3 V off-state gate-to-drain at typical.
     - reliability
     - Off nodes of the bank biased near half the supply.
     - ``osc`` bench prints the peak stress of pair, switches and varactors at every corner. On the
       extracted core the bank switches stay at or under 1.93 V at every corner, but the varactor reaches
       2.01 V at ff_m40C_1v89 and 2.07 V at ss_m40C_1v89, above the plan's 1.98 V (sign-off run of
       commit c2b425c). This is listed and not mended
       (``doc/failures.rst``).
   * - R21
     - Three points per band overstate fc at the window's ends by 7 to 18 %.
     - bandwidth rows pass while the loop misses them
     - The model takes each band at most 0.2 V apart from V_lo − 0.1 V to V_hi + 0.1 V, through the
       holds.
     - ``tests/test_stage_osc.py``: the slope of a tanh C–V within 3 % at V_lo and V_hi, and more than
       7 % off from the three holds alone.
   * - R23
     - The CPU caps summed to 430 to 515 CPU-minutes.
     - CI time
     - Budget summed over every configuration, bench and corner.
     - README CPU table, summed.
   * - R24
     - gm·Rp/2 ≥ 2 hot needs about 6 mA of tail at ss_125C_1v71, over the core's old 9 mW budget.
     - block budget
     - Core budget 14 mW.
     - ``power`` row and the core's power at tt in the ``osc`` bench.
   * - R25
     - ``make loop-whole`` was killed by the stage runner's own 3600 s limit.
     - whole run unrecorded
     - The stage runner has no wall-clock limit; decks end on their simulated time and a hung run
       is stopped by the sign-off bench's own limit.
     - The recorded whole run at tt is not part of this change and stays listed.
   * - R26
     - step_error_pct compared five transistor cycles only, while the model lagged the fitted settling
       run by about two cycles.
     - the model's agreement unproven
     - step_error_pct is the worse of the model against the ten transistor cycles and against the
       whole settling run, each from its own start state. The lag came from the pump's memory of VCTRL
       and its low charge gain in the loop, both mended in the pump, and the ten transistor cycles also
       carried a creep of the held tank's frequency, mostly from the bank's off nodes rectifying the
       swing (mended) and partly from the tail's slow settling, which the model now takes from a run
       of the held oscillator as long as the ten cycles. The fitted deck's feedback edge now rises in
       the counter's own P0 rise time at the corner, since the detector's delay follows the edge rate.
       The row was met at three corners and missed at ss_125C_1v71 (30.3 %) and ss_m40C_1v89
       (26.7 %) on commit cd1f277; seven attempts are recorded in ``doc/attempts/``. After the bias
       block's start step and VB_TEMP filter and the phases' route and drivers (R28, R29, R32) it is met
       at all five corners, 10.7 to 19.1 % (clean-clone run of f287d96).
     - ``step_response`` at every corner (bench ``loop``).

Review of the five corners
--------------------------

The landing that met the oscillator, model and loop rows at all five corners was run as CI runs it on a
second machine of the same kind, and its netlists were read against the work still to come. The whole
transistor loop was run to its end at two corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - On the second machine every ngspice run took two to three times its CPU, the clean clone took
       67.5 minutes and 405 CPU-minutes, and the drift bench hit its 20-minute limit at every corner.
     - nothing lands on a slower machine
     - Every bench's ``minutes`` is at least three times its slowest wall time in the clean-clone run.
       The drift cases run inside the model bench, which already holds the corner's own end of the
       junction range at four of the five corners; a simulated end takes the model bench's node
       capacitance, detector offset and P0 rise, and runs only its holds, tuning points, pump codes and
       charge-gain probes (``doc/benches.rst``).
     - README CPU table from the clean-clone ``.ci/run`` of f287d96: 131 CPU-minutes for the benches
       now built, 22.9 minutes in all, slowest bench run 16.4 minutes of wall time (the model bench at
       tt_27C_1v80) against its limit of 60.
   * - R28
     - From enable, VB_VAR0 reached 0.25 V of 0.885 V at 1 µs at tt and VB_TEMP was 110 mV low at
       1 µs at ff_125C_1v71, so band search and trim would run on a moving tuning curve.
     - wrong trim after a cold start
     - While the logic's START is high, copies of the tap string (32 times its current) and of the
       temperature loop (80 times) run beside the block's own and are linked to VB_VAR0, VB_VAR1 and
       VB_TEMP's raw node, at their own current densities, so the links carry no current once settled.
       They draw about 2.5 mA during the 1 µs step and nothing after. Every operating-point level stays
       within 0.71 mV and IUNIT within 0.013 % of the old block at all five corners
       (``benches/bias_op.py``).
     - Bench ``bias`` with the project's row ``bias_settle`` (at most 1.0 µs), the core's loads on every
       tap: 0.85, 0.75, 0.64, 0.72 and 0.72 µs at tt_27C_1v80, ss_125C_1v71, ff_m40C_1v89,
       ff_125C_1v71 and ss_m40C_1v89 (schematic, clean-clone run of f287d96). The old block took 14.8 µs at tt and up to 19.6 µs hot. The logic's start step
       is 100 cycles, so the cold start's band search begins 1.0 µs after enable
       (``cold_start_start_us``), after the row's 1.0 µs. The tank's swing is not
       in the bench; a run with the tank oscillating at tt kept the taps within 0.25 mV of the still run.
   * - R29
     - VB_TEMP carried 0.74 µV/√Hz at 100 kHz and 0.22 µV/√Hz at 1 MHz at tt, 0.3 to 1.0 ps of jitter
       through the temperature varactor.
     - blocks jitter
     - VB_TEMP is fed from its raw level through 260 kOhm of res_xhigh_po into 27 pF (3.2 pF on the node,
       24 pF behind 10 kOhm), a corner of 20 kHz at tt and 26 kHz cold with the core's load; START joins
       the raw node to the 24 pF during the start step. Under the running tank the bank's compensation
       varactors draw about 20 nA from VB_TEMP, so it now falls toward a level an estimated 8 mV under its
       operating point over about 10 µs (0.8 mV by 1.45 µs at tt, simulated), against about 2 mV before.
       That moves the tank by 0.25 to 0.8 MHz over calibration. The cold start's plant does not carry
       this drift; it is less than a count of the trim's 256-cycle window and stays open.
     - Bench ``bias`` at tt prints VB_TEMP's density: 113 nV/√Hz at 100 kHz and 18.5 nV/√Hz at 1 MHz,
       against 724 and 152 before (.noise, schematic). The jitter estimate of the ``model`` bench at tt
       carries every slow node as its own line (extracted core): VB_TEMP 0.105 ps, NBIAS 0.136 ps,
       VB_VAR0 to VB_VAR2 0.032, 0.006 and 0.043 ps, IUNIT 0.005 ps, 0.18 ps together against the plan's
       0.3 ps for the bias (sign-off run of commit c2b425c).
   * - R30
     - After the 1 µs release C1 is still 60 to 90 mV from VCTRL and the pump's slow sense node more
       than 0.1 V off, 8 to 20 ps of offset decaying over a microsecond.
     - acquisition starts from the wrong state
     - The release is 3.5 µs (R11). The hold deck runs the logic's trim and release with the filter and
       the idle pump, and the model bench reads VCTRL, the C1 node and vctrl_slow at the end of it
       (0.848, 0.849 and 0.858 V at tt). The cold start starts acquisition from those levels. The model
       bench's pump has no memory of VCTRL (the loop bench measures it, 0.07 to 0.16 pF), so the
       remaining 10 mV on vctrl_slow does not act in the model.
     - Row ``cold_start`` (model bench, the RTL through cocotb around the model, every corner), which
       prints each step's time and the release levels.
   * - R31
     - Capacitance-only extraction drops the tank straps' resistance, which takes gm·Rp/2 at
       ss_125C_1v71 band 15 from 2.22 to about 1.9.
     - start-up margin on the drawn core
     - ``layout/osc_core.py`` computes the straps' resistance from their drawn squares, 0.0689 Ω a side
       (2.377 squares of met5), and ``spice/coil.sp`` carries it in series with each coil terminal; a
       test checks that the two agree.
     - The osc bench's least gm·Rp/2 on the extracted core with the strap resistance: 2.13 at
       ss_125C_1v71 and 2.10 at ff_125C_1v71, 3.68 at tt (sign-off run of commit c2b425c).
   * - R32
     - The phases carried the counter's clock pin but no route to the logic, 15 to 25 fF that slow P0 by
       about 100 ps, and the detector's delay follows its input's edge.
     - moves lock and step_response
     - The divider and loop decks carry a 125 µm route at 0.2 fF/µm (25 fF) on every phase, and the phase
       drivers are 1.75 times as strong, which keeps P0's rise near the edge the loop was designed with.
       Drivers three times as strong were tried and cost the pump charge gain at V_lo
       (``doc/attempts/step_response_7.rst``).
     - The model and loop benches print P0's rise with the route: 197, 231, 169, 193 and 205 ps in the
       same order (schematic, clean-clone run of f287d96).
       ``benches/stage_div.py`` run alone at each corner also holds self-correction and division at 1.9
       and 3.0 GHz.
   * - R33
     - ``make build`` ran ``make lock``, which copies the lock from beside the clone, so the README's
       set-up failed in a clone with nothing beside it.
     - the README's set-up fails for a new user
     - ``build`` no longer copies the lock; the committed copy serves and ``make lock`` stands alone.
     - ``make deps build test`` and ``make deps build loop`` in a clone with nothing beside it
       (commit f287d96, empty HOME: the tests passed, 257 of 257, and the loop at tt ran to its end in
       9.1 minutes with the same figures as the clean-clone run).
   * - R34
     - The whole run locked at tt and ss_125C_1v71, but step_error_pct against it read 32.1 % and
       17.8 % where the ten-cycle form read 16.9 % and 30.3 %, with a tail of 5 to 10 ps at tt.
     - the model unproven against the whole loop
     - The tail was the held tank's creep after its kick, from the tail mirror's filtered gate
       (about 100 ns) and VB_TEMP (microseconds, settling a few millivolts under its operating point). The
       whole run now holds those nodes through the bench until 60 ns, enables the detector after
       80 ns, and its model takes the remaining creep. The creep itself stays in the circuit.
     - ``make creep-probe`` at tt (``doc/attempts/step_response_6.rst``); the whole run with the
       settled start at tt and ss_125C_1v71 is not recorded yet.

Review of the logic, the drawn core, the spur and the jitter
-----------------------------------------------------------

The landings that built the logic, the bias block's start step and the drawn core were read against their
netlists, RTL and benches, and their last commit was run as CI runs it in a clean clone. The whole loop run
to its end on the extracted core at tt, ss_125C_1v71 and ss_m40C_1v89 locked with the model within 10.2,
7.5 and 15.0 % of its step response.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R35
     - The loop bench measured the detector's skew from the ten transistor cycles' own UP and DN waves and
       started the model of those cycles from the fitted locked error plus that skew; without it
       step_response read 21.6 % at ss_125C_1v71 and 25.6 % at ss_m40C_1v89.
     - the row behind bandwidth, margin, cold start and jitter passed on a fitted offset
     - The fitted deck's FB is one period of the divider deck's own P0 at the corner, with its route and
       the detector's input as load, so the fitted locked error carries the detector's answer to the real
       edge. The model of the ten cycles (``corner.transistor_model``) takes its start state and held
       frequency from the last pre-run and the programmed reference edges, delayed by the reference's own
       path to the detector as the fitted deck's probe measures it; the model of the fitted settling run
       starts from the deck's preset and programmed first error.
     - A test runs the ten cycles on made-up waves that differ only in the compared run and finds the
       prediction unchanged. step_response 6.5, 13.0, 12.5, 12.8 and 5.8 % at tt, ss_125C_1v71, ff_m40C_1v89,
       ff_125C_1v71 and ss_m40C_1v89 (loop bench, extracted core, sign-off run of commit 169fd29).
   * - R36
     - The sequencer raised PUMP_EN and PFD_EN in the same cycle at acquire, so the pump left its disabled
       state (sink gate at ground, source gate at VDD, replica node floating) as the detector started.
       Every loop deck and the plant switched on a settled pump.
     - a kick of several MHz at the start of every acquisition that the model never saw
     - PUMP_EN rises at the start of release with the detector off, so both currents run to dump and the
       replica loop settles under the hold; PFD_EN rises at acquire. The release deck of the model bench
       runs bias, hold, pump, filter and detector from their disabled state through the logic's steps and
       gives the cold start its release levels (``doc/benches.rst``, Release and acquire).
     - The RTL test of the sequence checks the enables in trim, release and acquire, and the logic
       bench's release case checks them around the plant. The project row acquire_kick (at most 10 mV)
       reads 1.01, 1.05, 0.86, 0.53 and 1.43 mV at tt, ss_125C_1v71, ff_m40C_1v89, ff_125C_1v71 and
       ss_m40C_1v89, and cold_start 16.06, 17.11, 16.67, 17.71 and 16.65 µs from the new levels (model
       bench, schematic blocks around the extracted core, sign-off run of commit 169fd29). The old timing (``make release``) reads
       −146, −140 and −18.5 mV at tt, ff_125C_1v71 and ss_m40C_1v89 (``doc/failures.rst``).
   * - R37
     - Every bank unit and varactor coupler reached TP or TN through a 1.4 µm met4 spine about 4.2 Ω long,
       which the coil model did not carry; gm·Rp/2 at band 15 would have fallen to about 1.94 at
       ss_125C_1v71.
     - start-up margin and Q of the drawn core overstated
     - Each tank net is one met5 sheet from its coil pin down the bank and section column, with via4
       arrays on every unit's stub, the spine, the pair's drain pads and the fixed capacitors' bars. The
       layout script computes every path from the pin to an element from its drawn squares and cuts (the
       kit's Magic extraction values) and writes ``spice/coil.sp`` with each side's worst path, 0.1715 Ω
       (bank bit 0), as its series value. Band 15's loaded Rp could not carry the rest: twice the switch
       width bought 2 % of gm·Rp/2 and lost range_high (``doc/attempts/start_margin_2.rst``), so the tail's
       reference is six units (60 µA) instead of five.
     - ``tests/test_tank_paths.py`` recounts every path's squares and cuts on the built GDS with klayout and
       finds the script's figures within 3 %. The project row gm_rp_half (at least 2) reads 3.60, 2.08,
       5.78, 2.07 and 5.70 at tt, ss_125C_1v71, ff_m40C_1v89, ff_125C_1v71 and ss_m40C_1v89 (osc bench,
       extracted core, sign-off run of commit 294bbdd); with five units it read 1.97 and 1.94 at the hot
       corners (``doc/attempts/start_margin_1.rst``). On the sheet-drawn core the loop bench's ten
       transistor cycles at ff_m40C_1v89 lagged their model by up to 4.0 ps, so step_response read 20.2 %
       there against 20 %, with any of the tail currents tried (``doc/attempts/start_margin_3.rst``). The
       cause was the tank's ripple on VCTRL, which the fitted deck did not carry; with the ripple measured
       in the loop deck's pre-run on the fitted deck's pump output, step_response reads 7.5, 9.9, 10.9, 6.8
       and 11.2 % at the five corners (loop bench, extracted core, clean-clone ``.ci/run`` of commit
       20f534f; ``doc/failures.rst``, ``doc/attempts/step_response_9.rst``).
   * - R38
     - The two-run form cannot raise LOCK: the fitted deck makes P0 alone, LOCK needs 64 clean cycles
       after acquire, and the RTL reaches acquire only through start and release.
     - the logic in the transistor run fails as planned
     - Open: the settling run carries the RTL through d_cosim with the fitted divider's twelve phases and
       the sequencer preset to acquire.
     - Not run yet; ``logic_in_loop`` stands in ``signoff/pending``.
   * - R39
     - Each band change kicked VB_TEMP by about 4 mV a unit through the compensation capacitors, 19 mV
       at ss_125C_1v71 over the search.
     - calibration on a moving curve at the hot slow corner
     - The compensation channels' feeds hang from tfeed, a follower of VB_TEMP inside the core (nfet pair
       on a poly tail, pfet mirror, 0.8 pF), which takes a step's charge and restores tfeed within tens of
       nanoseconds. A per-bit node stepping against the bank node could not cancel it, because a bank node
       takes about 300 ns to rise when its bit turns off. The follower's own noise and VB_TEMP's path
       through it are terms of the jitter estimate.
     - ``make band-kick``: a single bit stepped both ways moves VB_TEMP by at most 0.64 mV 80 and 400 ns
       later at the five corners, against up to 54 mV before. ``make band-search-kick`` at ss_125C_1v71
       runs core, coil and bias through the search's codes and the trim's holds: VB_TEMP rose by up to
       21 mV and the V_lo count read 1.2 MHz high before, and stays within 2.5 mV after (schematic core,
       ``doc/benches.rst``, Band changes and VB_TEMP). The plant carries no band-change term, since 0.64 mV
       is about 0.08 MHz, a tenth of the trim count's step.
   * - R40
     - The varactors' peak gate-to-channel voltage was 2.01 and 2.07 V at the cold corners against the
       plan's 1.98 V.
     - reliability at the cold corners
     - The osc bench reads every MOS device of the core: each one's peak |Vgs|, |Vgd|, |Vds| (and |Vgb|
       off ground) over the settled points at the window's ends and over a start from the core's EN there,
       in bands 0 and 15. The 2.07 V came from the first nanoseconds of the tuning points, which start the
       tank from an operating point with the whole tail already on; an enabled core's tail ramps through
       its gate filter, and the amplitude loop then settles without overshoot. No device needed a change.
     - The project row device_stress (at most 1.98 V) reads 1.870, 1.787, 1.953, 1.770 and 1.968 V at the
       five corners in the order above, the worst device being the core's enable clamp at the edge of EN;
       the top varactor reads at most 1.954 V settled (osc bench, extracted core, sign-off run of commit
       294bbdd). The tuning points' own start reads up to 2.085 V (``stress_start_op_v``), printed and not
       judged. Jitter 0.299 ps and the oscillator's phase noise −110.1 dBc/Hz at 1 MHz at tt, from the same
       run.
   * - R41
     - Under mismatch the spur bench's eight samples at ss_125C_1v71 locked at −38.7 to +59.2 ps, far more
       than the pump's mismatch explains.
     - static phase error and its drift; a leakier pump would turn it into spur
     - The spur run's own switch edges put the detector's path skew at −48.4 to +48.5 ps, from the kit
       flip-flops' minimum devices (421 to 488 ps clock to q). The detector now sets sized edge latches
       through one stack from each input, with a three-stage reset and a low input threshold
       (``doc/failures.rst``). The pump's current mismatch in lock, up to 5.3 % from its replica source,
       stays after three attempts (``doc/attempts/spur_locked_error_1.rst`` to ``_3.rst``) and stands in
       ``signoff/pending``.
     - The spur bench prints each sample's locked error beside its own switch windows, output-switch
       charges and currents and the detector's path skew, all read in the spur run: locked error +10.6 to +30.0 ps, path
       skew −18.3 to −10.8 ps, current mismatch in lock −1.1 to +5.3 %, spur −103.1 to −89.2 dBc
       (extracted core, sign-off run of commit 169fd29).
   * - R42
     - A fault aimed at the jitter row would rerun the whole model bench at tt.
     - no CI margin for the circuit faults
     - ``python3 benches/corner.py jitter`` (bench ``jitter``, tt alone) finds the band and trim as the loop
       bench does, measures the node capacitance and the pump's charge gain at the lock, and runs the noise
       and ISF runs. Its figure is the project row jitter_estimate, the specification's bar. The locked
       jitter row reads ``model.rj_ps``, so the model bench keeps the same estimate at tt, and the two
       benches repeat those runs.
     - jitter_estimate 0.298 ps against the model bench's 0.299 ps at tt (sign-off run of commit 294bbdd),
       440 CPU-seconds against the model bench's 1,646 at tt. The README's CPU table has its row.

Crossings
---------

A run of the model's rows at a crossing of the specification's ranges that no corner of the limits holds
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Slow, −40 °C, 1.71 V: the trim mirror's nmos output selects lose overdrive, so scales 2 and 3
       and high trims lose current; fc 1.27 MHz.
     - blocks bandwidth_low
     - pmos selects at the fingers' sources
     - ``gain`` bench's crossing rows, pump_code_error
   * - X2
     - Slow, −40 °C, 1.71 V: the tuning slope falls 1.8 times from its peak to V_hi, so fc after trim
       spreads 1.9:1; least 1.42 MHz.
     - misses bandwidth_low
     - none found in three attempts, row listed unmet
     - ``gain`` bench's crossing rows
