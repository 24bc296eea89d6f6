"""Detector, pump, filter and hold at one corner: run the decks and measure.

Pump currents are given for the 20 uA unit current that the bench feeds into
IUNIT, so they scale with the bias block's IUNIT at the same corner. The phase
error of the charge figures is the feedback edge minus the reference edge, so
a lagging feedback (UP) gives a positive error and a positive charge.
"""

import dataclasses
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure, stage_loop  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError, printed  # noqa: E402
from model import calibration  # noqa: E402

BENCHES = Path(__file__).resolve().parent
TAPS = {"lo": 10 / 36, "mid": 17 / 36, "hi": 24 / 36}
HOLDS = ("lo", "mid", "hi")
WINDOW = (0.35, 1.35)
BAND_HIGH = range(4)
TRIM = range(8)

# programmed feedback errors of the pump_pfd deck, one per reference cycle
CYCLE_ERRORS = [0, 0, 0, 100e-12, -100e-12, 50e-12, -50e-12, 20e-12, -20e-12, 10e-12, -10e-12,
                5e-12, -5e-12, 0, 3e-9, 0, -3e-9, 0, 200e-12, -200e-12, 0]
COINCIDENT_CYCLE = 2
LINEAR_CYCLES = range(2, 14)
LOCKWIN_CASES = {"late_3ns": 14, "early_3ns": 16, "late_0p2ns": 18, "early_0p2ns": 19}
ONE_SIDED_CYCLES = {"up": 14, "dn": 16}
CHARGE_WINDOW = (-4e-9, 6e-9)
CHARGE_SPAN = 51e-12
CHARGE_POINTS = {"m50ps": -50e-12, "m20ps": -20e-12, "m10ps": -10e-12, "m5ps": -5e-12, "0ps": 0.0,
                 "p5ps": 5e-12, "p10ps": 10e-12, "p20ps": 20e-12, "p50ps": 50e-12}
LOCKWIN_READ = 8e-9
QUIET_SPAN = (5e-9, 35e-9)
PFD_CODE = (2, 4)
BENCH_UNIT_A = 20e-6
LOAD_FREQUENCY = 10e6
HOLD_STEPS = [(2e-6, 4e-6), (4e-6, 6e-6), (6e-6, 8e-6)]
HOLD_SAMPLE = {"mid": 1.99e-6, "lo": 3.99e-6, "hi": 5.99e-6}
# the logic's steps from EN in the release deck: start and search with its pair at V_mid, the trim's
# V_lo and V_hi counts, release at V_mid and acquire; the kick is read over the first microsecond of
# acquire, and the settled pump's drift over the next 200 ns
ENABLE_AT = 10e-9
STEP_SPANS = {"t_lo": 5.56e-6, "t_hi": 2.9e-6, "t_release": 2.9e-6, "t_acquire": 3.5e-6}
KICK_SPAN = 1e-6
DRIFT_SPAN = 0.2e-6


def release_timing(old=False):
    """Step times of the release deck; the old timing enables the pump at acquire."""
    times = {"t_en": ENABLE_AT}
    at = ENABLE_AT
    for name, span in STEP_SPANS.items():
        at += span
        times[name] = at
    times["t_pump"] = times["t_acquire"] if old else times["t_release"]
    times["t_stop"] = times["t_acquire"] + KICK_SPAN + DRIFT_SPAN + 50e-9
    return times
PFD_WAVES = ["ref", "fb", "up", "dn", "upb", "dnb", "lockwin", "hold", "pfd", "cp",
             "ref_sample", "fb_sample", "error"]


