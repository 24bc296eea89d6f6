# giatank

giatank is a 2.400 GHz integer-N charge-pump PLL in SKY130 at 1.8 V. It clocks the sampler of a data
converter: a 100 MHz reference, N = 24, an LC oscillator with a 4-bit MIM capacitor bank, and a
differential output into the sampler's 100 fF inputs. Its own logic calibrates the band
and the loop gain at every start and reads the oscillator frequency through a 12-phase monitor.

The design holds the loop gain by ratios. The pump's unit current is a fraction of VDD forced across a
res_high_po resistor, the same poly as the filter resistor, and the trim's held control voltages are taps of
one VDD ladder. The pump's current follows its band scale and trim codes within 2 % at every corner and at
slow transistors, −40 °C and 1.71 V (pump_code_error 1.23 to 1.67 %, schematic pump, `model` and `gain`
benches of the sign-off run in the results below), so the trimmed product of Icp, R1 and the tuning slope between the two
held voltages does not follow the resistor's corner or the supply. The local slope where lock lands still
departs from that mean slope, by more where the supply is low and cold.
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
`spice/pll.sp` wires them. The PFD sets each side through a sized edge latch of kit devices, and takes
the small gates of its arming and phase window from sky130_fd_sc_hd in the kit's own SPICE.

The logic is synthesisable SystemVerilog in `rtl/` (top `giatank_logic`, all on REF). At enable it holds
VCTRL at V_mid through the start step, searches the 16 bands with the 12-phase monitor, recounts the
bracketing pair, counts at V_lo and V_hi to set the pump trim, and holds V_mid for 3.5 µs while C1 follows
and the pump, enabled with the detector off, settles. It then lets the hold go, starts the detector and
waits for lock (LOCKWIN clean for 64 cycles and the count within one of 384).
Loss of lock restarts calibration, and a target outside the bank or a second acquisition time-out raises
CAL_FAIL with the pump off. Its pins, registers, sequence and modes are in `doc/logic.rst`.

## Results

