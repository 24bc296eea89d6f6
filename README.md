# giatank

giatank is a 2.400 GHz integer-N charge-pump PLL in SKY130 at 1.8 V. It clocks the sampler of a data
converter: a 100 MHz reference, N = 24, an LC oscillator with a 4-bit MIM capacitor bank, and a
differential output into the sampler's 100 fF inputs. Its own logic (still to be built) calibrates the band
and the loop gain at every start and reads the oscillator frequency through a 12-phase monitor.

The design holds the loop gain by ratios. The pump's unit current is a fraction of VDD forced across a
res_high_po resistor, the same poly as the filter resistor, and the trim's held control voltages are taps of
one VDD ladder, so the trimmed product Icp·Kvco·R1 does not follow the resistor's corner or the supply.
The varactor is split into three sections on staggered gate-bias taps to flatten Kvco where lock lands, and
a temperature varactor on its own bias (VB_TEMP) cancels the tank's drift, so a part calibrated at one end
of the junction range stays locked at the other. An amplitude loop trims part of the tail once the tank has
started, so the tail can be sized for start-up at the hot corners without overdriving the cold ones.

```
 REF 100 MHz ──► pfd ──UP/DN──► cp ──► VCTRL ──┬─► lpf (R1 + C1 ∥ C2)
                  ▲  └─LOCKWIN    ▲ BAND[3:2], TRIM[2:0]   ├─► hold (V_lo, V_mid, V_hi of one VDD ladder)
                  │ P0            │ IUNIT ∝ VDD/R           └─► osc_core ◄── BAND[3:0], VB_TEMP   coil (pi model)
                  │             bias (beta multiplier, VDD/R unit current, varactor taps, VB_TEMP)
              div12 ◄── div2 ◄── buf_div ◄── TP/TN ──► buf_out ──► CLKP/CLKN (100 fF each)
            (Johnson, 12 phases P0..P11)
```

Every analog block is a hand-written ngspice subcircuit of kit devices in `spice/`, one block a file;
`spice/pll.sp` wires them. The PFD uses sky130_fd_sc_hd flip-flops and gates from the kit's own SPICE.

## Results

All figures are from schematic simulation (no block is drawn yet), from `signoff run` of both
configurations on commit cd1f277; the clean-clone `.ci/run` of commit ac04189 (30 minutes on eight cores,
rc 0, both configurations SIGNOFF OPEN) read every figure the same. Rows marked "model" come from the
edge-by-edge model with every parameter from that bench's own block runs at the corner. The state of
every row is in `signoff/pending` and in the report of `signoff run`.

| Row (limit) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Source, bench |
|---|---|---|---|---|---|---|
| range_low (≤ 2.34 GHz) | 2.197 | 2.102 | 2.309 | 2.092 | 2.315 | schematic, `osc` |
| range_high (≥ 2.46 GHz) | 2.625 | 2.519 | 2.737 | 2.517 | 2.735 | schematic, `osc` |
| band_overlap (≥ 30 %) | 45.2 | 42.8 | 46.9 | 39.9 | 49.9 | schematic, `osc` |
| bandwidth_low (≥ 1.5 MHz) | 1.72 | 1.75 | 1.64 | 1.78 | 1.56 | model on schematic benches, `model` |
| bandwidth_high (≤ 3 MHz) | 2.68 | 2.52 | 2.71 | 2.67 | 2.64 | model on schematic benches, `model` |
| phase_margin (≥ 55°) | 63.8 | 61.9 | 64.7 | 60.0 | 64.7 | model on schematic benches, `model` |
| lock_typical (≤ 1.0 ps) | 0.13 |  |  |  |  | schematic, fitted settling run, `loop` |
| lock (≤ 1.0 ps) | 0.13 | 0.17 | 0.32 | 0.26 | 0.11 | schematic, fitted settling run, `loop` |
| lock_count (0) | 0 | 0 | 0 | 0 | 0 | schematic, ten transistor cycles, `loop` |
| lock_correction (1) | 1 | 1 | 1 | 1 | 1 | schematic, ten transistor cycles, `loop` |
| step_response (≤ 20 %) | 16.9 | 30.3 (missed) | 13.5 | 13.5 | 26.7 (missed) | model against both runs, `loop` |
| power (≤ 35 mW) | 16.7 |  |  |  |  | schematic, ten transistor cycles, `loop` |
| drift_offset (≤ 0.45 V, project) | 0.331 | 0.291 | 0.312 | 0.337 | 0.301 | model on schematic benches, `drift` |
| drift_bandwidth_low (≥ 1.5 MHz, project) | 1.75 | 1.63 | 1.81 | 1.86 | 1.68 | model on schematic benches, `drift` |
| drift_bandwidth_high (≤ 3 MHz, project) | 2.78 | 2.57 | 2.80 | 2.92 | 2.73 | model on schematic benches, `drift` |
| drift_phase_margin (≥ 55°, project) | 63.5 | 62.2 | 64.5 | 58.9 | 64.3 | model on schematic benches, `drift` |
| start_up of the core (≤ 8 ns) | 2.70 | 4.25 | 2.12 | 4.27 | 2.13 | schematic (not drawn yet), `start` of `signoff/osc_core.toml` |