def meas_values(log):
    """Every '.meas' result of a log, by name; a name may not repeat with another value."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"measurement {name} missing from the log")
    value = values[name]
    if not np.isfinite(value):
        raise MeasureError(f"measurement {name} is not finite")
    return value


def code_sweeps(log):
    """Pump sweeps per code from the pump deck's echo lines.

    Returns {(side, band_high, trim): (volts, amps)} with side 'up' or 'dn' and
    the current into VCTRL; every side and code must be present exactly once.
    """
    parts = {}
    pattern = re.compile(r'^"?code (up|dn) (\d+) (\d+) (volts|amps) ([^"]+)"?\s*$')
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        side, high, trim, kind, numbers = match.groups()
        try:
            values = np.array([float(word) for word in numbers.split()])
        except ValueError as error:
            raise MeasureError(f"garbled sweep line: {line[:80]}") from error
        key = (side, int(high), int(trim), kind)
        if key in parts:
            raise MeasureError(f"sweep {key} appears twice")
        parts[key] = values
    sweeps = {}
    for side in ("up", "dn"):
        for high in BAND_HIGH:
            for trim in TRIM:
                volts = parts.get((side, high, trim, "volts"))
                amps = parts.get((side, high, trim, "amps"))
                if volts is None or amps is None:
                    raise MeasureError(f"no {side} sweep for band high {high}, trim {trim}")
                if volts.size != amps.size or volts.size < 3 or np.any(np.diff(volts) <= 0):
                    raise MeasureError(f"bad {side} sweep for band high {high}, trim {trim}")
                sweeps[(side, high, trim)] = (volts, amps if side == "up" else -amps)
    return sweeps


def labelled_sweep(log, label, kinds=("volts", "amps")):
    """The vectors of one labelled sweep (idle, disabled), one per kind, in the order given."""
    found = {}
    pattern = re.compile(rf'^"?{label} ({"|".join(kinds)}) ([^"]+)"?\s*$')
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                found[match.group(1)] = np.array([float(word) for word in match.group(2).split()])
            except ValueError as error:
                raise MeasureError(f"{label} sweep garbled: {line[:80]}") from error
    if set(found) != set(kinds) or len({found[kind].size for kind in kinds}) != 1:
        raise MeasureError(f"{label} sweep missing or garbled")
    return tuple(found[kind] for kind in kinds)


def dump_offset(volts, dump, low=WINDOW[0], high=WINDOW[1]):
    """Largest |dump - VCTRL| over the control window, from the idle sweep.

    The source and sink nodes swing between the dump node and VCTRL at every pulse,
    so this offset times their capacitance returns to VCTRL as charge each cycle.
    """
    volts = np.asarray(volts, dtype=float)
    dump = np.asarray(dump, dtype=float)
    inside = (volts >= low - 1e-3) & (volts <= high + 1e-3)
    if volts.shape != dump.shape or np.count_nonzero(inside) < 3 or not np.all(np.isfinite(dump[inside])):
        raise MeasureError("dump_offset: the idle sweep does not cover the window")
    return float(np.max(np.abs(dump[inside] - volts[inside])))


def current_at(volts, amps, point):
    """Current at one VCTRL, interpolated inside the sweep only."""
    volts = np.asarray(volts, dtype=float)
    if not volts[0] - 1e-3 <= point <= volts[-1] + 1e-3:
        raise MeasureError(f"{point:.3f} V lies outside the sweep {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(point, volts, amps))


def window_figures(sweeps, low=WINDOW[0], high=WINDOW[1], count=21):
    """Worst UP/DN mismatch and worst departure from the mid-window value, in percent.

    Both are taken on an even grid from low to high, interpolated in each sweep.
    Mismatch is |up - dn| over their mean at every point and code. Flatness is
    |I(v) / I(mid) - 1| for either side.
    """
    mismatch = flatness = 0.0
    grid = np.linspace(low, high, count)
    middle = 0.5 * (low + high)
    codes = sorted({(high_code, trim) for _, high_code, trim in sweeps})
    if not codes:
        raise MeasureError("window_figures: no sweeps")
    for code in codes:
        if ("up",) + code not in sweeps or ("dn",) + code not in sweeps:
            raise MeasureError(f"window_figures: code {code} lacks a side")
        currents = {}
        for side in ("up", "dn"):
            volts, amps = sweeps[(side,) + code]
            currents[side] = np.array([current_at(volts, amps, point) for point in grid])
            centre = current_at(volts, amps, middle)
            if centre <= 0 or np.any(currents[side] <= 0):
                raise MeasureError("window_figures: current of the wrong sign")
            flatness = max(flatness, float(np.max(np.abs(currents[side] / centre - 1))))
        mean = 0.5 * (currents["up"] + currents["dn"])
        mismatch = max(mismatch, float(np.max(np.abs(currents["up"] - currents["dn"]) / mean)))
    return 100 * mismatch, 100 * flatness


def trim_steps(currents):
    """Largest trim step (percent of the current at that step) and the code 7 to code 0 span."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != 8 or np.any(currents <= 0):
        raise MeasureError("trim_steps: need eight positive currents")
    steps = np.diff(currents) / currents[:-1]
    return 100 * float(np.max(steps)), float(currents[-1] / currents[0]), bool(np.all(steps > 0))


