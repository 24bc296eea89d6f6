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

All figures are from schematic simulation (no block is drawn yet). The `osc` and `model` figures come
from a clean-clone `.ci/run` of commit 19838d1, stopped after those benches had finished at every corner;
the core's `start` figures from `signoff run signoff/osc_core.toml`, and the `loop` figures from `signoff sim
signoff/giatank.toml loop --corner CORNER` at each corner, both on commit f4d5f4a, whose circuits are those
of 19838d1 (it mends the loop bench's locked-error probe). Rows marked "model" come from the
edge-by-edge model with every parameter from that bench's own block runs at the corner. The state of every
row is in `signoff/pending` and in the report of `signoff run`.

| Row (limit) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Source, bench |
|---|---|---|---|---|---|---|
| range_low (≤ 2.34 GHz) | 2.186 | 2.087 | 2.296 | 2.075 | 2.304 | schematic, `osc` |
| range_high (≥ 2.46 GHz) | 2.620 | 2.508 | 2.733 | 2.505 | 2.732 | schematic, `osc` |
| band_overlap (≥ 30 %) | 43.6 | 41.3 | 44.8 | 38.0 | 48.1 | schematic, `osc` |
| bandwidth_low (≥ 1.5 MHz) | 1.63 | 2.10 | 1.33 (missed) | 2.03 | 1.31 (missed) | model on schematic benches, `model` |
| bandwidth_high (≤ 3 MHz) | 2.35 | 2.78 | 1.97 | 3.03 (missed) | 1.90 | model on schematic benches, `model` |
| phase_margin (≥ 55°) | 65.8 | 61.9 | 63.7 | 60.5 | 63.2 | model on schematic benches, `model` |
| lock_typical (≤ 1.0 ps) | 0.33 |  |  |  |  | schematic, fitted settling run, `loop` |
| lock (≤ 1.0 ps) | 0.33 | 0.09 | 0.45 | 4.79 (missed) | no value (0.21 before the bench stopped) | schematic, fitted settling run, `loop` |
| lock_count (0) | 0 | 0 | 0 | 0 | no value (operating point failed) | schematic, ten transistor cycles, `loop` |
| lock_correction (1) | 1 | 1 | 1 | 0 (missed) | no value (operating point failed) | schematic, ten transistor cycles, `loop` |
| step_response (≤ 20 %) | 111.9 (missed) | 64.9 (missed) | 40.5 (missed) | 117.8 (missed) | no value (operating point failed) | model against both runs, `loop` |
| power (≤ 35 mW) | 15.4 |  |  |  |  | schematic, ten transistor cycles, `loop` |
| start_up of the core (≤ 8 ns) | 2.72 | 4.28 | 2.13 | 4.31 | 2.13 | schematic (not drawn yet), `start` of `signoff/osc_core.toml` |

The bandwidth rows miss at the res-low corners (low) and at ff_125C_1v71 (high) because the model bench
takes the pump at the pump bench's fixed 20 uA unit current, while the bias block's own current follows
VDD/R; the loop bench measures the real current, and the model bench does not take it yet.

Other figures of the same run: the detector's reset pulse is 191, 248, 156, 189 and 196 ps at the five corners in the
order of the table, with UP and DN within 8 ps of each other, and longer than the pump's turn-on (38 to
53 ps); the static phase offset is 0.4, 3.7, −5.0, −10.4 and 3.3 ps; the slope of the net charge against
phase error over ±50 ps is the pump current within 2 to 5 %; the pump current at the design point is 1.00
mA (±1 %) with the bench's 20 uA unit current; the hold settles VCTRL to 1 % in 71 to 126 ns; the least
gm·Rp/2 of the loaded tank over bands 0 and 15 is 3.82, 2.19, 6.09, 2.20 and 6.02 (over all bands and both
outer holds in the core's `start` bench, 3.79, 2.17, 6.06, 2.18 and 5.99); the peak device stress is 1.82,
1.73, 1.95, 1.72 and 1.98 V (the varactors at 1.89 V); the oscillator's share of the VCTRL node is 0.70 to
0.84 pF at V_lo and 0.25 to 0.36 pF at V_hi, beside the filter's 1.33 to 1.69 pF and the pump and hold's
0.10 to 0.12 pF, so the node is 2.9 to 3.3 times the oscillator's share (the plan asks for 3; 2.98 at tt and
2.89 at ss_m40C_1v89) and C1 30 to 32 times the node;
Kvco is 35.8 to 68.8 MHz/V over the bands and corners. Pump and detector draw 2.9 mW at tt. These come
from the pump stage and tuning runs of the `osc` and `model` benches of the same run.

The tuning curves at tt (schematic, 7 points a band, `make plots`) and the lock at tt:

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
  bring the held oscillator within 50 kHz of 2.400 GHz (the last as long as the run, to record the held
  tank's slow creep): five cycles with the reference 20 ps late, then five with it 20 ps early; they give
  `count_error`, `correction_ok`, `power_mw` and `prerun_freq_error_khz`.

`step_error_pct` is the worse of the model against the settling run and against the ten transistor cycles,
each simulated by the model from that run's own start state (VCTRL and the C1 node), with the pump's charge
gain, locked error and memory measured in open loop at the corner, and the held tank's creep.

The whole-transistor settling run is `make loop-whole CORNER=...`; its recorded results are in
`doc/loop_whole.rst`.

## Use

Set-up and the main job, the locked loop at typical (about 45 CPU-minutes on one core):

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

CPU seconds of each bench at each corner, from the runs of the results table (the `osc` and `model` runs
shared eight cores with up to four other simulations, so their figures are high by perhaps a fifth):

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | ff_125C_1v71 | ss_m40C_1v89 | Sum |
|---|---|---|---|---|---|---|
| `osc` | 189 | 206 | 214 | 192 | 227 | 1,029 |
| `model` | 1,122 | 1,119 | 1,300 | 1,074 | 1,252 | 5,866 |
| `loop` | 2,846 | 2,403 | 2,746 | 2,758 | 2,246 | 12,999 |
| `start (core)` | 207 | 183 | 307 | 191 | 298 | 1,185 |
| all | | | | | | 21,079 (351 CPU-minutes) |

The loop bench at ss_m40C_1v89 stopped in its whole-transistor deck, so its figure is short of a full run.

The sum is over the plan's budget of 320 CPU-minutes, and the loop bench is over its 25-minute cap at every
corner; `cpu_budget` in `signoff/pending` keeps it open. The clean-clone `.ci/run` was not timed to its end:
it was stopped once the `osc` and `model` benches had finished, after about 30 minutes, because its loop
benches could not pass the locked-error probe that the next commit mends. From the table, a whole run on
eight cores takes about 75 to 90 minutes, the loop benches setting it. The drift script (`make drift`) takes
about 40 CPU-minutes a corner and is not part of the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp` above them |
| `benches/` | ngspice decks, the stage scripts that run and measure them, and `corner.py`, the command bench |
| `model/` | the edge-by-edge loop model and the calibration rules |
| `tests/` | pytest tests of the measurement code, the model and the calibration |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, bench methods, plots |
