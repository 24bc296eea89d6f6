"""The closed loop at a corner: pre-runs, the settling run, and the runs started in lock."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches import measure
from benches.measure import MeasureError

BENCHES = Path(__file__).resolve().parent
FREF = 100e6
N = 24
F_TARGET = N * FREF
T_MAX = 8.3e-12
START_ERROR = 20e-12
ENABLE_AFTER = 35e-9
PRERUN_STOP = 47e-9
FREQ_WINDOW = (20e-9, 32e-9)
STEP_CYCLES = 10
RELEASE = 15e-9
FIT_START = 30e-9
PUMP_PROBE = (0, 0, 0, 0, 20e-12, 0, 0, 0, 0, 0, 0, 0, 0, -20e-12, 0, 0, 0, 0, 0, 0, 0, 0,
              10e-12, -10e-12, 0, 0)
HELD_ERRORS = (-40e-12, -20e-12, 0.0, 20e-12, 40e-12)
HELD_REPEAT = 3
RIPPLE_ORDERS = (1, 2, 3, 4)
# the pump's memory is fitted on a grid of lags and fades; longer lags and shorter fades
# fit a 26-cycle probe about as well and make the model ring where the transistors do not
MEMORY_LAGS = (0.0, 5e-9, 10e-9, 20e-9)
MEMORY_HIGHPASS = (50e-9, 100e-9, 200e-9)
# the slow nodes that the tank's start displaces, as the creep deck names them (the loop deck puts
# them under xpll.): the tail mirror's filtered gate dips as the tail node rises with the swing, and
# the bias outputs take the charge of the varactors whose mean capacitance moves with the amplitude
SETTLE_NODES = ("xosc.gate_tail", "vb_temp", "vb_var0", "vb_var1", "vb_var2")
SETTLE_OHM = 100.0
SETTLE_FARAD = 10e-9


class Start(NamedTuple):
    """When the bench lets go of the held deck: the control voltage's (and any hold's) release,
    the pre-runs' frequency window and stop, and the time after which the detector is enabled
    at the next divider edge."""
    release: float
    freq_window: tuple
    enable_after: float
    prerun_stop: float
    holds: bool = False


PLAIN = Start(RELEASE, FREQ_WINDOW, ENABLE_AFTER, PRERUN_STOP)
# the whole run holds the slow nodes until the varactor gates (10 kOhm) and the temperature
# compensation gates (91 kOhm) have followed them, then starts 45 ns later than the ten cycles
SETTLED = Start(60e-9, (65e-9, 77e-9), 80e-9, 92e-9, holds=True)
# VB_TEMP settles a few millivolts under its operating point once the tank swings, over microseconds;
# a tie's current, once the compensation gates have followed the tie, finds that level
TEMP_NODE = "vb_temp"
TEMP_TIE_STOP = 300e-9
TEMP_TIE_WINDOW = (220e-9, 300e-9)
TEMP_TIE_STEP = 3e-3
WAVES = ["ref", "p0", "tp", "tn", "vctrl", "i_vdd", "lockwin", "zero"]
FIT_WAVES = ["ref", "fb", "vctrl", "dev", "lockwin", "zero", "i_pump", "i_unit"]


def settle_holds(release, prefix="", nodes=SETTLE_NODES, levels=None):
    """Bench holds that keep each slow node at its own operating point while the tank starts.

    Each node is tied through SETTLE_OHM to a SETTLE_FARAD capacitor, which the operating point
    charges to the node's own level; the tie opens over 1 ns at release. The charge that the
    starting tank displaces goes into the capacitor instead of leaving the node to recover
    through its own resistance over hundreds of nanoseconds. A node given in levels is tied to
    that voltage instead.
    """
    if not release > 0:
        raise MeasureError("settle_holds: the release must come after the start")
    levels = dict(levels or {})
    if set(levels) - set(nodes):
        raise MeasureError(f"settle_holds: no hold for {sorted(set(levels) - set(nodes))}")
    gate = (f"(time < {release:.6e} ? 1 : (time > {release + 1e-9:.6e} ? 0 : "
            f"({release + 1e-9:.6e} - time) / 1e-9))")
    lines = ["* bench holds of the slow bias nodes while the tank starts"]
    for index, node in enumerate(nodes):
        net = prefix + node
        held = f"{levels[node]:.6f}" if node in levels else f"v(settle{index})"
        lines.append(f"bsettle{index} {net} {'0' if node in levels else f'settle{index}'} "
                     f"i={{(v({net}) - {held}) / {SETTLE_OHM} * {gate}}}")
        if node not in levels:
            lines.append(f"csettle{index} settle{index} 0 {SETTLE_FARAD:.3e}")
    return "\n".join(lines) + "\n"


def null_level(levels, currents):
    """The level at which a tie would carry no current, on the line through two (level, current)
    points. The current is the one that leaves the node through the tie, so it falls as the tie
    lifts the node against its own output resistance."""
    (low, high), (at_low, at_high) = levels, currents
    if not np.all(np.isfinite([low, high, at_low, at_high])) or low == high:
        raise MeasureError("null_level: need two distinct finite levels and currents")
    slope = (at_high - at_low) / (high - low)
    if not slope < 0:
        raise MeasureError("null_level: the tie's current does not fall as its level rises")
    return low - at_low / slope


def code_bits(band, trim):
    params = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    params.update({f"t{bit}": (trim >> bit) & 1 for bit in range(3)})
    return params


def cycle_counts(tank_edges, divider_edges):
    """Oscillator rising edges between each pair of consecutive divider edges."""
    tank_edges = np.asarray(tank_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise MeasureError("cycle_counts: fewer than two divider edges")
    if not (np.all(np.isfinite(tank_edges)) and np.all(np.isfinite(divider_edges))) \
            or np.any(np.diff(tank_edges) <= 0) or np.any(np.diff(divider_edges) <= 0):
        raise MeasureError("cycle_counts: edges must be finite and rising in time")
    if tank_edges.size == 0 or tank_edges[0] > divider_edges[0] or tank_edges[-1] < divider_edges[-1]:
        raise MeasureError("cycle_counts: oscillator edges do not span the divider edges")
    positions = np.searchsorted(tank_edges, divider_edges)
    return np.diff(positions)


def count_error(tank_edges, divider_edges, ratio=N):
    """Largest difference from the ratio of the per-cycle oscillator counts."""
    counts = cycle_counts(tank_edges, divider_edges)
    return int(np.max(np.abs(counts - ratio)))


def corrects(errors, vctrl_before, vctrl_after, cycles=10):
    """True when a phase error is being removed: VCTRL moves the right way at
    the first comparison, and the error bends toward zero over the cycles.

    errors are reference minus feedback edge times, less the locked error;
    positive means the divider leads, so the oscillator must slow down and
    VCTRL must fall (frequency rises with VCTRL). The bend (mean second
    difference) is used rather than the size, because after a reversal the
    error keeps moving the old way for a cycle or two.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or cycles < 3:
        raise MeasureError(f"corrects: {errors.size} cycles, need {max(cycles, 3)}")
    if not (np.all(np.isfinite(errors[:cycles])) and np.isfinite(vctrl_before)
            and np.isfinite(vctrl_after)):
        raise MeasureError("corrects: non-finite error or VCTRL")
    if errors[0] == 0:
        raise MeasureError("corrects: no start error to correct")
    moved = vctrl_after - vctrl_before
    right_way = (moved < 0) if errors[0] > 0 else (moved > 0)
    bend = float(np.mean(np.diff(errors[:cycles], 2)))
    return bool(right_way and bend * errors[0] < 0)


