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
While the logic holds START high in the 1 µs start step after enable, scaled copies of the bias block's tap
string and temperature loop bring the varactor taps and VB_TEMP to their levels, and VB_TEMP's 20 kHz
noise filter is bypassed, so band search and trim run on a settled tuning curve.

```
 REF 100 MHz ──► pfd ──UP/DN──► cp ──► VCTRL ──┬─► lpf (R1 + C1 ∥ C2)
                  ▲  └─LOCKWIN    ▲ BAND[3:2], TRIM[2:0]   ├─► hold (V_lo, V_mid, V_hi of one VDD ladder)
                  │ P0            │ IUNIT ∝ VDD/R           └─► osc_core ◄── BAND[3:0], VB_TEMP   coil (pi model)
                  │             bias (beta multiplier, VDD/R unit current, varactor taps, VB_TEMP) ◄── START
              div12 ◄── div2 ◄── buf_div ◄── TP/TN ──► buf_out ──► CLKP/CLKN (100 fF each)
            (Johnson, 12 phases P0..P11)
```

Every analog block is a hand-written ngspice subcircuit of kit devices in `spice/`, one block a file;
`spice/pll.sp` wires them. The PFD uses sky130_fd_sc_hd flip-flops and gates from the kit's own SPICE.

## Results

All figures are from schematic simulation (no block is drawn yet), from the clean-clone `.ci/run` of commit
f287d96 (both configurations, eight cores, rc 0, SIGNOFF OPEN for both). Rows marked "model" come from the
edge-by-edge model with every parameter from that bench's own block runs at the corner. The state of every
row is in `signoff/pending` and in the report of `signoff run`.

| Row (limit) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Source, bench |
|---|---|---|---|---|---|---|
| range_low (≤ 2.34 GHz) | 2.197 | 2.102 | 2.309 | 2.092 | 2.315 | schematic, `osc` |
| range_high (≥ 2.46 GHz) | 2.625 | 2.518 | 2.737 | 2.517 | 2.735 | schematic, `osc` |
| band_overlap (≥ 30 %) | 45.2 | 42.8 | 46.9 | 39.9 | 49.9 | schematic, `osc` |
| bandwidth_low (≥ 1.5 MHz) | 1.71 | 1.75 | 1.64 | 1.78 | 1.54 | model on schematic benches, `model` |
| bandwidth_high (≤ 3 MHz) | 2.65 | 2.50 | 2.69 | 2.66 | 2.68 | model on schematic benches, `model` |
| phase_margin (≥ 55°) | 64.0 | 62.0 | 64.8 | 60.0 | 64.6 | model on schematic benches, `model` |
| lock_typical (≤ 1.0 ps) | 0.15 |  |  |  |  | schematic, fitted settling run, `loop` |
| lock (≤ 1.0 ps) | 0.15 | 0.13 | 0.65 | 0.20 | 0.45 | schematic, fitted settling run, `loop` |
| lock_count (0) | 0 | 0 | 0 | 0 | 0 | schematic, ten transistor cycles, `loop` |
| lock_correction (1) | 1 | 1 | 1 | 1 | 1 | schematic, ten transistor cycles, `loop` |
| step_response (≤ 20 %) | 18.7 | 19.1 | 13.4 | 10.7 | 17.8 | model against both runs, `loop` |
| power (≤ 35 mW) | 16.9 |  |  |  |  | schematic, ten transistor cycles, `loop` |
| drift_offset (≤ 0.45 V, project) | 0.328 | 0.288 | 0.315 | 0.339 | 0.298 | model on schematic benches, `model` |
| drift_bandwidth_low (≥ 1.5 MHz, project) | 1.73 | 1.62 | 1.83 | 1.84 | 1.68 | model on schematic benches, `model` |
| drift_bandwidth_high (≤ 3 MHz, project) | 2.77 | 2.41 | 2.74 | 2.84 | 2.61 | model on schematic benches, `model` |
| drift_phase_margin (≥ 55°, project) | 63.7 | 62.5 | 64.7 | 59.4 | 65.1 | model on schematic benches, `model` |
| bias_settle (≤ 1.0 µs, project) | 0.85 | 0.75 | 0.64 | 0.72 | 0.72 | schematic, `bias` |
| start_up of the core (≤ 8 ns) | 2.70 | 4.25 | 2.12 | 4.27 | 2.13 | schematic (not drawn yet), `start` of `signoff/osc_core.toml` |

The fitted settling run agrees with the model within 2.6 to 4.6 % at every corner, and the ten transistor
cycles within 10.7 to 19.1 %, the margin thinnest at tt and ss_125C_1v71. Since commit cd1f277, where the
slow corners read 30.3 and 26.7 %, the bias block gained its start step and VB_TEMP filter, and the phases
their route to the logic and stronger drivers. Which of the two brought the slow corners within the row
was not separated; the held tank's creep over the ten cycles at tt fell from 3.7 to 0.5 ps.