Every figure below is from the clean-clone `.ci/run` of commit f098a51 named in the CPU section
(`signoff run signoff/giatank.toml` and `signoff run signoff/osc_core.toml`). It ended SIGNOFF OPEN for
giatank, with only the logic flow's rows and the goal that needs them open, and SIGNOFF PASS for osc_core. The
oscillator core is drawn: every bench that holds it simulates its extracted netlist (capacitance only, the
worst drawn tank path's resistance in the coil model), and every other block is schematic. "extracted" below
means the extracted core with schematic blocks around it. Rows marked "model" come from the edge-by-edge model
with every parameter from that bench's own block runs at the corner. The state of every row is in
`signoff/pending` and in the report of `signoff run`.

| Row (limit) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Source, bench |
|---|---|---|---|---|---|---|
| range_low (≤ 2.34 GHz) | 2.170 | 2.077 | 2.273 | 2.067 | 2.279 | extracted, `osc` |
| range_high (≥ 2.46 GHz) | 2.576 | 2.487 | 2.670 | 2.485 | 2.659 | extracted, `osc` |
| band_overlap (≥ 30 %) | 46.4 | 41.7 | 49.5 | 38.2 | 52.8 | extracted, `osc` |
| bandwidth_low (≥ 1.5 MHz) | 1.76 | 1.78 | 1.62 | 1.79 | 1.54 | model on extracted benches, `model` |
| bandwidth_high (≤ 3 MHz) | 2.60 | 2.45 | 2.77 | 2.65 | 2.69 | model on extracted benches, `model` |
| phase_margin (≥ 55°) | 60.9 | 58.3 | 62.3 | 57.3 | 62.3 | model on extracted benches, `model` |
| jitter (≤ 1.5 ps; stretch ≤ 1.2 ps) | 0.299 |  |  |  |  | estimate from device noise, model on extracted benches, `model` |
| jitter_estimate (≤ 1.5 ps, project) | 0.298 |  |  |  |  | estimate from device noise, model on extracted benches, `jitter` |
| cold_start (≤ 20 µs) | 17.00 | 16.92 | 16.61 | 16.55 | 16.13 | model around the RTL (cocotb, Icarus), `model` |
| spur (≤ −40 dBc; stretch ≤ −45 dBc), 8 samples |  | −98.0 to −84.7 |  |  |  | extracted, fitted oscillator and divider, `spur` |
| monitor (≤ 12.5 MHz) | 6.25 | 5.88 | 6.25 | 6.25 | 6.25 | RTL on schematic divider timing, `monitor` |
| monitor_mismatch (≤ 12.5 MHz, 8 samples) | 4.69 to 6.25 |  |  |  |  | RTL on schematic divider timing, `monitor` |
| band_table (≤ 12.5 MHz) | 0.48 | 0.61 | 0.60 | 0.55 | 0.47 | RTL test mode on extracted points, `monitor` |
| lock_typical (≤ 1.0 ps) | 0.26 |  |  |  |  | extracted, fitted settling run, `loop` |
| lock (≤ 1.0 ps) | 0.26 | 0.30 | 0.18 | 0.09 | 0.29 | extracted, fitted settling run, `loop` |
| lock_count (0) | 0 | 0 | 0 | 0 | 0 | extracted, ten transistor cycles, `loop` |
| lock_correction (1) | 1 | 1 | 1 | 1 | 1 | extracted, ten transistor cycles, `loop` |
| step_response (≤ 20 %) | 8.4 | 8.8 | 11.9 | 6.4 | 11.0 | model against both runs, `loop` |
| power (≤ 35 mW) | 17.3 |  |  |  |  | extracted, ten transistor cycles, `loop` |
| logic_bench (0 failures) | 0 |  |  |  |  | RTL around the model, `logic` |
| calibration_fail (1) | 1 |  |  |  |  | RTL around the model, `logic` |
| reset_unknowns (0) | 0 |  |  |  |  | RTL in Icarus, `logic` |
| gm_rp_half (≥ 2, project) | 3.60 | 2.08 | 5.78 | 2.07 | 5.70 | extracted, worst tank path in the coil, `osc` |
| device_stress (≤ 1.98 V, project) | 1.870 | 1.787 | 1.953 | 1.770 | 1.968 | extracted, every device of the core, `osc` |
| drift_offset (≤ 0.45 V, project) | 0.320 | 0.363 | 0.406 | 0.437 | 0.268 | model on extracted benches, `model` |
| drift_bandwidth_low (≥ 1.5 MHz, project) | 1.83 | 1.70 | 1.82 | 1.76 | 1.78 | model on extracted benches, `model` |
| drift_bandwidth_high (≤ 3 MHz, project) | 2.74 | 2.47 | 2.63 | 2.72 | 2.67 | model on extracted benches, `model` |
| drift_phase_margin (≥ 55°, project) | 60.6 | 59.1 | 62.7 | 57.9 | 62.6 | model on extracted benches, `model` |
| acquire_kick (≤ 10 mV, project) | 1.00 | 1.05 | 0.86 | 0.52 | 1.43 | schematic bias, hold, pump, filter and detector, `model` |
| bias_settle (≤ 1.0 µs, project) | 0.75 | 0.77 | 0.54 | 0.73 | 0.63 | schematic bias with the extracted core's loads, `bias` |
| pump_code_error (≤ 5 %, project) | 1.34 | 1.64 | 1.24 | 1.23 | 1.67 | schematic pump, `model` |
| start_up of the core (≤ 8 ns) | 2.75 | 4.33 | 1.73 | 4.33 | 1.73 | extracted, `start` of `signoff/osc_core.toml` |

The detector sets each side through a sized edge latch (commit a324958), in place of the kit flip-flops
whose minimum devices moved the spur samples' locked error over −39.4 to +57.3 ps. Its inputs carry a low
threshold, and R1 is 4 % longer for the latches' slightly lower charge gain (`doc/failures.rst`). The
release deck of the `model` bench runs bias, hold, pump, filter and detector from their disabled state
through the logic's steps, with the pump enabled at the start of release. The acquire kick beyond the
settled pump's drift is the project's row acquire_kick.

At slow transistors, −40 °C and 1.71 V with the passives low, a crossing of the specification's ranges
that no corner of the limits holds, the `gain` bench holds the specification's bandwidth and margin rows and
the pump's codes. The bands with the least and the greatest fc also take the charge gain of their own code
there, the fastest band again where its tuning slope peaks, and the rows take the worst answer (one run of
`signoff sim signoff/giatank.toml gain --corner ss_m40C_1v89 --at vdd=1.71`, /work/runs/peak_gain,
extracted core):

| Row (limit) | ss_m40C_1v89 at 1.71 V | Source, bench |
|---|---|---|
| crossing_bandwidth_low (≥ 1.5 MHz) | 1.42 (band 2, trim 3, at V_hi) | model on extracted benches, `gain` |
| crossing_bandwidth_high (≤ 3 MHz) | 2.76 (band 0, trim 3, at V_mid; 2.67 at its slope's peak, 0.74 V) | model on extracted benches, `gain` |
| crossing_phase_margin (≥ 55°) | 62.0 | model on extracted benches, `gain` |
| crossing_pump_code_error (≤ 5 %, project) | 1.67 | schematic pump, `gain` |

crossing_bandwidth_low is missed and stands in `signoff/pending` after three attempts. At this crossing the
local tuning slope of every band is one bump that peaks near 0.77 V and falls 1.8 times toward V_hi, and
the pump's charge gain falls toward both ends of the window, so fc after trim spreads over 1.9:1 against
the 2:1 between the limits (`doc/attempts/crossing_bandwidth_low_1.rst` to `_3.rst`).

The rows of the logic's OpenROAD flow (setup_slack, hold_slack, route_violations, antenna_violations,
logic_power) and the goal ip_power_mw are not built yet and stand in `signoff/pending`. The divider
timing of the monitor rows comes from the divider bench, whose blocks are all schematic.

The cold start (model around the RTL, `model` bench) runs the RTL in Icarus through cocotb, closed around the
edge-by-edge model with the corner's own parameters, from enable until the phase error stays under 20 ps. Its
fixed steps take 14.86 µs (1.0 start, 1.76 search, 2.8 pair, 5.8 trim, 3.5 release) and acquisition 1.26 to
2.14 µs. The monitor reads every band's V_mid frequency and 2.400 GHz within one count (6.25 MHz).

In the `loop` bench (extracted core), the fitted settling run agrees with the model within 2.6 to 7.6 % at
every corner, and the ten transistor cycles within 6.4 to 11.9 %. The fitted deck's feedback input is driven
with one period of the divider deck's own P0 at the corner, so its locked error carries the detector's answer
to the real edge, and its pump output carries the tank's ripple on VCTRL (7.4 to 20.7 mV at twice the tank
frequency) as the loop deck's pre-run measures it, against the tank's phase from P0's rise. Without that
ripple the ten cycles lagged their model by up to 4.0 ps at ff_m40C_1v89 (20.2 %, `doc/failures.rst`). The
model of either run takes nothing from the run it is compared with (`doc/benches.rst`).