def code_error(currents, scale=calibration.SCALE, weights=calibration.TRIM_WEIGHTS):
    """Largest departure, in percent, of any code's current per unit of its design gain from the
    mean over the codes, at each point.

    currents maps (band scale, trim) to the currents of that code at the same points. The design
    gain is the band scale times the trim weight that the trim rule assumes.
    """
    if not isinstance(currents, dict) or len(currents) < 2:
        raise MeasureError("code_error: needs the currents of at least two codes")
    rows = []
    for code, values in sorted(currents.items()):
        try:
            high, trim = code
        except (TypeError, ValueError):
            raise MeasureError(f"code_error: code {code!r} is not a band scale and trim") from None
        whole = all(isinstance(part, (int, np.integer)) and not isinstance(part, bool) for part in (high, trim))
        if not (whole and 0 <= high < len(scale) and 0 <= trim < len(weights)):
            raise MeasureError(f"code_error: code {code!r} is not a band scale and trim")
        design = scale[high] * weights[trim]
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasureError(f"code_error: code {code} has currents {values!r}")
        rows.append(values / design)
    if len({row.size for row in rows}) != 1:
        raise MeasureError("code_error: the codes have currents at different numbers of points")
    per_gain = np.array(rows)
    return 100 * float(np.max(np.abs(per_gain / per_gain.mean(axis=0) - 1)))


def cycle_charges(time, current, edges, window=CHARGE_WINDOW):
    """Charge of current over [edge + window[0], edge + window[1]] for every edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for edge in edges:
        start, stop = edge + window[0], edge + window[1]
        if start < time[0] or stop > time[-1]:
            raise MeasureError("cycle_charges: window runs past the waveform")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        charges.append(np.trapezoid(values, grid))
    return np.array(charges)


def charge_fit(errors, charges, span):
    """Slope (C/s) and intercept (C) of charge against phase error for |error| <= span."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    keep = np.abs(errors) <= span
    if np.count_nonzero(keep) < 3 or np.ptp(errors[keep]) <= 0:
        raise MeasureError("charge_fit: too few distinct errors in the span")
    slope, intercept = np.polyfit(errors[keep], charges[keep], 1)
    return float(slope), float(intercept)


def static_offset(errors, charges, span=CHARGE_SPAN):
    """Phase error at which the net charge per cycle is zero, and the slope there.

    Both come from a line through the cycles with |error| <= span. A slope that is not
    positive (the pump pushing the wrong way) or a zero beyond twice the span fails.
    """
    slope, intercept = charge_fit(errors, charges, span)
    if slope <= 0:
        raise MeasureError("static_offset: the net charge does not rise with the phase error")
    offset = -intercept / slope
    if abs(offset) > 2 * span:
        raise MeasureError(f"static_offset: zero at {offset * 1e12:.1f} ps, beyond the fitted span")
    return float(offset), float(slope)


def charge_points(errors, charges, points=CHARGE_POINTS, tolerance=2e-12):
    """Net charge at each named phase error, the mean where several cycles share one."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    found = {}
    for name, error in points.items():
        near = np.abs(errors - error) <= tolerance
        if not np.any(near):
            raise MeasureError(f"charge_points: no cycle at {error * 1e12:.0f} ps")
        found[name] = float(np.mean(charges[near]))
    return found


def switch_windows(time, up, upb, dn, dnb, edge, level, limit=2e-9):
    """How long each side of the pump steers into VCTRL after a coincident edge.

    The up switches are pfets, so current reaches VCTRL from the rise of UP (dump switch off)
    to the rise of UPB (output switch off). The dn switches are nfets: from the fall of DNB to
    the fall of DN. Returns the up width, the dn width and the up start minus the dn start.
    """
    def first(value, direction, after):
        hits = measure.crossings(time, value, level, direction)
        hits = hits[(hits > after) & (hits < edge + limit)]
        if hits.size == 0:
            raise MeasureError(f"switch_windows: no {direction} within {limit * 1e9:.0f} ns of the edge")
        return hits[0]

    up_start = first(up, "rise", edge)
    up_stop = first(upb, "rise", up_start)
    dn_start = first(dnb, "fall", edge)
    dn_stop = first(dn, "fall", dn_start)
    return float(up_stop - up_start), float(dn_stop - dn_start), float(up_start - dn_start)


def turn_on_time(time, current, start, sign, plateau=(1e-9, 2e-9), fraction=0.9):
    """Time from a switch edge until the pump current first reaches 90 % of its plateau.

    sign is +1 for UP (current into VCTRL) and -1 for DN. The plateau is the mean current
    over the given span after start, so the pulse must be longer than that span.
    """
    time = np.asarray(time, dtype=float)
    current = sign * np.asarray(current, dtype=float)
    inside = (time >= start + plateau[0]) & (time <= start + plateau[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("turn_on_time: plateau not covered by the waveform")
    level = fraction * float(np.mean(current[inside]))
    if level <= 0:
        raise MeasureError("turn_on_time: no current of the expected sign on the plateau")
    rising = (time >= start) & (time <= start + plateau[0])
    times, values = time[rising], current[rising]
    hits = np.nonzero(values >= level)[0]
    if times.size < 2 or hits.size == 0:
        raise MeasureError("turn_on_time: the current never reaches its plateau")
    k = hits[0]
    if k == 0:
        return 0.0
    crossing = times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
    return float(crossing - start)


def load_capacitance(frequency, susceptance, at=LOAD_FREQUENCY):
    """Capacitance of an admittance at one frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if frequency.size < 2 or np.any(frequency <= 0) or not frequency[0] <= at <= frequency[-1]:
        raise MeasureError("load_capacitance: the sweep does not cover the frequency")
    capacitance = susceptance / (2 * np.pi * frequency)
    return float(np.interp(np.log(at), np.log(frequency), capacitance))


