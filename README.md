# giatank

giatank is a 2.400 GHz integer-N charge-pump PLL in SKY130 at 1.8 V. It clocks the sampler of a data
converter: a 100 MHz reference, N = 24, an LC oscillator with a 4-bit MIM capacitor bank, and a
differential output into the sampler's 100 fF inputs. Its own logic calibrates the band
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

The logic is synthesisable SystemVerilog in `rtl/` (top `giatank_logic`, all on REF). At enable it holds
VCTRL at V_mid through the start step, searches the 16 bands with the 12-phase monitor, recounts the
bracketing pair, counts at V_lo and V_hi to set the pump trim, holds V_mid for 3.5 µs while C1 follows, and
then turns the pump on and waits for lock (LOCKWIN clean for 64 cycles and the count within one of 384).
Loss of lock restarts calibration, and a target outside the bank or a second acquisition time-out raises
CAL_FAIL with the pump off. Its pins, registers, sequence and modes are in `doc/logic.rst`.

## Results

All figures are from schematic simulation (no block is drawn yet), from the clean-clone `.ci/run` of commit
b55a330 (both configurations, eight cores, rc 0, SIGNOFF OPEN for both). The clean-clone run of 57b6d09
gave every figure the same, and every figure that the earlier run of f287d96 also made is the same. Rows marked "model" come from the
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
| cold_start (≤ 20 µs) | 17.20 | 17.85 | 16.41 | 17.55 | 16.62 | model around the RTL (cocotb, Icarus), `model` |
| monitor (≤ 12.5 MHz) | 6.25 | 6.15 | 6.10 | 6.25 | 6.25 | RTL on schematic divider timing, `monitor` |
| monitor_mismatch (≤ 12.5 MHz, 8 samples) | 4.69 to 6.25 |  |  |  |  | RTL on schematic divider timing, `monitor` |
| band_table (≤ 12.5 MHz) | 0.68 | 0.68 | 0.58 | 0.75 | 0.68 | RTL test mode on schematic points, `monitor` |
| logic_bench (0 failures) | 0 |  |  |  |  | RTL around the model, `logic` |
| calibration_fail (1) | 1 |  |  |  |  | RTL around the model, `logic` |
| reset_unknowns (0) | 0 |  |  |  |  | RTL in Icarus, `logic` |
| start_up of the core (≤ 8 ns) | 2.70 | 4.25 | 2.12 | 4.27 | 2.13 | schematic (not drawn yet), `start` of `signoff/osc_core.toml` |

The cold start runs the RTL in Icarus through cocotb, closed around the edge-by-edge model with the
corner's own parameters, from enable until the phase error stays under 20 ps. Its fixed steps take
14.86 µs (1.0 start, 1.76 search, 2.8 pair, 5.8 trim, 3.5 release) and acquisition 1.53 to 2.97 µs. The
logic chose the same band as the model's calibration rule at every corner, and the same trim except at
ff_m40C_1v89 (2 against 1), where its ΔN read 46 against the rule's 47 from the exact 46.36. The
bandwidth rows take the rule's code. The monitor reads every band's V_mid frequency and 2.400 GHz within
one count (6.25 MHz) with the divider's phases up to 46 ps from even spacing (59 ps in the samples).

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

Set-up and the main job, the locked loop at typical (13.7 CPU-minutes in the clean-clone run of the CPU
table, with eight runs at once):

    make deps build loop