The jitter is an estimate from device noise (model on extracted benches). The jitter bench (`jitter`, tt
alone) runs only what the estimate needs, so that a fault aimed at it reruns that bench; the model bench keeps
the same estimate for the locked row, which reads its figure. By source (jitter bench): the oscillator core's
tail 0.058 ps, pair 0.036 ps, coil 0.032 ps and its other devices 0.125 ps, the slow bias nodes that tune the
tank (NBIAS 0.160 ps, VB_TEMP 0.105 ps with the compensation feed's follower), the pump 0.137 ps and the
detector 0.033 ps, R1 0.040 ps and the dividers and buffers 0.03 to 0.06 ps each. The free-running
oscillator's phase noise at 1 MHz is −110.1 dBc/Hz, against the plan's −112 dBc/Hz (listed in
`signoff/pending`; the jitter row holds with a wide margin). The in-band phase noise is −114.4 dBc/Hz at
100 kHz and −115.4 dBc/Hz at 1 MHz, inside the plan's −110 dBc/Hz. The spur is the sideband of VCTRL's
100 MHz content through the local Kvco; the method is in `doc/benches.rst`.

Other figures of the same run: the coil carries each side's worst drawn tank path, 0.1715 Ω (coil pin to
bank bit 0), from the layout script, and the tail's reference is six units (60 µA) so that gm·Rp/2 holds
with it. The device stress row takes every MOS device of the core over the settled points at the window's
ends and a start from the core's EN there; its worst is the enable clamp at the EN edge, and the top varactor
reads at most 1.954 V settled. A single bank bit stepped either way moves VB_TEMP by at most 0.64 mV
(`make band-kick`, schematic core). Kvco is within ±10 % of its mean over V_mid ± 0.4 V at the hot corners
only (worst +17.1 % at ff_m40C_1v89, listed in `signoff/pending`). The pump's charge gain in the loop,
against its DC current, is 0.81 to 0.93 at each loop bench's lock point, with an open-loop memory of 0.07
to 0.19 pF. The fitted locked error is 11.8 to 24.7 ps, the held tank's creep over the ten cycles −9.5 to
+7.6 ps and the pre-run frequency error −35.1 to +0.7 kHz. The spur bench's samples lock 19.2 to 36.0 ps
late, and the pump's UP/DN current mismatch in lock stays above the plan's 2 % in some samples (listed in
`signoff/pending`).