Other figures of the same run: the least gm·Rp/2 over bands 0 and 15 is 3.86, 2.22, 6.15, 2.23 and 6.08 in
the order of the table, and the peak device stress 1.82, 1.73, 1.95, 1.72 and 1.98 V. The pump's charge
gain in the loop, against its DC current, is 0.77 to 0.86 at V_lo and 0.88 to 0.93 at V_mid and V_hi
(model bench), and 0.91 to 0.94 at each loop bench's lock point, with an open-loop memory of 0.07 to
0.16 pF. The fitted locked error is 5.6 to 15.8 ps, the held tank's creep over the ten cycles −7.4 to
+0.5 ps and the pre-run frequency error −34 to −8 kHz. P0 rises in 197, 231, 169, 193 and 205 ps with its
route to the logic. The pump stage of the `model` bench reads the reset pulse at 191, 248, 155, 188 and
195 ps, the static offset −0.7 to +0.7 ps, the UP/DN mismatch 0.27 to 1.58 % over the window and the
hold's settling 60 to 109 ns. At tt the bias bench reads VB_TEMP's noise at 113 nV/√Hz at 100 kHz and
18.5 nV/√Hz at 1 MHz.

The tuning curves at tt (schematic, 7 points a band, `make plots`) come from commit cd1f277, whose
oscillator figures the run above repeats, and the lock at tt from the loop bench of the run above:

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

Set-up and the main job, the locked loop at typical (9.5 CPU-minutes in the clean-clone run of the CPU
table, with eight runs at once):

    make deps build loop

The tests (a few seconds):

    make deps build test

`make deps` installs the Python packages of `requirements.txt` with pip; ngspice 45, the sky130A kit under
`$PDK_ROOT`, and `signoff` must be on the machine. Both commands work in a clone with nothing beside it.
Other targets run one bench at `CORNER` (default `tt_27C_1v80`): `make osc`, `make model`, `make loop`,
`make bias` (the bias block from enable) and `make start` (the core's start-up). The drift
rows are the model bench's, which runs the drift cases after its own figures, so `make drift` runs the
model bench. `python3 benches/drift.py --corner NAME` runs the drift cases alone.
`python3 benches/cpu_table.py build/signoff/giatank build/signoff/osc_core` gives the CPU table below from a sign-off run.
`make logic` runs the logic bench, which has no corner. `make point-accuracy` compares a 10 ns tuning point with a 60 ns one, `make plots` redraws the tuning
curves, and `make signoff` runs every configuration.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It has two configurations:
`signoff/giatank.toml` (kind models: every row of the specification, and the project's own drift rows) and
`signoff/osc_core.toml` (kind analog: the oscillator core alone, with its start-up row; its layout is not
drawn yet). `signoff run CONFIG` runs every bench of a configuration at every corner of its locked limits
(the committed copy of the locked files, which `signoff run` compares with the lock itself; `make lock`
refreshes it from the lock beside the clone and is never part of `build` or CI) and holds each figure to the specification. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, the list of rows not met yet, each with its reason and best figure, and of parts not
built yet.

## CPU time

CPU seconds of the ngspice runs of each bench at each corner in the clean-clone `.ci/run` of commit
f287d96 (eight runs at once), from `benches/cpu_table.py`. The drift cases run inside the model bench.

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Sum |
|---|---|---|---|---|---|---|
| `loop` | 572 | 544 | 612 | 541 | 573 | 2,842 |
| `model` (with the drift cases) | 981 | 717 | 835 | 738 | 766 | 4,037 |
| `osc` | 85 | 82 | 97 | 82 | 85 | 432 |
| `bias` | 2 | 1 | 2 | 1 | 1 | 8 |
| `start` (core) | 101 | 93 | 128 | 95 | 104 | 521 |
| all | | | | | | 7,839 (131 CPU-minutes) |

The sum is inside the plan's 150 CPU-minutes for the benches now built. The slowest bench run, the model
bench at tt_27C_1v80, took 16.4 minutes of wall time against its limit of 60, and the loop bench's slowest
about 10 minutes against 40. The whole `.ci/run` took 22.9 minutes against the 40 asked. The model bench
at tt_27C_1v80 is the longest, because none of its own runs is at either end of the junction range and the
drift cases simulate both. The bias block's start-step copies add about 40 transistors to every deck that
carries the bias block; the oscillator bench went from 63 to 84 CPU-seconds at tt with them (`signoff sim`
of the osc bench on commits dd79b62 and 90c2148, run side by side).
The clean-clone run of commit ac04189 on another machine took 211 CPU-minutes and 30.5 minutes, and the
same commit took 405 and 67.5 on a third, so a machine of the same kind can take two to three times these
figures. Every bench's `minutes` is at least three times its slowest wall time here.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp` above them |
| `benches/` | ngspice decks, the stage scripts that run and measure them, and `corner.py`, the command bench |
| `model/` | the edge-by-edge loop model and the calibration rules |
| `tests/` | pytest tests of the measurement code, the model and the calibration |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, bench methods, plots |