def settle_time(time, value, start, stop, fraction=0.01):
    """Time after start until value stays within fraction of the step of its final value.

    The step is taken from the value just before start to the value at stop.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = time < start
    inside = (time >= start) & (time <= stop)
    if not np.any(before) or np.count_nonzero(inside) < 3:
        raise MeasureError("settle_time: window not covered by the waveform")
    initial, final = value[before][-1], value[inside][-1]
    step = abs(final - initial)
    if step <= 0:
        raise MeasureError("settle_time: no step")
    outside = np.nonzero(np.abs(value[inside] - final) > fraction * step)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= np.count_nonzero(inside):
        raise MeasureError("settle_time: never settles inside the window")
    return float(time[inside][last + 1] - start)


def filter_values(frequency, conductance, susceptance):
    """R1, C1 and C2 of the filter from its admittance at a low and a high frequency.

    Y = jwC2 + jwC1 / (1 + jwR1C1); the lowest point gives C1 + C2, the
    highest gives 1/R1 and C2 (1/wC1 is then far below R1).
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] <= 0 or frequency[-1] < 1e3 * frequency[0]:
        raise MeasureError("filter_values: need points three decades apart")
    admittance = np.asarray(conductance, dtype=float) + 1j * np.asarray(susceptance, dtype=float)
    total = admittance[0].imag / (2 * np.pi * frequency[0])
    omega = 2 * np.pi * frequency[-1]
    high = admittance[-1]
    c2 = high.imag / omega
    for _ in range(3):
        c1 = total - c2
        r1 = (1 / (high - 1j * omega * c2)).real
        c2 = (high - 1 / (r1 + 1 / (1j * omega * c1))).imag / omega
    c1 = total - c2
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError("filter_values: admittance does not fit a series R-C with a shunt C")
    return float(r1), float(c1), float(c2)


def lockwin_flags(time, lockwin, edges, cases, level, delay=LOCKWIN_READ):
    """LOCKWIN read delay after the reference edge of each named cycle, as 0 or 1."""
    flags = {}
    for name, cycle in cases.items():
        if cycle >= len(edges):
            raise MeasureError(f"lockwin_flags: cycle {cycle} not reached")
        read = edges[cycle] + delay
        if read > time[-1]:
            raise MeasureError("lockwin_flags: read time past the waveform")
        flags[name] = int(np.interp(read, time, lockwin) > level)
    return flags