The tuning curves at tt on the extracted core (`make plots CORE=build/extracted/osc_core_merged.spice
SOURCE="extracted core"`, 7 points a band, run on commit c2b425c), the lock at tt from the loop bench and
the phase noise by source from the model bench of the sign-off run of commit c2b425c:

![tuning](doc/tuning_tt.png)

![lock](doc/lock_tt.png)

![phase noise](doc/phase_noise.png)

How each bench takes its points, the node capacitance, the drift rows, the spur and the noise estimate is
in `doc/benches.rst`.

### Bank steps

`make bank-steps CORE=build/extracted/osc_core_merged.spice` at tt on commit c2b425c (extracted core,
VCTRL at V_mid) gives each code's step against the step of an ideal binary bank through the same end
codes, and each code's added differential capacitance in units of a fifteenth of code 15's (42.86 fF).
The largest step is 1.42 times the mean step, the ratios to the binary step lie between 0.81 and 1.28,
and no code's capacitance departs from its count of units by more than 0.43 units.

| Code | f at V_mid (GHz) | Step (MHz) | Binary step (MHz) | Ratio | Added C (units) |
|---:|---:|---:|---:|---:|---:|
| 0 | 2.5661 |  |  |  | 0.000 |
| 1 | 2.5369 | 29.2 | 28.4 | 1.028 | 1.044 |
| 2 | 2.5054 | 31.5 | 27.5 | 1.148 | 2.217 |
| 3 | 2.4837 | 21.7 | 26.6 | 0.816 | 3.048 |
| 4 | 2.4507 | 32.9 | 25.8 | 1.277 | 4.343 |
| 5 | 2.4255 | 25.2 | 25.0 | 1.010 | 5.361 |
| 6 | 2.4031 | 22.4 | 24.2 | 0.922 | 6.294 |
| 7 | 2.3839 | 19.2 | 23.5 | 0.815 | 7.115 |
| 8 | 2.3583 | 25.6 | 22.9 | 1.120 | 8.236 |
| 9 | 2.3354 | 22.9 | 22.2 | 1.031 | 9.261 |
| 10 | 2.3104 | 25.0 | 21.6 | 1.157 | 10.430 |
| 11 | 2.2934 | 17.1 | 21.0 | 0.813 | 11.244 |
| 12 | 2.2726 | 20.8 | 20.5 | 1.017 | 12.256 |
| 13 | 2.2525 | 20.1 | 19.9 | 1.007 | 13.255 |
| 14 | 2.2340 | 18.5 | 19.4 | 0.951 | 14.196 |
| 15 | 2.2187 | 15.4 | 18.9 | 0.813 | 15.000 |

### Loop bench

The loop bench at a corner runs in two parts, as the specification allows when the whole transistor
loop would take over 30 minutes a corner:

- the settling run: detector, pump, filter, hold and bias on transistors, with the oscillator and dividers
  replaced by a fit to their benches at the same corner (cubic f(VCTRL) of the chosen band, the measured
  VCTRL node capacitance), started 20 ps from the locked error, which open-loop probes of the same deck
  measure first; it gives `lock_error_ps` and `first_error_ps`;