def step_error_pct(measured, predicted, step, last=20):
    """Largest cycle-by-cycle difference, each sequence less its own locked
    value (median of its last cycles), as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    cycles = min(measured.size, predicted.size)
    if cycles < last or step == 0:
        raise MeasureError("step_error_pct: too few cycles or no step")
    measured = measured[:cycles] - np.median(measured[cycles - last:cycles])
    predicted = predicted[:cycles] - np.median(predicted[cycles - last:cycles])
    return float(100.0 * np.max(np.abs(measured - predicted)) / abs(step))


def feedback_source(table, ratio=N, per_line=6):
    """B source that drives FB with a divided wave's table (stage_div.PeriodTable) against the
    fitted phase, f_nom * time + v(dev) oscillator cycles, folded into the table's one period."""
    cycles = np.asarray(table.cycles, dtype=float)
    volts = np.asarray(table.volts, dtype=float)
    if cycles.ndim != 1 or cycles.shape != volts.shape or cycles.size < 4:
        raise MeasureError("feedback_source: the table needs at least four points")
    if not (np.all(np.isfinite(cycles)) and np.all(np.isfinite(volts))) or np.any(np.diff(cycles) <= 0):
        raise MeasureError("feedback_source: the table's cycles must be finite and rising")
    if abs(cycles[-1] - cycles[0] - ratio) > 1e-9 or volts[-1] != volts[0]:
        raise MeasureError(f"feedback_source: the table is not one period of {ratio} cycles")
    phase = "(time*{f_nom} + v(dev))"
    pairs = [f"{cycle:.9g}, {volt:.6g}" for cycle, volt in zip(cycles, volts)]
    lines = ["* the divider's own P0 over one period, against the fitted phase",
             f"bdiv fb 0 v=pwl({phase} - {ratio}*floor(({phase} - ({cycles[0]:.9g}))/{ratio}),"]
    for first in range(0, len(pairs), per_line):
        ending = "," if first + per_line < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[first:first + per_line]) + ending)
    return "\n".join(lines) + "\n"