The drift rows of the table come from the drift bench of that commit. The model bench now runs the
drift cases and prints them as `drift_offset_v`, `drift_bw_min_mhz`, `drift_bw_max_mhz` and
`drift_pm_min_deg` (the bench methods, Drift over temperature).

The fitted settling run agrees with the model within 2.5 to 6.1 % at every corner. The ten transistor
cycles miss the model at the slow corners, where they correct less than the model over their first five
cycles (`doc/failures.rst`, `doc/attempts/step_response_5.rst`).

Other figures of the same run: the least gm·Rp/2 over bands 0 and 15 is 3.86, 2.22, 6.15, 2.23 and 6.08 in
the order of the table; the peak device stress is 1.82, 1.73, 1.95, 1.72 and 1.98 V; the pump's charge gain
in the loop, against its DC current, is 0.78 to 0.86 at V_lo and 0.88 to 0.93 at V_mid and V_hi (model
bench) and 0.91 to 0.94 at each loop bench's lock point; its open-loop memory is 0.07 to 0.15 pF; the fitted
locked error is 5.7 to 15.2 ps; the held tank's creep over the ten cycles is −7.1 to +3.7 ps; the pre-run
frequency error is −34 to −12 kHz. The pump stage of the `model` bench reads the reset pulse at 191, 248,
155, 188 and 195 ps, UP and DN windows within 6.6 ps, the pump's turn-on at 40 to 60 ps, the static offset
−0.7 to +0.7 ps, the UP/DN mismatch 0.27 to 1.58 % over the window and the hold's settling 60 to 109 ns.

The tuning curves at tt (schematic, 7 points a band, `make plots`) come from commit cd1f277, and the lock at
tt from the loop bench of the signoff run of the results table:

![tuning](doc/tuning_tt.png)

![lock](doc/lock_tt.png)

How each bench takes its points, the node capacitance and the drift rows is in `doc/benches.rst`.

The loop bench at a corner runs in two parts, as the specification allows when the whole transistor
loop would take over 30 minutes a corner:

- the settling run: detector, pump, filter, hold and bias on transistors, with the oscillator and dividers
  replaced by a fit to their benches at the same corner (cubic f(VCTRL) of the chosen band, the measured
  VCTRL node capacitance), started 20 ps from the locked error, which open-loop probes of the same deck
  measure first; it gives `lock_error_ps` and `first_error_ps`;
- ten reference cycles with every analog block on transistors, started in lock after pre-runs that
  bring the held oscillator within 50 kHz of 2.400 GHz: five cycles with the reference 20 ps late, then
  five with it 20 ps early; they give `count_error`, `correction_ok`, `power_mw` and
  `prerun_freq_error_khz`. The held tank's slow creep over the run is recorded on the same deck without its
  counter, detector and pump (`benches/osc_creep.sp`).