- ten reference cycles with every analog block on transistors (the core extracted), started in lock after
  pre-runs that bring the held oscillator within 50 kHz of 2.400 GHz: five cycles with the reference 20 ps
  late, then five with it 20 ps early; they give `count_error`, `correction_ok`, `power_mw` and
  `prerun_freq_error_khz`. The held tank's slow creep over the run is recorded on the same deck without its
  counter, detector and pump (`benches/osc_creep.sp`).

`step_error_pct` is the worse of the model against the settling run and against the ten transistor cycles,
with the pump's charge gain, locked error and memory measured in open loop on the fitted deck at the corner
and the held tank's creep. The model of the settling run starts from the deck's preset and its programmed
first error, and the model of the ten cycles from the last pre-run's VCTRL and C1 node, with the programmed
reference edges; neither reads the waves of the run it is compared with.

The whole-transistor settling run is `make loop-whole CORNER=...`; its recorded results are in
`doc/loop_whole.rst` (on the schematic core). `make creep-probe CORNER=...` measures the held tank's creep
after the kick and each slow node's share of it.

## Layout

The oscillator core is drawn by `layout/osc_core.py` (klayout.db, `make layout`), 117.2 µm by 328.6 µm, and
signed off by `signoff/osc_core.toml`: DRC clean in KLayout's and Magic's rules, LVS matched, capacitance
extracted, and start_up met at every corner on the extracted netlist. The planted layout fault
(`tests/faults/bank_unit_open.patch`, a bank unit left off its switch) fails LVS. `make extracted` extracts
it with Magic and merges the parallel fingers into the netlist that the benches read. The layout script
computes every tank path from the coil pin to an element from its drawn squares and cuts and writes
`spice/coil.sp` with the worst; `tests/test_tank_paths.py` counts them again on the GDS. Its floorplan, pins,
tank sheets and extraction are in `doc/layout.rst`.

![layout](doc/osc_core_layout.png)

## Use

Set-up and the main job, the locked loop at typical (about 13 CPU-minutes for the loop bench at tt in the
sign-off run of the CPU table, after about a minute of drawing and extracting the core):

    make deps build loop

The tests (about half a minute, with the RTL's own cocotb checks):

    make deps build test

`make deps` installs the Python packages of `requirements.txt` with pip; ngspice 45, the sky130A kit under
`$PDK_ROOT`, Icarus Verilog, Verilator, yosys with read_slang, Magic, KLayout's Python (`$PYTHON_EXE`,
default `/opt/eda/bin/python`) and `signoff` must be on the machine. `make build` lints the RTL (`make
lint`: Verilator and yosys), draws the core (`make layout`), extracts it (`make extracted`) and validates
the configurations. Both commands work in a clone with nothing beside it.