def ripple_harmonics(time, vctrl, tank_edges, anchor, cycles=N, orders=RIPPLE_ORDERS, points=256):
    """VCTRL's ripple at harmonics of the tank over the whole tank cycles before anchor, as
    {order: (amplitude, phase)} with v = sum of amplitude * cos(2 pi order psi + phase), where
    psi counts tank cycles from anchor (P0's rise). A straight line is fitted with the
    harmonics, since VCTRL drifts while the pump is idle."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    tank_edges = np.asarray(tank_edges, dtype=float)
    if time.shape != vctrl.shape or time.size < 2 or not np.all(np.isfinite(vctrl)):
        raise MeasureError("ripple_harmonics: garbled VCTRL waveform")
    if tank_edges.size < 2 or not np.all(np.isfinite(tank_edges)) or np.any(np.diff(tank_edges) <= 0):
        raise MeasureError("ripple_harmonics: tank edges must be finite and rising")
    count = np.arange(tank_edges.size, dtype=float)
    if not tank_edges[0] <= anchor <= tank_edges[-1]:
        raise MeasureError("ripple_harmonics: the anchor lies outside the tank's edges")
    at_anchor = float(np.interp(anchor, tank_edges, count))
    last = int(np.floor(at_anchor))
    first = last - cycles
    if first < 0 or tank_edges[first] < time[0] or tank_edges[last] > time[-1]:
        raise MeasureError(f"ripple_harmonics: fewer than {cycles} tank cycles before the anchor")

    grid = np.arange(cycles * points) / points + first
    volts = np.interp(np.interp(grid, count, tank_edges), time, vctrl)
    psi = grid - at_anchor
    columns = [np.ones_like(psi), psi]
    for order in orders:
        columns += [np.cos(2 * np.pi * order * psi), np.sin(2 * np.pi * order * psi)]
    solution = np.linalg.lstsq(np.column_stack(columns), volts, rcond=None)[0]
    found = {}
    for index, order in enumerate(orders):
        term = complex(solution[2 + 2 * index], -solution[3 + 2 * index])
        found[order] = (float(abs(term)), float(np.angle(term)))
    return found


def ripple_source(harmonics):
    """The ripple between the fitted deck's filter node and its pump output, against the fitted
    oscillator's phase, which passes a multiple of 24 where FB rises."""
    if not harmonics:
        return "vripple ripple vctrl 0\n"
    phase = "(time*{f_nom} + v(dev))"
    terms = []
    for order, (amplitude, angle) in sorted(harmonics.items()):
        if not (np.isfinite(amplitude) and np.isfinite(angle)) or amplitude < 0:
            raise MeasureError(f"ripple_source: harmonic {order} is not a finite amplitude and phase")
        terms.append(f"{amplitude:.6e}*cos({2 * np.pi * order:.12g}*{phase} + ({angle:.9g}))")
    return "bripple ripple vctrl v=" + "\n+ + ".join(terms) + "\n"


