"""The closed loop at a corner: pre-runs, the settling run, and the runs started in lock."""

from pathlib import Path

import numpy as np

from benches import measure
from benches.measure import MeasureError

BENCHES = Path(__file__).resolve().parent
FREF = 100e6
N = 24
F_TARGET = N * FREF
T_MAX = 8.3e-12
START_ERROR = 20e-12
ENABLE_AFTER = 100e-9
PRERUN_STOP = 112e-9
FREQ_WINDOW = (40e-9, 110e-9)
STEP_CYCLES = 10
RELEASE = 80e-9
WAVES = ["ref", "p0", "tp", "tn", "vctrl", "i_vdd", "lockwin"]
FIT_WAVES = ["ref", "fb", "vctrl", "dev", "lockwin"]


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


def reference_edges(first, steps, cycles, period=1 / FREF):
    """Reference edges from first, with phase steps {cycle: shift} applied from that cycle on."""
    shift = np.zeros(cycles)
    for cycle, size in steps.items():
        shift[cycle:] += size
    return first + np.arange(cycles) * period + shift


def run_with_reference(corner, deck, name, params, edges, waves):
    """Run a loop deck with the given reference edges and read its waveforms."""
    workdir = Path(corner.workdir)
    (workdir / "ref_source.inc").write_text(reference_source(edges))
    wave = workdir / "loop_wave.txt"
    if wave.exists():
        wave.unlink()
    corner.run(deck, name, params)
    if not wave.exists():
        raise MeasureError(f"{name}: no waveform written")
    kept = workdir / f"{name}.txt"
    wave.replace(kept)
    return measure.read_wrdata(kept, waves)


class LoopDeck:
    """One corner's whole-transistor loop deck and its runs."""

    def __init__(self, corner, band, trim, deck=BENCHES / "loop.sp", waves=WAVES):
        self.corner = corner
        self.band = band
        self.trim = trim
        self.deck = deck
        self.waves = waves
        self.vdd = corner.vdd

    def run(self, name, v_start, v_zero, t_stop, t_en=None, edges=()):
        never = 2 * t_stop + 1e-6
        params = code_bits(self.band, self.trim)
        params.update(v_start=f"{v_start:.6f}", t_stop=f"{t_stop:.6e}", t_max=f"{T_MAX:.3e}",
                      t_en=f"{(t_en or never):.6e}", t_release=f"{RELEASE:.6e}")
        return run_with_reference(self.corner, self.deck, name, params, edges, self.waves)

    def tank_edges(self, wave):
        return measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])

    def divider_edges(self, wave):
        return measure.crossings(wave["time"], wave["p0"], self.vdd / 2)

    def reference_edges(self, wave):
        return measure.crossings(wave["time"], wave["ref"], self.vdd / 2)

    def prerun(self, name, v_start, v_zero):
        wave = self.run(name, v_start, v_zero, PRERUN_STOP)
        freq = measure.frequency(self.tank_edges(wave), *FREQ_WINDOW)
        return wave, freq

    def tune(self, v_start, v_zero, kvco, prerun_limit_hz=50e3, attempts=3):
        """Pre-runs that bring the held oscillator to the target frequency, and the
        first divider edge after the start hold."""
        record = {}
        freq = None
        for attempt in range(attempts):
            wave, freq = self.prerun(f"prerun{attempt}", v_start, v_zero)
            record[f"prerun{attempt}_freq_hz"] = freq
            if abs(freq - F_TARGET) < prerun_limit_hz or attempt == attempts - 1:
                break
            shift = (F_TARGET - freq) / kvco
            v_start += shift
            v_zero += shift
        record["prerun_freq_error_khz"] = (freq - F_TARGET) / 1e3
        record["v_start"] = v_start
        record["v_zero"] = v_zero

        edges = self.divider_edges(wave)
        later = edges[edges > ENABLE_AFTER]
        if later.size < 1:
            raise MeasureError("prerun: no divider edge after the start hold")
        t_edge = later[0]
        record["t_edge_s"] = t_edge
        return record

    def settle(self, v_start, v_zero, kvco, cycles, offset=0.0):
        """The whole settling run from 20 ps off the locked error (offset), followed
        by phase steps of -20 ps and +20 ps started in lock."""
        record = self.tune(v_start, v_zero, kvco)
        t_edge = record["t_edge_s"]
        v_start, v_zero = record["v_start"], record["v_zero"]
        steps = {cycles: -START_ERROR, cycles + STEP_CYCLES: +START_ERROR}
        total = cycles + 2 * STEP_CYCLES
        reference = reference_edges(t_edge + offset + START_ERROR, steps, total)
        wave = self.run("settle", v_start, v_zero, reference[-1] + 0.5 / FREF,
                        t_en=t_edge - 5e-9, edges=reference)
        return record, wave, steps

    def ten_cycles(self, v_start, v_zero, kvco, offset=0.0):
        """Ten reference cycles started in lock: 20 ps late for five, then 20 ps early,
        both about the locked error (offset)."""
        record = self.tune(v_start, v_zero, kvco)
        t_edge = record["t_edge_s"]
        half = STEP_CYCLES // 2
        reference = reference_edges(t_edge + offset + START_ERROR, {half: -2 * START_ERROR},
                                    STEP_CYCLES)
        wave = self.run("ten_cycles", record["v_start"], record["v_zero"],
                        reference[-1] + 0.5 / FREF, t_en=t_edge - 5e-9, edges=reference)
        return record, wave, half


def fit_polynomial(volts, freqs, centre):
    """Cubic f(V) about centre, as (f0, k1, k2, k3), for the fitted oscillator."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 4:
        raise MeasureError("fit_polynomial: need at least four points")
    k3, k2, k1, f0 = np.polyfit(volts - centre, freqs, 3)
    return f0, k1, k2, k3


class FitDeck:
    """Settling run with the oscillator and dividers fitted to their benches."""

    def __init__(self, corner, band, trim, deck=BENCHES / "loop_fit.sp"):
        self.corner = corner
        self.band = band
        self.trim = trim
        self.deck = deck

    def settle(self, poly, centre, cnode, v_lock, cycles, offset=0.0, start=100e-9,
               name="fit_settle", error=START_ERROR):
        f0, k1, k2, k3 = poly
        params = code_bits(self.band, self.trim)
        reference = start + offset + error + np.arange(cycles) / FREF
        params.update(v_start=f"{v_lock:.6f}", v_zero=f"{v_lock:.6f}", t_en=f"{start - 5e-9:.6e}",
                      t_stop=f"{reference[-1] + 0.5 / FREF:.6e}", f_nom=f"{F_TARGET:.6e}",
                      f0=f"{f0:.9e}", k1=f"{k1:.9e}", k2=f"{k2:.9e}", k3=f"{k3:.9e}",
                      v0=f"{centre:.6f}", cnode=f"{cnode:.6e}")
        data = run_with_reference(self.corner, self.deck, name, params, reference, FIT_WAVES)
        vdd = self.corner.vdd
        edges = measure.crossings(data["time"], data["ref"], vdd / 2)
        feedback = measure.crossings(data["time"], data["fb"], vdd / 2)
        return data, measure.pair_edges(edges, feedback)