def lockwin_window(time, ref_sample, fb_sample, error, refs, feedbacks, cycles=ONE_SIDED_CYCLES,
                   level=0.9, limit=8e-9):
    """Phase error above which LOCKWIN flags a cycle, the smaller of its late and early sides.

    The detector's error node (UP or DN on) falls a clearing delay after the later edge, and
    each side's flop takes it a sampling delay after the earlier edge, so a side's window is
    its sampling delay less the clearing delay. The cycles are the one-sided ones (up: the
    feedback late). The flops' own setup and hold, tens of ps, are left out.
    """
    time = np.asarray(time, dtype=float)

    def after(value, direction, start):
        hits = measure.crossings(time, value, level, direction)
        hits = hits[(hits > start) & (hits < start + limit)]
        if hits.size == 0:
            raise MeasureError(f"lockwin_window: no {direction} within {limit * 1e9:.0f} ns of {start * 1e9:.2f} ns")
        return float(hits[0])

    sides = {}
    for side, first, later, sample in (("up", refs, feedbacks, ref_sample), ("dn", feedbacks, refs, fb_sample)):
        cycle = cycles[side]
        if cycle >= min(len(refs), len(feedbacks)):
            raise MeasureError(f"lockwin_window: cycle {cycle} not reached")
        if not later[cycle] > first[cycle]:
            raise MeasureError(f"lockwin_window: the {side} cycle's edges are in the wrong order")
        sampled = after(sample, "rise", first[cycle]) - first[cycle]
        cleared = after(error, "fall", later[cycle]) - later[cycle]
        sides[side] = float(sampled - cleared)
    if min(sides.values()) <= 0:
        raise MeasureError(f"lockwin_window: a window of {min(sides.values()) * 1e12:.0f} ps")
    return min(sides.values()), sides