def reference_source(edges, ramp=50e-12, period=1 / FREF):
    """PWL reference with rising mid-points at the given times and 50 % duty."""
    if len(edges) == 0:
        return "vref refs 0 0\n"
    edges = np.asarray(edges, dtype=float)
    if np.any(np.diff(edges) < period / 2) or edges[0] < ramp:
        raise MeasureError("reference_source: edges too close together or too early")
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + period / 2
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, 1.0),
                   (fall - ramp / 2, 1.0), (fall + ramp / 2, 0.0)]
    lines = ["vref refs 0 pwl("]
    lines += [f"+ {time:.6e} {{{level}*vdd}}" for time, level in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def reference_delay(measured, programmed, spread=0.5e-12):
    """Mean delay of the reference's crossings at the detector after their programmed edges, which
    must all lie within spread of it."""
    measured = np.asarray(measured, dtype=float)
    programmed = np.asarray(programmed, dtype=float)
    if measured.ndim != 1 or measured.shape != programmed.shape or measured.size == 0:
        raise MeasureError(f"reference_delay: {measured.size} crossings for {programmed.size} edges")
    delays = measured - programmed
    if not np.all(np.isfinite(delays)):
        raise MeasureError("reference_delay: non-finite edge")
    mean = float(np.mean(delays))
    if np.max(np.abs(delays - mean)) > spread:
        raise MeasureError("reference_delay: the crossings do not follow the programmed edges")
    return mean


def reference_edges(first, steps, cycles, period=1 / FREF):
    """Reference edges from first, with phase steps {cycle: shift} applied from that cycle on."""
    shift = np.zeros(cycles)
    for cycle, size in steps.items():
        shift[cycle:] += size
    return first + np.arange(cycles) * period + shift


def run_with_reference(corner, deck, name, params, edges, waves, extra=""):
    """Run a loop deck with the given reference edges and read its waveforms."""
    workdir = Path(corner.workdir)
    (workdir / "ref_source.inc").write_text(reference_source(edges))
    wave = workdir / "loop_wave.txt"
    if wave.exists():
        wave.unlink()
    corner.run(deck, name, params, extra)
    if not wave.exists():
        raise MeasureError(f"{name}: no waveform written")
    kept = workdir / f"{name}.txt"
    wave.replace(kept)
    return measure.read_wrdata(kept, waves)


def held_edge(times, hold):
    """First edge after the start hold."""
    later = np.asarray(times, dtype=float)
    later = later[later > hold]
    if later.size < 1:
        raise MeasureError("no divider edge after the start hold")
    return float(later[0])


def next_setting(history, kvco, target=F_TARGET):
    """VCTRL for the next pre-run: one run corrects by kvco, two runs at
    different VCTRL by the deck's own slope between them."""
    if not history:
        raise MeasureError("next_setting: no run to correct from")
    v_last, f_last = history[-1]
    earlier = [item for item in history[:-1] if abs(item[0] - v_last) > 1e-7]
    slope = kvco
    if earlier:
        v_other, f_other = earlier[-1]
        slope = (f_last - f_other) / (v_last - v_other)
        if slope * kvco <= 0:
            raise MeasureError("next_setting: the deck's frequency moves against kvco")
    return v_last + (target - f_last) / slope


class HeldTank:
    """The loop deck's oscillator, buffers and divide-by-2 held at one VCTRL, without the counter,
    detector and pump, which do not reach the held tank."""

    def __init__(self, corner, band, deck=BENCHES / "osc_creep.sp", start=PLAIN):
        self.corner = corner
        self.band = band
        self.deck = deck
        self.start = start
        self.hold_at({})
        self.runs = 0

    def hold_at(self, levels):
        """The start's holds, with the nodes in levels tied to those voltages."""
        self.extra = settle_holds(self.start.release, levels=levels) if self.start.holds else ""

    def temp_level(self, v_start):
        """VB_TEMP's level under the tank's swing, with the other slow nodes held throughout.

        VB_TEMP is tied through a sense source first to a large capacitor, which keeps it at its
        operating point, then to a source TEMP_TIE_STEP lower; the tie's mean current over
        TEMP_TIE_WINDOW at the two levels gives the level at which it would carry none."""
        others = tuple(node for node in SETTLE_NODES if node != TEMP_NODE)
        holds = settle_holds(2 * TEMP_TIE_STOP, nodes=others)
        text = Path(self.deck).read_text()
        output = "wrdata osc_creep_wave.txt v(tp) v(tn) v(vctrl)"
        if output not in text:
            raise MeasureError("temp_level: the creep deck's output line has changed")
        text = text.replace(output, f"wrdata osc_creep_wave.txt v(tp) v(tn) v({TEMP_NODE}) i(vtemp_tie)")
        points = []
        for index, tie in enumerate(("ctie tie 0 10n", None)):
            if tie is None:
                tie = f"vtie_level tie 0 dc {points[0][0] - TEMP_TIE_STEP:.6f}"
            wave_path = Path(self.corner.workdir) / "osc_creep_wave.txt"
            wave_path.unlink(missing_ok=True)
            self.corner.run(text, f"temp_tie{index}",
                            {"band": self.band, "tmax": f"{T_MAX:.3e}", "v_start": f"{v_start:.6f}",
                             "t_stop": f"{TEMP_TIE_STOP:.6e}", "t_release": f"{self.start.release:.6e}"},
                            holds + f"vtemp_tie {TEMP_NODE} tie 0\n{tie}\n")
            wave = measure.read_wrdata(wave_path, ["tp", "tn", "level", "tie"])
            edges = measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])
            points.append(tuple(float(measure.cycle_means(wave["time"], wave[name], edges,
                                                          [TEMP_TIE_WINDOW])[0])
                                for name in ("level", "tie")))
        (high, at_high), (low, at_low) = points
        return null_level((low, high), (at_low, at_high))

    def edges(self, v_start, t_stop):
        """Differential zero crossings of the tank held at v_start from the loop deck's start."""
        workdir = Path(self.corner.workdir)
        wave_path = workdir / "osc_creep_wave.txt"
        wave_path.unlink(missing_ok=True)
        self.corner.run(self.deck, f"held_tank{self.runs}",
                        {"band": self.band, "tmax": f"{T_MAX:.3e}", "v_start": f"{v_start:.6f}",
                         "t_stop": f"{t_stop:.6e}", "t_release": f"{self.start.release:.6e}"},
                        self.extra)
        self.runs += 1
        wave = measure.read_wrdata(wave_path, ["tp", "tn", "vctrl"])
        return measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])

    def near_target(self, v_start, kvco, limit_hz, attempts=3):
        """VCTRL at which the held tank runs within limit_hz of the target, or the last try."""
        history = []
        v_run = v_start
        for attempt in range(attempts):
            window = self.start.freq_window
            freq = measure.frequency(self.edges(v_run, window[1] + 1e-9), *window)
            history.append((v_run, freq))
            if abs(freq - F_TARGET) < limit_hz or attempt == attempts - 1:
                break
            v_run = next_setting(history, kvco)
        return v_run


