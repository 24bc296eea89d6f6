Whole-transistor loop runs
==========================

The specification's closed loop, with every analog block on transistors from a 20 ps start until the
error has settled, is ``make loop-whole CORNER=...`` (``benches/corner.py loop_whole``). It runs the same
band search, trim and fitted probe as the loop bench, two or three pre-runs of 112 ns to bring the held
oscillator within 50 kHz of 2.400 GHz, and then the settling run: about 120 reference cycles from the
start, followed by phase steps of −20 ps and +20 ps of ten cycles each.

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

The whole run at tt was started once and stopped before its settling run, to free the machine for the
sign-off run; no lock figure from it is recorded yet. It stays to be run to the end and recorded here.
