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

All figures are from schematic simulation (no block is drawn yet), from the clean-clone `.ci/run` of commit
086f3f7 (`signoff run` of both configurations, 56 minutes on eight cores). Rows marked "model" come from the
edge-by-edge model with every parameter from that bench's own block runs at the corner. The state of every
row is in `signoff/pending` and in the report of `signoff run`.

| Row (limit) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Source, bench |
|---|---|---|---|---|---|---|
| range_low (≤ 2.34 GHz) | 2.186 | 2.087 | 2.296 | 2.075 | 2.304 | schematic, `osc` |
| range_high (≥ 2.46 GHz) | 2.619 | 2.506 | 2.733 | 2.503 | 2.732 | schematic, `osc` |
| band_overlap (≥ 30 %) | 43.7 | 41.3 | 45.1 | 38.1 | 48.3 | schematic, `osc` |
| bandwidth_low (≥ 1.5 MHz) | 1.60 | 1.59 | 1.45 (missed) | 1.76 | 1.39 (missed) | model on schematic benches, `model` |
| bandwidth_high (≤ 3 MHz) | 2.60 | 2.45 | 2.63 | 2.64 | 2.66 | model on schematic benches, `model` |
| phase_margin (≥ 55°) | 63.4 | 61.3 | 65.4 | 60.1 | 64.9 | model on schematic benches, `model` |
| lock_typical (≤ 1.0 ps) | 0.08 |  |  |  |  | schematic, fitted settling run, `loop` |
| lock (≤ 1.0 ps) | 0.08 | 0.07 | 0.12 | 0.05 | 0.21 | schematic, fitted settling run, `loop` |
| lock_count (0) | 0 | 0 | 0 | 0 | 0 | schematic, ten transistor cycles, `loop` |
| lock_correction (1) | 1 | 1 | 1 | 1 | 1 | schematic, ten transistor cycles, `loop` |
| step_response (≤ 20 %) | 27.9 (missed) | 64.8 (missed) | 15.4 | 32.6 (missed) | 48.4 (missed) | model against both runs, `loop` |
| power (≤ 35 mW) | 16.3 |  |  |  |  | schematic, ten transistor cycles, `loop` |
| drift_offset (≤ 0.45 V, project) | 0.302 | 0.353 | 0.354 | 0.479 (missed) | 0.455 (missed) | model on schematic benches, `drift` |
| drift_bandwidth_low (≥ 1.5 MHz, project) | 2.13 | 1.68 | 2.19 | 1.87 | 2.13 | model on schematic benches, `drift` |
| drift_bandwidth_high (≤ 3 MHz, project) | 2.98 | 2.71 | 3.11 (missed) | 2.87 | 2.90 | model on schematic benches, `drift` |
| drift_phase_margin (≥ 55°, project) | 61.1 | 61.0 | 63.5 | 59.2 | 63.9 | model on schematic benches, `drift` |
| start_up of the core (≤ 8 ns) | 2.72 | 4.28 | 2.13 | 4.31 | 2.13 | schematic (not drawn yet), `start` of `signoff/osc_core.toml` |

The fitted settling run agrees with the model within 2.3 to 5.8 % at every corner; the ten transistor cycles
do not, because the fitted deck that places their 20 ps start feeds the detector a faster FB edge than the
counter's output stage gives, and the detector's delay follows the edge (`doc/failures.rst`,
`doc/attempts/`). The bandwidth misses at the res-low corners come from the pump's charge gain at V_lo (0.69
to 0.81 of its DC current, against 0.86 to 0.92 at V_mid and V_hi); the drift bench takes the DC currents.

Other figures of the same run: the least gm·Rp/2 over bands 0 and 15 is 3.82, 2.19, 6.09, 2.20 and 6.02 in
the order of the table; the peak device stress is 1.82, 1.73, 1.95, 1.72 and 1.98 V; the pump's open-loop
memory in the loop bench is 0.10 to 0.18 pF and its charge gain at the lock point 0.74 to 0.88 of its DC
current; the fitted locked error is 2.5 to 6.6 ps; the held tank's creep over the ten cycles is −5.9 to
+3.5 ps. The pump stage of the `model` bench in the same run reads the reset pulse at 191, 248, 155, 188
and 195 ps, UP and DN windows within 6.6 ps, the pump's turn-on at 41 to 62 ps, the static offset −0.1 to
+1.1 ps, the UP/DN mismatch 0.27 to 1.58 % over the window and the hold's settling 58 to 106 ns.

The plots below were not redrawn for this run. The tuning curves at tt (schematic, 7 points a band, `make
plots`) come from the oscillator of commit f4d5f4a, before the bank's off-state bias changed (the osc
bench's range moved by under 1 MHz with it), and the lock at tt from the loop bench on commit f4d5f4a,
with the pump as it was then:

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
`doc/loop_whole.rst`.

## Use

Set-up and the main job, the locked loop at typical (about 15 CPU-minutes on one core):

    make deps build loop

The tests (a few seconds):

    make deps build test

`make deps` installs the Python packages of `requirements.txt` with pip; ngspice 45, the sky130A kit under
`$PDK_ROOT`, and `signoff` must be on the machine. Other targets run one bench at `CORNER` (default
`tt_27C_1v80`): `make osc`, `make model`, `make loop`, `make drift` and `make start` (the core's start-up).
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

CPU seconds of the ngspice runs of each bench at each corner in the clean-clone run of the results table
(eight runs at once). The core's `start` bench prints no CPU lines; alone it took 180 to 310 CPU-seconds a
corner.

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Sum |
|---|---|---|---|---|---|---|
| `osc` | 149 | 146 | 164 | 152 | 156 | 767 |
| `model` | 1,120 | 1,005 | 1,180 | 997 | 1,094 | 5,396 |
| `loop` | 1,792 | 1,594 | 1,929 | 1,831 | 1,988 | 9,134 |
| `drift` | 248 | 249 | 276 | 297 | 300 | 1,370 |
| all but `start` | | | | | | 16,667 (278 CPU-minutes) |

The sum with `start` is about 300 CPU-minutes, inside the plan's 320. The loop bench is over its
25-minute cap at every corner (its long pre-run and the ten transistor cycles take 780 CPU-seconds at tt
with eight runs at once), and the whole `.ci/run` took 56 minutes against the 45 asked; `cpu_budget` in
`signoff/pending` keeps both open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp` above them |
| `benches/` | ngspice decks, the stage scripts that run and measure them, and `corner.py`, the command bench |
| `model/` | the edge-by-edge loop model and the calibration rules |
| `tests/` | pytest tests of the measurement code, the model and the calibration |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, bench methods, plots |