class LoopDeck:
    """One corner's whole-transistor loop deck and its runs. With the SETTLED start the deck holds
    the slow nodes of the tank and its bias at their operating points until the control voltage's
    release (settle_holds), so that the tank has mostly stopped creeping when the detector starts."""

    def __init__(self, corner, band, trim, deck=BENCHES / "loop.sp", waves=WAVES, start=PLAIN):
        self.corner = corner
        self.band = band
        self.trim = trim
        self.deck = deck
        self.waves = waves
        self.vdd = corner.vdd
        self.start = start
        self.hold_at({})

    def hold_at(self, levels):
        """The start's holds, with the nodes in levels tied to those voltages."""
        self.extra = settle_holds(self.start.release, "xpll.", levels=levels) if self.start.holds else ""

    def run(self, name, v_start, v_zero, t_stop, t_en=None, edges=()):
        never = 2 * t_stop + 1e-6
        params = code_bits(self.band, self.trim)
        params.update(v_start=f"{v_start:.6f}", t_stop=f"{t_stop:.6e}", t_max=f"{T_MAX:.3e}",
                      t_en=f"{(t_en or never):.6e}", t_release=f"{self.start.release:.6e}")
        return run_with_reference(self.corner, self.deck, name, params, edges, self.waves, self.extra)

    def tank_edges(self, wave):
        return measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])

    def divider_edges(self, wave):
        return measure.crossings(wave["time"], wave["p0"], self.vdd / 2)

    def reference_edges(self, wave):
        return measure.crossings(wave["time"], wave["ref"], self.vdd / 2)

    def held(self, wave):
        """Frequency of the held oscillator and the first divider edge after the hold."""
        freq = measure.frequency(self.tank_edges(wave), *self.start.freq_window)
        return freq, held_edge(self.divider_edges(wave), self.start.enable_after)

    def prepare(self, v_start, kvco, prerun_limit_hz=50e3, attempts=3):
        """The held oscillator alone (HeldTank) first brings its frequency near the target.
        Pre-runs of the hold on the loop deck then confirm the frequency within the limit
        and give P0's first edge after the hold. The run itself uses the last pre-run's VCTRL
        unchanged, because a new VCTRL can move the dividers' start by whole tank cycles."""
        tank = HeldTank(self.corner, self.band, start=self.start)
        levels = {TEMP_NODE: tank.temp_level(v_start)} if self.start.holds else {}
        tank.hold_at(levels)
        self.hold_at(levels)
        v_run = tank.near_target(v_start, kvco, prerun_limit_hz / 2, attempts)

        history = []
        for attempt in range(attempts):
            prerun = self.run(f"prerun{attempt}", v_run, v_run, self.start.prerun_stop)
            freq, edge = self.held(prerun)
            history.append((v_run, freq))
            if abs(freq - F_TARGET) < prerun_limit_hz or attempt == attempts - 1:
                break
            v_run = next_setting(history, kvco)
        return {"tank": tank, "levels": levels, "v_run": v_run, "runs": len(history),
                "freq": freq, "edge": edge, "prerun": prerun}

    def ripple(self, prepared):
        """VCTRL's ripple in the last pre-run against the tank's phase from P0's first rise."""
        prerun = prepared["prerun"]
        return ripple_harmonics(prerun["time"], prerun["vctrl"], self.tank_edges(prerun),
                                prepared["edge"])

    def locked_run(self, name, v_start, kvco, offset, steps, cycles, prepared=None):
        """A run started in lock with the reference START_ERROR late about the
        locked error (offset), then moved by steps {cycle: shift}, from prepare's pre-runs
        (made here unless given).

        The held oscillator, run as long as the run, records how the tank creeps while its
        bias settles; the model takes that creep.

        The record holds what the model of the run starts from, all of it from the held
        oscillator and the last pre-run, which is the same deck as the run until the detector
        is enabled: the programmed reference edges, P0's first edge, the held frequency, the
        pre-run's waves and the held oscillator's edges. The run itself gives only its errors.
        """
        if prepared is None:
            prepared = self.prepare(v_start, kvco)
        v_run, edge, tank = prepared["v_run"], prepared["edge"], prepared["tank"]
        long_stop = (self.start.enable_after + (cycles + 1.5) / FREF + abs(offset) + START_ERROR
                     + sum(abs(shift) for shift in steps.values()) + 1e-9)
        held_edges = tank.edges(v_run, long_stop)

        reference = reference_edges(edge + offset + START_ERROR, steps, cycles)
        wave = self.run(name, v_run, v_run, reference[-1] + 0.5 / FREF, t_en=edge - 5e-9,
                        edges=reference)
        _, edge_run = self.held(wave)
        if abs(edge_run - edge) > 1e-12:
            raise MeasureError(f"{name}: P0 started {(edge_run - edge) * 1e12:.1f} ps off its pre-run")
        errors = measure.pair_edges(self.reference_edges(wave), self.divider_edges(wave))
        if errors.size != cycles:
            raise MeasureError(f"{name}: {errors.size} errors for {cycles} reference edges")
        record = {"prerun_freq_error_khz": (prepared["freq"] - F_TARGET) / 1e3, "v_start": v_run,
                  "t_edge_s": edge, "runs": prepared["runs"] + 1, "held_freq_hz": prepared["freq"],
                  "reference_s": reference, "prerun": prepared["prerun"],
                  "freq_window": self.start.freq_window, "held_tank_edges": held_edges,
                  "hold_levels": prepared["levels"]}
        return record, wave, errors

    def settle(self, v_start, kvco, cycles, offset=0.0, prepared=None):
        """The whole settling run from 20 ps off the locked error (offset), followed
        by phase steps of -20 ps and +20 ps started in lock."""
        steps = {cycles: -START_ERROR, cycles + STEP_CYCLES: +START_ERROR}
        record, wave, errors = self.locked_run("settle", v_start, kvco, offset, steps,
                                               cycles + 2 * STEP_CYCLES, prepared)
        return record, wave, errors, steps

    def ten_cycles(self, v_start, kvco, offset=0.0, prepared=None):
        """Ten reference cycles started in lock: 20 ps late for five, then 20 ps early,
        both about the locked error (offset)."""
        half = STEP_CYCLES // 2
        record, wave, errors = self.locked_run("ten_cycles", v_start, kvco, offset,
                                               {half: -2 * START_ERROR}, STEP_CYCLES, prepared)
        return record, wave, errors, half