Other targets run one bench at `CORNER` (default `tt_27C_1v80`): `make osc`, `make model`, `make loop`,
`make jitter` (tt alone), `make gain` (the `gain` bench at slow transistors, −40 °C and 1.71 V),
`make bias` (the bias block from enable), `make start` (the core's start-up) and `make monitor` (the
logic's frequency readings and band table on the divider's phase timing, then the divider's eight mismatch
samples). `make logic` runs the logic bench, which has no corner. The drift rows are the model bench's,
which runs the drift cases after its own figures, so `make drift` runs the model bench.
`python3 benches/drift.py --corner NAME` runs the drift cases alone. `make bank-steps CORE=...` gives the
bank-step table, `make layout-png` redraws the layout picture, `make plots` the tuning curves and the lock
plot, and `make noise-plot` the phase noise by source (`SOURCE=` names what was simulated in their titles).
`python3 benches/cpu_table.py build/signoff/giatank build/signoff/osc_core` gives the CPU table below from
a sign-off run. `python3 benches/logic_cases.py RUN_FOLDER` copies a model-bench run's case file into
`tests/cases/`. `make point-accuracy` compares a 10 ns tuning point with a 60 ns one, `make band-kick` and `make
band-search-kick` read VB_TEMP across single bit steps and across the band search's codes, and `make
signoff` runs every configuration.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It has two configurations:
`signoff/giatank.toml` (kind models: every row of the specification, and the project's own rows) and
`signoff/osc_core.toml` (kind analog: the drawn oscillator core alone, with DRC, LVS, extraction, its
start-up row and the layout fault). `signoff run CONFIG` runs every bench of a configuration at every
corner of its locked limits (the committed copy of the locked files, which `signoff run` compares with the
lock itself; `make lock` refreshes it from the lock beside the clone and is never part of `build` or CI)
and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows
not met yet, each with its reason and best figure, and of parts not built yet.

## CPU time

CPU seconds of each bench at each corner in the clean-clone `.ci/run` of commit 1a8fc3b (a clone with a copy
of the shared lock beside it, an empty HOME, `CI=true`, eight cores, nothing else running), from
`benches/cpu_table.py` on both configurations' run folders: the ngspice runs of every bench, and the Icarus
runs (with the cocotb plant inside them) of the logic bench, the monitor bench and the model bench's cold
start. The drift cases, the release deck and, at tt, the noise and ISF runs of the jitter estimate run inside
the model bench, and the jitter bench repeats the last at tt. The `gain` bench runs at ss_m40C_1v89 with VDD
at 1.71 V alone. The logic bench's figure holds its rerun under the planted fault; the core's LVS under its
planted fault runs no simulator. The figures of the results table are those of the run of f098a51, and this
run's report gives the same worst figure for every row of that table.

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Sum |
|---|---|---|---|---|---|---|
| `loop` | 813 | 701 | 946 | 673 | 953 | 4,086 |
| `model` (with the drift cases, the release deck, the cold start and, at tt, the jitter estimate) | 1,605 | 1,099 | 1,273 | 1,131 | 1,130 | 6,238 |
| `gain` at 1.71 V |  |  |  |  | 906 | 906 |
| `jitter` | 410 |  |  |  |  | 410 |
| `osc` | 224 | 252 | 225 | 235 | 225 | 1,161 |
| `spur` samples (8) |  | 750 |  |  |  | 750 |
| `monitor` | 124 | 128 | 126 | 102 | 102 | 582 |
| `monitor` samples (8) | 235 |  |  |  |  | 235 |
| `logic` (with its rerun under the planted fault) | 216 |  |  |  |  | 216 |
| `bias` | 3 | 2 | 2 | 2 | 2 | 11 |
| `start` (core) | 161 | 150 | 192 | 147 | 162 | 813 |
| all | | | | | | 15,407 (257 CPU-minutes) |

The run took 43.7 minutes and ended with rc 0: SIGNOFF OPEN for giatank (the flow's rows, the goal
ip_power_mw and crossing_bandwidth_low open) and SIGNOFF PASS for osc_core. Its 257 CPU-minutes are over the
plan's 240, and the oscillator, model and loop benches take 191 of them against the plan's 150 (listed in
`signoff/pending`). The run of daf47f6, whose decks differ only by a check of an empty window, took 230
CPU-minutes (172 for those three benches) in 40.5 minutes with the same figures, and earlier clean-clone runs
244 to 278, so this machine's speed moves by about a sixth from run to run.

The slowest bench runs took 26.9 minutes of wall time (model at tt), 16.0 (loop), 15.1 (gain), 6.9 (jitter),
4.2 (osc), 3.2 (the core's start), 2.1 (monitor), 1.9 (logic) and 1.8 (a spur sample), from the times of the
files in the run folders; earlier runs reached 27.1 (model) and 18.7 (loop). The `gain` bench starts after
the locked benches and ends the giatank run. Every bench's `minutes` is at least three times its slowest wall
time: model 193, loop 102, gain 60, jitter 45, osc 30, start 26, monitor 15, spur 14, logic 13 and bias 10.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp` above them |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `layout/` | the core's drawing script, its extraction set-up, the finger merge and the layout picture's renderer |
| `benches/` | ngspice decks, the stage scripts that run and measure them, `corner.py`, the command bench, and the cocotb benches of the logic (`benches/logic/`) |
| `model/` | the edge-by-edge loop model, the plant that the logic benches close around the RTL, and the calibration rules |
| `tests/` | pytest tests of the measurement code, the model, the calibration and the RTL; case files (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, bench methods, plots |