The tests (about half a minute, with the RTL's own cocotb checks):

    make deps build test

`make deps` installs the Python packages of `requirements.txt` with pip; ngspice 45, the sky130A kit under
`$PDK_ROOT`, Icarus Verilog, Verilator, yosys with read_slang and `signoff` must be on the machine.
`make build` lints the RTL (`make lint`: Verilator and yosys) and validates the configurations. Both
commands work in a clone with nothing beside it.

Other targets run one bench at `CORNER` (default `tt_27C_1v80`): `make osc`, `make model`, `make loop`,
`make bias` (the bias block from enable), `make start` (the core's start-up) and `make monitor` (the
logic's frequency readings and band table on the divider's phase timing, then the divider's eight mismatch
samples). `make logic` runs the logic bench, which has no corner. The drift rows are the model bench's,
which runs the drift cases after its own figures, so `make drift` runs the model bench.
`python3 benches/drift.py --corner NAME` runs the drift cases alone. `python3 benches/cpu_table.py
build/signoff/giatank build/signoff/osc_core` gives the CPU table below from a sign-off run.
`python3 benches/logic_cases.py RUN_FOLDER` copies a model-bench run's case file into `tests/cases/`.
`make point-accuracy` compares a 10 ns tuning point with a 60 ns one, `make plots` redraws the tuning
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

CPU seconds of each bench at each corner in the clean-clone `.ci/run` of commit b55a330 (eight runs at
once), from `benches/cpu_table.py`: the ngspice runs of every bench, and the Icarus runs (with the cocotb
plant inside them) of the logic bench, the monitor bench and the model bench's cold start. The drift cases
run inside the model bench, and the monitor's mismatch samples are one row.

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Sum |
|---|---|---|---|---|---|---|
| `loop` | 824 | 747 | 841 | 638 | 652 | 3,703 |
| `model` (with the drift cases and the cold start) | 1,262 | 902 | 1,077 | 937 | 1,008 | 5,186 |
| `osc` | 98 | 96 | 114 | 97 | 99 | 504 |
| `monitor` | 101 | 90 | 110 | 87 | 91 | 479 |
| `monitor` samples (8) | 237 |  |  |  |  | 237 |
| `logic` | 206 |  |  |  |  | 206 |
| `bias` | 2 | 1 | 2 | 1 | 1 | 9 |
| `start` (core) | 116 | 107 | 147 | 110 | 124 | 603 |
| all | | | | | | 10,926 (182 CPU-minutes) |

The logic fault reran the logic bench once more (98 s of wall time, not in the table). The whole `.ci/run`
took 32.8 minutes, against the plan's 40 and its aim of 30. The sum is inside the plan's 240 CPU-minutes,
but the oscillator, model and loop rows take 157 CPU-minutes against the plan's 150 for them.

The machine's speed moved between runs, and what was added to those three benches does not explain the
rise. The loop bench, whose decks changed only by the hold deck's longer release step (about 5
CPU-seconds a corner), took 3,703 CPU-seconds here against 2,842 in the clean-clone run of f287d96. The
clean-clone run of 57b6d09 an hour earlier, with the same decks as b55a330, took 212 CPU-minutes and 41.2
minutes, its decks 0.8 to 1.6 times their CPU here (the loop bench's divider deck at ss_125C_1v71 38.2
against 29.6 CPU-seconds, its pump and detector deck 60.7 against 37.0). Between those runs the same divider
deck alone took 24 to 30 CPU-seconds, and eight copies at once took no longer each. On the figures of
f287d96 the three benches would take about 125 CPU-minutes. The cold start (about 4 CPU-seconds a corner)
and the hold deck's longer release step are all that the logic added to them.

The model bench at tt_27C_1v80 is the longest run (21.1 minutes of wall time here, 23.4 in the run of
57b6d09), and the loop bench's slowest took 16.7 minutes in that run. Every bench's `minutes` is at least
three times its slowest wall time in either run (loop 51, model 71, osc 10, monitor 6, logic 8, bias 10,
start 10). Ten runs of 15 to 23 minutes (five model, five loop) on eight cores put two of them after the
others, so the sign-off takes about the sum of one model and one loop run. The bias block's start-step
copies add about 40 transistors to every deck that carries the bias block. The clean-clone run of commit
ac04189 on another machine took 211 CPU-minutes and 30.5 minutes, and the same commit took 405 and 67.5 on
a third, so a machine of the same kind can take two to three times these figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp` above them |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `benches/` | ngspice decks, the stage scripts that run and measure them, `corner.py`, the command bench, and the cocotb benches of the logic (`benches/logic/`) |
| `model/` | the edge-by-edge loop model, the plant that the logic benches close around the RTL, and the calibration rules |
| `tests/` | pytest tests of the measurement code, the model, the calibration and the RTL; case files (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, bench methods, plots |