def drift_shift(tank_edges, held_hz, times, nominal_hz=F_TARGET):
    """Reference shift that stands for the held tank's creep: the tank cycles run from
    times[0] to each time beyond those of a tank held at held_hz, over the nominal
    frequency. Positive when the tank runs fast, as a late reference would read."""
    tank_edges = np.asarray(tank_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if tank_edges.size < 3 or np.any(np.diff(tank_edges) <= 0) or not np.all(np.isfinite(tank_edges)):
        raise MeasureError("drift_shift: tank edges must be finite and rising")
    if times.size == 0 or not np.all(np.isfinite(times)) or not held_hz > 0:
        raise MeasureError("drift_shift: no times or no held frequency")
    if times.min() < tank_edges[0] or times.max() > tank_edges[-1]:
        raise MeasureError("drift_shift: the held run does not cover the times")
    count = np.interp(times, tank_edges, np.arange(tank_edges.size, dtype=float))
    extra = (count - count[0]) - held_hz * (times - times[0])
    return extra / nominal_hz


def fit_polynomial(volts, freqs, centre):
    """Cubic f(V) about centre, as (f0, k1, k2, k3), for the fitted oscillator."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 4:
        raise MeasureError("fit_polynomial: need at least four points")
    k3, k2, k1, f0 = np.polyfit(volts - centre, freqs, 3)
    return f0, k1, k2, k3


def cycle_charges(time, current, edges, before=2e-9, after=8e-9):
    """Charge of current over [edge - before, edge + after] for every edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("cycle_charges: garbled current waveform")
    charges = []
    for edge in edges:
        begin, end = edge - before, edge + after
        if begin < time[0] or end > time[-1]:
            raise MeasureError("cycle_charges: window runs past the waveform")
        inside = (time > begin) & (time < end)
        grid = np.concatenate(([begin], time[inside], [end]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def zero_charge(errors, charges):
    """Phase error at which the pump's net charge per cycle is zero, and the
    charge per unit error there (A), from a quadratic through the points.

    The charge bends where the other side of the pump takes over, so a straight
    line through every point first finds the side of zero error that lock is
    on, and the quadratic takes only the points on that side. The crossing must
    lie on that side and inside the probed errors.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise MeasureError("zero_charge: errors and charges must be equal-length vectors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("zero_charge: non-finite error or charge")
    if np.unique(errors.round(15)).size < 3:
        raise MeasureError("zero_charge: need at least three distinct errors")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope >= 0:
        raise MeasureError("zero_charge: charge does not fall with the error")
    guess = -intercept / slope
    keep = errors * guess > 0
    if np.unique(errors[keep].round(15)).size < 3:
        # lock within the probe's step of zero error: both sides of the pump act there, and
        # the matched detector keeps them within a few percent, so one straight line serves
        keep = np.ones(errors.size, dtype=bool)
        curve = np.polynomial.Polynomial.fit(errors, charges, 1)
    else:
        curve = np.polynomial.Polynomial.fit(errors[keep], charges[keep], 2)

    # newton from the straight line's crossing, since a nearly straight quadratic has one
    # root far outside and loses the other to rounding in the companion matrix
    crossing = guess
    for _ in range(50):
        slope_there = float(curve.deriv()(crossing))
        if slope_there == 0:
            break
        crossing -= float(curve(crossing)) / slope_there
    if not (abs(float(curve(crossing))) < 1e-21 and errors.min() <= crossing <= errors.max()):
        raise MeasureError("zero_charge: no single zero of the charge inside the probe")
    gain = -float(curve.deriv()(crossing))
    if gain <= 0:
        raise MeasureError("zero_charge: charge does not fall with the error")
    spread = float(np.max(np.abs(charges[keep] - curve(errors[keep]))))
    return crossing, gain, spread


def pump_memory(samples, lag, highpass):
    """The pump's memory of VCTRL before each pulse: VCTRL of the cycle before,
    lagged by lag and less its own slow part (time constant highpass), both in
    reference periods. The same update as the loop model's, one a pulse."""
    samples = np.asarray(samples, dtype=float)
    follow = 1.0 - np.exp(-1.0 / lag) if lag > 0 else 1.0
    drain = 1.0 - np.exp(-1.0 / highpass) if np.isfinite(highpass) else 0.0
    lagged = slow = samples[0]
    memory = np.zeros(samples.size)
    for cycle in range(1, samples.size):
        lagged, slow = lagged + (samples[cycle - 1] - lagged) * follow, slow + (lagged - slow) * drain
        memory[cycle] = lagged - slow
    return memory


def pump_response(errors, charges, samples, period=1 / FREF):
    """Locked error, charge gain and memory of detector and pump from an open-loop run.

    Each cycle's charge is taken as gain times (locked error - error) plus
    slope times the pump's memory of VCTRL (pump_memory). For each lag and
    high-pass on a grid the rest is a linear fit, and the best fit is kept.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if not errors.shape == charges.shape == samples.shape or errors.ndim != 1:
        raise MeasureError("pump_response: errors, charges and VCTRL must be equal-length vectors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.all(np.isfinite(samples))):
        raise MeasureError("pump_response: non-finite error, charge or VCTRL")
    if errors.size < 8 or np.unique(errors.round(13)).size < 3:
        raise MeasureError("pump_response: need eight cycles and three distinct errors")
    best = None
    for lag in MEMORY_LAGS:
        for highpass in MEMORY_HIGHPASS:
            memory = pump_memory(samples, lag / period, highpass / period)
            basis = np.column_stack([errors, np.ones(errors.size), memory])
            solution, *_ = np.linalg.lstsq(basis, charges, rcond=None)
            spread = float(np.sqrt(np.mean((basis @ solution - charges) ** 2)))
            if best is None or spread < best[0]:
                best = (spread, solution, lag, highpass)
    spread, (rise, intercept, slope), lag, highpass = best
    if rise >= 0:
        raise MeasureError("pump_response: charge does not fall with the error")
    return {"error_s": float(-intercept / rise), "gain_a": float(-rise), "slope_f": float(slope),
            "lag_s": lag, "highpass_s": highpass, "spread_c": spread}


def mean_before(wave, first, names=("vctrl", "zero"), span=9e-9, gap=0.5e-9):
    """Means over [first - gap - span, first - gap] of the named waves. VCTRL carries
    the tank's ripple, several millivolts at 2.4 GHz, so a single sample will not do."""
    time = wave["time"]
    inside = (time > first - gap - span) & (time < first - gap)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("mean_before: too few samples before the first comparison")
    spread = time[inside][-1] - time[inside][0]
    return tuple(float(np.trapezoid(wave[name][inside], time[inside]) / spread) for name in names)


class FitDeck:
    """Runs with the oscillator and dividers fitted to their benches."""

    def __init__(self, corner, band, trim, p0, deck=BENCHES / "loop_fit.sp", waves=FIT_WAVES,
                 ripple=None):
        self.corner = corner
        self.band = band
        self.trim = trim
        self.source = feedback_source(p0)
        self.ripple = ripple_source(ripple)
        self.deck = deck
        self.waves = waves

    def run(self, name, poly, centre, cnode, v_lock, reference, t_release, tail=0.5 / FREF):
        f0, k1, k2, k3 = poly
        params = code_bits(self.band, self.trim)
        params.update(v_start=f"{v_lock:.6f}", v_zero=f"{v_lock:.6f}",
                      t_en=f"{reference[0] - 5e-9:.6e}", t_release=f"{t_release:.6e}",
                      t_stop=f"{reference[-1] + tail:.6e}", f_nom=f"{F_TARGET:.6e}",
                      f0=f"{f0:.9e}", k1=f"{k1:.9e}", k2=f"{k2:.9e}", k3=f"{k3:.9e}",
                      v0=f"{centre:.6f}", cnode=f"{cnode:.6e}")
        (Path(self.corner.workdir) / "fb_source.inc").write_text(self.source)
        (Path(self.corner.workdir) / "ripple_source.inc").write_text(self.ripple)
        data = run_with_reference(self.corner, self.deck, name, params, reference, self.waves)
        vdd = self.corner.vdd
        edges = measure.crossings(data["time"], data["ref"], vdd / 2)
        feedback = measure.crossings(data["time"], data["fb"], vdd / 2)
        if edges.size != len(reference):
            raise MeasureError(f"{name}: {edges.size} reference edges of {len(reference)}")
        return data, edges, feedback

    def held_probe(self, centre, cnode, v_lock, guess):
        """Open loop, VCTRL held at the fitted lock: the pump's charge per cycle at
        set phase errors about guess gives a first locked error."""
        # each error is held for HELD_REPEAT cycles and only the last is read, since the
        # pump's dump node carries a little charge from one cycle's pulse into the next
        steps = np.repeat(np.concatenate(([0.0], HELD_ERRORS)), HELD_REPEAT)
        reference = FIT_START + guess + steps + np.arange(steps.size) / FREF
        data, edges, feedback = self.run("fit_held", (F_TARGET, 0.0, 0.0, 0.0), centre, cnode,
                                         v_lock, reference, 2 * reference[-1], tail=0.9 / FREF)
        errors = measure.pair_edges(edges, feedback)
        charges = cycle_charges(data["time"], data["i_pump"], edges, 2e-9, 8e-9)
        read = np.arange(2 * HELD_REPEAT - 1, steps.size, HELD_REPEAT)
        locked, gain, spread = zero_charge(errors[read], charges[read])
        return {"error_s": locked, "gain_a": gain, "spread_c": spread}

    def pump_probe(self, centre, cnode, v_lock, guess, name="fit_pump"):
        """Open loop about guess: VCTRL free on the filter, the fitted oscillator
        held at the target so that the feedback edges keep their times. Single
        cycles of +-20 ps and +-10 ps among cycles at guess show the pump's charge
        gain, its locked error and its memory of VCTRL (pump_response). The guess
        must be near lock, since the charge also follows a slow drift of VCTRL
        that the memory does not hold. The reference's own delay from its programmed edges to
        the detector's input (50 Ohm into REF) is the same in every deck that drives REF so."""
        steps = np.asarray(PUMP_PROBE)
        reference = FIT_START + guess + steps + np.arange(steps.size) / FREF
        data, edges, feedback = self.run(name, (F_TARGET, 0.0, 0.0, 0.0), centre, cnode,
                                         v_lock, reference, FIT_START - 20e-9, tail=0.9 / FREF)
        errors = measure.pair_edges(edges, feedback)
        charges = cycle_charges(data["time"], data["i_pump"], edges, 2e-9, 8e-9)
        samples = np.interp(edges - 0.1e-9, data["time"], data["vctrl"])
        skip = 2
        result = pump_response(errors[skip:], charges[skip:], samples[skip:])
        quiet = data["time"] < FIT_START - 25e-9
        result["unit_a"] = float(np.mean(data["i_unit"][quiet]))
        result["reference_delay_s"] = reference_delay(edges, reference)
        return result

    def settle(self, poly, centre, cnode, v_lock, cycles, offset=0.0, name="fit_settle",
               error=START_ERROR):
        """Closed loop from error off the locked error (offset); the phase errors and
        VCTRL and the C1 node at the first comparison."""
        reference = FIT_START + offset + error + np.arange(cycles) / FREF
        data, edges, feedback = self.run(name, poly, centre, cnode, v_lock, reference,
                                         FIT_START - 20e-9)
        errors = measure.pair_edges(edges, feedback)
        vctrl, zero = mean_before(data, min(edges[0], edges[0] - errors[0]))
        return data, errors, {"vctrl": vctrl, "zero": zero}
