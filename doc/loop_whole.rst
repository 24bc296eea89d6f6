Whole-transistor loop runs
==========================

The specification's closed loop, with every analog block on transistors from a 20 ps start until the
error has settled, is ``make loop-whole CORNER=...`` (``benches/corner.py loop_whole``). It runs the same
band search, trim and fitted probe as the loop bench, pre-runs to bring the held oscillator within
50 kHz of 2.400 GHz, and then the settling run: about 120 reference cycles from the start, followed by
phase steps of −20 ps and +20 ps of ten cycles each.

Start
-----

The whole run starts from a settled tank. The ten cycles of the loop bench do not, and their model
takes the held tank's creep instead. After the kick, the tail mirror's filtered gate recovers over
about 100 ns and VB_TEMP over microseconds, to a level a few millivolts under its operating point
(``doc/attempts/step_response_6.rst``). Both move the tank by more than 100 kHz. The loop deck therefore
differs from the ten cycles' start as follows.

.. list-table::
   :header-rows: 1

   * - Step
     - Ten cycles (loop bench)
     - Whole run
   * - VCTRL preset released
     - 15 ns
     - 60 ns
   * - bench holds on gate_tail, VB_VAR0, VB_VAR1 and VB_VAR2 (100 Ohm to 10 nF at the node's
       operating point)
     - none
     - until 60 ns
   * - bench hold on VB_TEMP (100 Ohm to a fixed level)
     - none
     - until 60 ns, at the level under the swing found by two 300 ns tie runs of the held tank
   * - pre-run frequency window
     - 20 to 32 ns
     - 65 to 77 ns
   * - detector enabled before the first divider edge after
     - 35 ns
     - 80 ns
   * - pre-run length
     - 47 ns
     - 92 ns
   * - held tank's creep in the model
     - yes
     - yes, from the held tank with the same holds

The holds and the later enable add about 6 CPU-minutes at tt. The two tie runs take about
60 CPU-seconds each, and each pre-run and the settling run take 45 ns more. At tt, the held tank with
this start fell by 48 kHz over the 1.2 µs after the release. With the plain start it rose by 123 kHz over
its first 500 ns and was still moving at 1.3 µs (``make creep-probe``, with and without ``--settled``,
schematic, commit ebb374b, which carries the bias block's start step).

CPU time
--------

The loop deck has 718 transistors and 3,600 equations, and trap at 50 steps a 2.4 GHz cycle sets its time
step. Measured on this machine (schematic, tt_27C_1v80 unless named):

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU
   * - pre-run of the loop deck, VCTRL preset to 0.824 V, band 7, trim 4
     - 112 ns
     - 172 s of transient analysis, 194 s in all (1.5 s/ns)
   * - the loop deck at ss_125C_1v71, band 2, trim 6
     - 100 ns
     - 247 s, with the machine loaded by a sign-off run
   * - fitted settling run (oscillator and dividers fitted, the rest on transistors)
     - 120 cycles, 1.3 µs
     - 373 s

From these, one corner's whole run (about 1.5 µs of settling and steps, three pre-runs, and the block
stages before them) takes about 57 minutes at tt, over the 30 minutes a corner beyond which the
specification lets the two-run form serve in CI. The loop bench in CI therefore runs the fitted settling
run and ten transistor cycles started in lock.

Results
-------

With the plain start (detector enabled 36 ns after the kick, no creep in the model), the whole run on
the schematic locked at tt_27C_1v80 (lock error 0.19 ps, count error 0, correction 1, 16.8 mW, 107 CPU-minutes) and at
ss_125C_1v71 (0.28 ps, 0, 1, 15.9 mW, 103 CPU-minutes). step_error_pct against it read 32.1 % and 17.8 %.
The settled start above replaced it. The recorded whole run with the settled start is still to come at
both corners.

Since then the detector's flip-flops have given way to edge latches, the fitted deck's feedback input has
taken the divider's own P0, and the model of a transistor run has started from the last pre-run and the
programmed reference. ``make loop-whole`` takes the same code and was not run on it. Its recorded run on
the present design belongs with the crossings, outside CI.