`step_error_pct` is the worse of the model against the settling run and against the ten transistor cycles,
each simulated by the model from that run's own start state (VCTRL and the C1 node), with the pump's charge
gain, locked error and memory measured in open loop at the corner, and the held tank's creep.

The whole-transistor settling run is `make loop-whole CORNER=...`; its recorded results are in
`doc/loop_whole.rst`. It starts from a settled tank. The bench holds the tail mirror's gate and the bias
block's varactor and temperature outputs until 60 ns, VB_TEMP at its level under the swing, and enables
the detector after 80 ns. The model takes the held tank's remaining creep, as for the ten cycles.
`make creep-probe CORNER=...` measures the held tank's creep after the kick and each slow node's share of
it (7 to 9 CPU-minutes at tt).

## Use

Set-up and the main job, the locked loop at typical (14.5 CPU-minutes alone on commit d7b77e7, 16.2 in the
clean-clone run of the CPU table with eight runs at once):

    make deps build loop

The tests (a few seconds):

    make deps build test

`make deps` installs the Python packages of `requirements.txt` with pip; ngspice 45, the sky130A kit under
`$PDK_ROOT`, and `signoff` must be on the machine. Other targets run one bench at `CORNER` (default
`tt_27C_1v80`): `make osc`, `make model`, `make loop` and `make start` (the core's start-up). The drift
rows are the model bench's, which runs the drift cases after its own figures, so `make drift` runs the
model bench. `python3 benches/drift.py --corner NAME` runs the drift cases alone.
`python3 benches/cpu_table.py build/signoff/giatank build/signoff/osc_core` gives the CPU table below from a sign-off run.
`make point-accuracy` compares a 10 ns tuning point with a 60 ns one, `make plots` redraws the tuning
curves, and `make signoff` runs every configuration.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It has two configurations:
`signoff/giatank.toml` (kind models: every row of the specification, and the project's own drift rows) and
`signoff/osc_core.toml` (kind analog: the oscillator core alone, with its start-up row; its layout is not
drawn yet). `signoff run CONFIG` runs every bench of a configuration at every corner of its locked limits
(copied from the lock by `make build`) and holds each figure to the specification. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, the list of rows not met yet, each with its reason and best figure, and of parts not
built yet.

## CPU time

CPU seconds of the ngspice runs of each bench at each corner in the clean-clone `.ci/run` of commit
ac04189 (eight runs at once), from `benches/cpu_table.py`. The drift bench has since gone into the
model bench, and the bench methods (Drift over temperature) give both benches' CPU alone at three corners.

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Sum |
|---|---|---|---|---|---|---|
| `loop` | 973 | 890 | 977 | 841 | 875 | 4,557 |
| `model` | 767 | 690 | 823 | 675 | 810 | 3,765 |
| `drift` | 720 | 632 | 649 | 636 | 607 | 3,244 |
| `osc` | 93 | 91 | 100 | 89 | 97 | 470 |
| `start` (core) | 119 | 119 | 128 | 121 | 129 | 616 |
| all | | | | | | 12,650 (211 CPU-minutes) |

The sum is inside the plan's 320 CPU-minutes, and the slowest bench run, the loop at ff_m40C_1v89, takes
16.3 CPU-minutes against its 25. The whole `.ci/run` took 30.5 minutes against the 45 asked. An earlier
clean-clone run of commit 83be3ea, which ran the two configurations side by side, took 38 minutes and 272
CPU-minutes, because the start bench's five runs slowed every other run while all eight cores were busy;
`.ci/run` runs them one after the other.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp` above them |
| `benches/` | ngspice decks, the stage scripts that run and measure them, and `corner.py`, the command bench |
| `model/` | the edge-by-edge loop model and the calibration rules |
| `tests/` | pytest tests of the measurement code, the model and the calibration |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, bench methods, plots |