def release_levels(wave, at):
    """VCTRL, the C1 node and the pump's vctrl_slow at the end of release, from the release deck's waveform."""
    time = np.asarray(wave["time"], dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"release_levels: {at * 1e6:.2f} us lies outside the waveform")
    levels = {}
    for name in ("vctrl", "zero", "vctrl_slow"):
        value = np.asarray(wave[name], dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise MeasureError(f"release_levels: {name} missing or not finite")
        levels[name] = float(np.interp(at, time, value))
    return levels


def acquire_kick(wave, at, span=KICK_SPAN, after=DRIFT_SPAN):
    """The C1 node's move over the first span of acquire beyond the steady drift that the settled
    pump gives the same edges, taken over the next after seconds and scaled to span: the pump's
    turn-on kick, in volts."""
    time = np.asarray(wave["time"], dtype=float)
    zero = np.asarray(wave["zero"], dtype=float)
    if zero.shape != time.shape or not np.all(np.isfinite(zero)):
        raise MeasureError("acquire_kick: the C1 node is missing or not finite")
    if not (time[0] <= at and at + span + after <= time[-1]):
        raise MeasureError(f"acquire_kick: {at * 1e6:.2f} us and the spans after it lie outside the waveform")
    start, middle, end = np.interp([at, at + span, at + span + after], time, zero)
    first, drift = float(middle - start), float(end - middle) * span / after
    return {"kick_v": first - drift, "first_v": first, "drift_v": drift}


def run_release(corner, old=False):
    """Release levels and the acquire kick from the release deck."""
    timing = release_timing(old)
    name = "release_old" if old else "release"
    corner.run(BENCHES / "release.sp", name, {key: f"{value:.6e}" for key, value in timing.items()})
    wave = measure.read_wrdata(corner.workdir / "release.txt", ["vctrl", "zero", "vctrl_slow", "up", "dn"])
    return release_levels(wave, timing["t_acquire"]), acquire_kick(wave, timing["t_acquire"])


def unit_current(corner):
    """The bias block's unit current into the enabled pump at this corner."""
    values = printed(corner.run(BENCHES / "unit.sp", "unit"))
    if "iunit_a" not in values:
        raise MeasureError("unit: no unit current printed")
    unit = values["iunit_a"]
    if not 5e-6 < unit < 50e-6:
        raise MeasureError(f"unit: {unit * 1e6:.3g} uA is outside any corner's reach")
    return unit


def at_unit_current(pump, unit):
    """Pump figures scaled from the bench's 20 uA source to the bias block's own unit
    current, through which the pump's mirrors carry every current."""
    scale = unit / BENCH_UNIT_A
    scaled = dict(pump)
    for key in ("icp_up_a", "icp_dn_a"):
        scaled[key] = {code: [amps * scale for amps in values] for code, values in pump[key].items()}
    for key in ("icp_design_a", "charge_offset_c"):
        if key in pump:
            scaled[key] = pump[key] * scale
    scaled["unit_a"] = unit
    return scaled


def hold_taps(log):
    """The three held VCTRL levels from the hold deck's log, in rising order."""
    values = meas_values(log)
    taps = {name: need(values, f"hold_{name}_v") for name in HOLDS}
    if not taps["lo"] < taps["mid"] < taps["hi"]:
        raise MeasureError("hold_taps: the held levels are out of order")
    return taps


def run_hold(corner):
    """Held levels at DC and the filter's R1, C1 and C2."""
    log = corner.run(BENCHES / "drift_hold.sp", "drift_hold")
    admittance = measure.read_wrdata(Path(corner.workdir) / "lpf_ac.txt", ["conductance", "susceptance"])
    r1, c1, c2 = filter_values(admittance["time"], admittance["conductance"], admittance["susceptance"])
    return hold_taps(log), {"r1_ohm": r1, "c1_f": c1, "c2_f": c2}


def pump_deck(text, high, trim, low, top, step=0.05):
    """The pump deck cut to one code, swept from low to top, without its idle and enable checks."""
    swaps = [("foreach high 0 1 2 3", f"foreach high {high}"),
             ("foreach trim 0 1 2 3 4 5 6 7", f"foreach trim {trim}"),
             ("dc vforce 0.3 1.4 0.05", f"dc vforce {low:.4f} {top:.4f} {step:g}")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise MeasureError(f"pump_deck: '{old}' is not in the pump deck once")
        text = text.replace(old, new)
    head, mark, _ = text.partition("* idle leakage")
    if not mark:
        raise MeasureError("pump_deck: the idle checks are not where expected")
    return head + ".endc\n.end\n"


def code_currents(log, high, trim, points):
    """UP and DN current into VCTRL of one code at each point, both as positive numbers."""
    currents = {}
    for side, sign in (("up", 1), ("dn", -1)):
        volts, amps = labelled_sweep(log, f"code {side} {high} {trim}")
        values = [sign * current_at(volts, amps, point) for point in points]
        if not all(value > 0 for value in values):
            raise MeasureError(f"code_currents: {side} current of the wrong sign at code {high} {trim}")
        currents[side] = values
    return currents


def run_pump(corner, codes, taps):
    """UP and DN currents of each code at the three holds, for the bench's 20 uA unit current."""
    points = [taps[name] for name in HOLDS]
    text = (BENCHES / "pump.sp").read_text()
    currents = {}
    for high, trim in sorted(codes):
        deck = pump_deck(text, high, trim, points[0] - 0.05, points[-1] + 0.05)
        currents[(high, trim)] = code_currents(corner.run(deck, f"pump_{high}_{trim}"), high, trim, points)
    return currents


def pump_at_codes(corner, codes, taps):
    """The pump figures that the model reads, at the given codes only."""
    currents = run_pump(corner, codes, taps)
    return {"hold_v": taps,
            "icp_up_a": {code: sides["up"] for code, sides in currents.items()},
            "icp_dn_a": {code: sides["dn"] for code, sides in currents.items()}}


def pump_from_sweeps(sweeps, codes, taps):
    """The same figures as pump_at_codes, read at the taps from the whole pump deck's sweeps."""
    points = [taps[name] for name in HOLDS]
    pump = {"hold_v": taps, "icp_up_a": {}, "icp_dn_a": {}}
    for code in sorted(codes):
        for side in ("up", "dn"):
            key = (side,) + tuple(code)
            if key not in sweeps:
                raise MeasureError(f"pump_from_sweeps: no {side} sweep for band high {code[0]}, trim {code[1]}")
            values = [current_at(*sweeps[key], point) for point in points]
            if not all(value > 0 for value in values):
                raise MeasureError(f"pump_from_sweeps: {side} current of the wrong sign at code {code}")
            pump[f"icp_{side}_a"][tuple(code)] = values
    return pump


def charge_gains(corner, pump, cnodes, guess, p0):
    """The pump's charge per unit phase error in open loop, VCTRL free on the filter,
    against its DC current, at the three holds and the detector's design code.

    pump holds the DC currents at the bias block's own unit current, which the open-loop
    deck runs on; cnodes gives the oscillator's share of VCTRL at each hold, and p0 the
    counter's own P0 into the detector over one period (stage_div.PeriodTable).
    """
    high, trim = PFD_CODE
    fit = stage_loop.FitDeck(corner, high << 2, trim, p0)
    ratios = []
    for index, name in enumerate(HOLDS):
        level = pump["hold_v"][name]
        probe = fit.pump_probe(level, cnodes[name], level, guess, name=f"fit_pump_{name}")
        direct = np.mean([pump[key][PFD_CODE][index] for key in ("icp_up_a", "icp_dn_a")])
        ratios.append(probe["gain_a"] / direct)
    return ratios


def with_charge_gain(params, levels, ratios):
    """The model's pump currents times the charge gain ratio, interpolated over VCTRL."""
    if len(levels) != len(ratios) or not all(0 < ratio < 2 for ratio in ratios):
        raise MeasureError(f"with_charge_gain: ratios {ratios} at {levels}")
    gain = np.interp(params.v_table, levels, ratios)
    return dataclasses.replace(params, icp_up_a=np.asarray(params.icp_up_a) * gain,
                               icp_dn_a=np.asarray(params.icp_dn_a) * gain)


def detector_timing(corner, icp_design_a):
    """Reset pulse, static offset, net charge against phase error, turn-on, LOCKWIN and power
    of the detector driving the pump, from the pump_pfd deck."""
    vdd = corner.vdd
    results = {"icp_design_a": icp_design_a}
    corner.run(BENCHES / "pump_pfd.sp", "pump_pfd")
    wave = measure.read_wrdata(corner.workdir / "pump_pfd.txt", PFD_WAVES)
    time = wave["time"]
    refs = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    feedbacks = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    if refs.size != len(CYCLE_ERRORS) or feedbacks.size != len(CYCLE_ERRORS):
        raise MeasureError(f"pump_pfd: {refs.size} reference and {feedbacks.size} feedback edges, "
                           f"expected {len(CYCLE_ERRORS)}")
    errors = feedbacks - refs
    if np.max(np.abs(errors - np.array(CYCLE_ERRORS))) > 5e-12:
        raise MeasureError("pump_pfd: the realised phase errors differ from the programmed ones")
    charges = cycle_charges(time, wave["hold"], refs)
    cycles = list(LINEAR_CYCLES)
    results["charge_gain"], results["charge_offset_c"] = charge_fit(errors[cycles], charges[cycles], 101e-12)
    results["charge_gain_small"], _ = charge_fit(errors[cycles], charges[cycles], 21e-12)
    results["static_offset_s"], results["charge_slope_a"] = static_offset(errors[cycles], charges[cycles])
    results["charge_slope_ratio"] = results["charge_slope_a"] / results["icp_design_a"]
    results["charge_per_cycle_c"] = charge_points(errors[cycles], charges[cycles])

    up_width, dn_width, skew = switch_windows(time, wave["up"], wave["upb"], wave["dn"], wave["dnb"],
                                              refs[COINCIDENT_CYCLE], vdd / 2)
    results["reset_pulse_s"] = 0.5 * (up_width + dn_width)
    results["reset_pulse_up_s"], results["reset_pulse_dn_s"] = up_width, dn_width
    results["reset_mismatch_s"], results["reset_skew_s"] = up_width - dn_width, skew

    # one-sided cycles: up alone after the reference edge, dn alone after the feedback edge
    up_on = measure.crossings(time, wave["upb"], vdd / 2, "fall")
    up_on = up_on[up_on > refs[ONE_SIDED_CYCLES["up"]]][0]
    dn_on = measure.crossings(time, wave["dn"], vdd / 2, "rise")
    dn_on = dn_on[dn_on > feedbacks[ONE_SIDED_CYCLES["dn"]]][0]
    results["pump_turn_on_s"] = max(turn_on_time(time, wave["hold"], up_on, +1),
                                    turn_on_time(time, wave["hold"], dn_on, -1))
    results["dead_zone_margin_s"] = min(up_width, dn_width) - results["pump_turn_on_s"]
    results["lockwin"] = lockwin_flags(time, wave["lockwin"], refs, LOCKWIN_CASES, vdd / 2)
    results["lockwin_s"], sides = lockwin_window(time, wave["ref_sample"], wave["fb_sample"], wave["error"],
                                                 refs, feedbacks, level=vdd / 2)
    results["lockwin_up_s"], results["lockwin_dn_s"] = sides["up"], sides["dn"]
    # the deck's own flags at 0.2 ns and 3 ns must agree with the window
    expected = {name: int(abs(CYCLE_ERRORS[cycle]) > sides["up" if CYCLE_ERRORS[cycle] > 0 else "dn"])
                for name, cycle in LOCKWIN_CASES.items()}
    if results["lockwin"] != expected:
        raise MeasureError(f"pump_pfd: LOCKWIN flags {results['lockwin']} disagree with a window of "
                           f"{results['lockwin_s'] * 1e12:.0f} ps")
    pfd_power = measure.mean_power(time, -wave["pfd"], vdd, *QUIET_SPAN)
    cp_power = measure.mean_power(time, -wave["cp"], vdd, *QUIET_SPAN)
    results["power_pfd_w"], results["power_cp_w"] = pfd_power, cp_power
    results["power_w"] = pfd_power + cp_power

    del results["icp_design_a"]
    return results


def run(corner, release=True):
    """Run the pump, pump_pfd and hold decks at the corner and return the figures; the release deck
    too unless release is False."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = corner.vdd
    points = {name: share * vdd for name, share in TAPS.items()}
    results = {}

    log = corner.run(BENCHES / "pump.sp", "pump")
    sweeps = code_sweeps(log)
    for side in ("up", "dn"):
        results[f"icp_{side}_a"] = {
            (high, trim): [current_at(*sweeps[(side, high, trim)], points[name]) for name in ("lo", "mid", "hi")]
            for high in BAND_HIGH for trim in TRIM}
    results["sweeps"] = sweeps
    results["mismatch_pct"], results["flatness_pct"] = window_figures(sweeps)
    worst_step, least_span, monotonic = 0.0, None, True
    for high in BAND_HIGH:
        mids = [results["icp_up_a"][(high, trim)][1] for trim in TRIM]
        step, span, rising = trim_steps(mids)
        worst_step = max(worst_step, step)
        least_span = span if least_span is None else min(least_span, span)
        monotonic = monotonic and rising
    results["trim_step_pct"], results["trim_span"], results["trim_monotonic"] = worst_step, least_span, int(monotonic)
    results["code_error_pct"] = max(code_error(results[f"icp_{side}_a"]) for side in ("up", "dn"))
    idle_volts, idle_amps, idle_dump = labelled_sweep(log, "idle", ("volts", "amps", "dump"))
    results["leak_a"] = float(np.max(np.abs(idle_amps)))
    results["leak_mid_a"] = current_at(idle_volts, idle_amps, points["mid"])
    results["dump_offset_v"] = dump_offset(idle_volts, idle_dump)
    _, disabled_amps = labelled_sweep(log, "disabled")
    results["disabled_a"] = float(np.max(np.abs(disabled_amps)))
    design = [results[f"icp_{side}_a"][PFD_CODE][1] for side in ("up", "dn")]
    results["icp_design_a"] = float(np.mean(design))

    results.update(detector_timing(corner, results["icp_design_a"]))

    log = corner.run(BENCHES / "hold.sp", "hold")
    values = meas_values(log)
    wave = measure.read_wrdata(corner.workdir / "hold.txt", ["vctrl"])
    results["hold_v"] = {name: float(np.interp(at, wave["time"], wave["vctrl"])) for name, at in HOLD_SAMPLE.items()}
    results["hold_settle_s"] = max(settle_time(wave["time"], wave["vctrl"], begin, end) for begin, end in HOLD_STEPS)
    if release:
        results["release"], results["acquire"] = run_release(corner)
    results["hold_leak_a"] = max(abs(need(values, "leak_lo")), abs(need(values, "leak_hi")))
    results["hold_power_w"] = -need(values, "hold_supply_a") * vdd
    admittance = measure.read_wrdata(corner.workdir / "lpf_ac.txt", ["conductance", "susceptance"])
    results["r1_ohm"], results["c1_f"], results["c2_f"] = filter_values(
        admittance["time"], admittance["conductance"], admittance["susceptance"])
    results["zero_hz"] = 1 / (2 * np.pi * results["r1_ohm"] * results["c1_f"])
    load = measure.read_wrdata(corner.workdir / "load_ac.txt", ["susceptance"])
    results["vctrl_load_f"] = load_capacitance(load["time"], load["susceptance"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = (usage.ru_utime + usage.ru_stime) - (start.ru_utime + start.ru_stime)
    return results


def flat(results):
    """name = number pairs of the results, with codes and cases spelled out."""
    lines = []
    for name, value in results.items():
        if name == "sweeps":
            continue
        if isinstance(value, dict):
            for key, item in value.items():
                if isinstance(key, tuple):
                    for point, number in zip(("lo", "mid", "hi"), item):
                        lines.append((f"{name[:-2]}_band{key[0]}_trim{key[1]}_{point}_a", number))
                else:
                    lines.append((f"{name}_{key}", item))
        else:
            lines.append((name, value))
    return lines


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="detector, pump, filter and hold at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--release", choices=["new", "old"],
                        help="the release deck alone, with the pump enabled at release (new) or at acquire (old)")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    try:
        if args.release:
            levels, kick = run_release(corner, old=args.release == "old")
            results = {"release": levels, "acquire": kick, "cpu_s": sum(corner.cpu_seconds.values())}
        else:
            results = run(corner)
    except (SimulationError, MeasureError) as error:
        print(f"stage_pump: {error}", file=sys.stderr)
        return 1
    for name, value in flat(results):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
