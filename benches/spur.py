"""Spur bench: the reference tone on VCTRL in lock and the sideband that it puts on the oscillator.

    python3 benches/spur.py [--corner NAME] [--dir FOLDER]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as loop_bench  # noqa: E402
from benches import measure, stage_div, stage_loop, stage_monitor, stage_osc, stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from model import calibration  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREF = 100e6
F_TARGET = stage_loop.F_TARGET
# P0's first edge from the legal start rises within 0.03 ps of the later ones; the fitted deck
# takes the whole period that ends a quarter period after the second
DIVIDER_STOP = 15e-9
LOCK_REACH = 0.1
# the node over one reference period, as the tone sees it (the loop bench's 50 ns window reads about
# 3 % more)
NODE_SETTLE = 10e-9
NODE_WINDOW = 10e-9
# under mismatch the locked error at ss_125C_1v71 lies anywhere from about -40 to +60 ps
PROBE_ERRORS = (-80e-12, -40e-12, 0.0, 40e-12, 80e-12)
SETTLE_CYCLES = 2
READ_CYCLES = 8
# the probe places the loop within about 1 ps of its own lock, and the charge of its approach over
# hundreds of nanoseconds puts up to 0.1 mV on the tone (a sideband near -90 dBc)
SETTLED_FLOOR = 0.1e-3
PULSE_WAVES = ["up", "upb", "dn", "dnb"]
# drain currents of the pump's two output switches; ngspice gives each one positive in the
# direction that it conducts, so UP's is the charge into VCTRL and DN's the charge out of it
SWITCH_CURRENTS = {"i_up_switch": "@m.xcp.xupon.msky130_fd_pr__pfet_01v8[id]",
                   "i_dn_switch": "@m.xcp.xdnon.msky130_fd_pr__nfet_01v8[id]"}
# a linear piece across a quarter of a period would flatten the tone, so the wave must be denser
LEAST_SAMPLES_PER_CYCLE = 20


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("tone: time and value must be equal-length vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("tone: the wave holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("tone: time is not monotonic")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"tone: {start:.4e} to {stop:.4e} s runs past the wave")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def _segment_weight(theta):
    """(sin x - x cos x) / x**2, by its series where the two terms would cancel."""
    small = np.abs(theta) < 0.05
    safe = np.where(small, 1.0, theta)
    direct = (np.sin(safe) - safe * np.cos(safe)) / safe**2
    series = theta / 3 - theta**3 / 30 + theta**5 / 840
    return np.where(small, series, direct)


def _mean(grid, samples):
    return float(np.sum(0.5 * (samples[:-1] + samples[1:]) * np.diff(grid)) / (grid[-1] - grid[0]))


def tone(time, value, frequency=FREF, start=0.0, cycles=1):
    """Complex amplitude c of value at frequency over whole cycles from start, so that the wave
    holds Re(c exp(j w (t - start))) there.

    The wave is taken as straight between its samples, which is how the simulator's trapezoidal
    steps leave it, and integrated exactly on each piece. A straight drift over the window, taken
    from the means of its first and last cycles, is removed, so that a slowly moving VCTRL does
    not leak into the tone. Cycle means hold none of the harmonics, so they do not leak either.
    """
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone: frequency {frequency!r} is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"tone: {cycles!r} is not a whole number of cycles")
    period = 1 / frequency
    span = cycles * period
    grid, samples = _window(time, value, start, start + span)
    steps = np.diff(grid)
    if np.max(steps) > period / LEAST_SAMPLES_PER_CYCLE:
        raise MeasureError(f"tone: a step of {np.max(steps):.3e} s is too coarse for {frequency:.4e} Hz")

    omega = 2 * np.pi * frequency
    middle = 0.5 * (grid[:-1] + grid[1:])
    level = 0.5 * (samples[:-1] + samples[1:])
    theta = omega * steps / 2
    rotation = np.exp(-1j * omega * (middle - start))
    spectral = np.sum(rotation * (level * steps * np.sinc(theta / np.pi)
                                  - 0.5j * np.diff(samples) * steps * _segment_weight(theta)))

    # a ramp s (t - centre) adds 2 j s / w to the amplitude over whole cycles
    slope = 0.0
    if cycles > 1:
        first = _mean(*_window(time, value, start, start + period))
        last = _mean(*_window(time, value, start + span - period, start + span))
        slope = (last - first) / (span - period)
    return complex(2 * spectral / span - 2j * slope / omega)


def settled_tone(time, value, frequency, start, cycles, tolerance=0.1, floor=SETTLED_FLOOR):
    """Peak amplitude of the tone over the window, and over each half of it.

    The loop counts as settled when the two halves agree in amplitude within tolerance of the
    larger, or within floor volts; otherwise the reading raises.
    """
    if int(cycles) != cycles or cycles < 2 or cycles % 2:
        raise MeasureError(f"settled_tone: {cycles!r} cycles do not halve into whole cycles")
    whole = abs(tone(time, value, frequency, start, cycles))
    half = cycles // 2
    first = abs(tone(time, value, frequency, start, half))
    second = abs(tone(time, value, frequency, start + half / frequency, half))
    if abs(first - second) > max(tolerance * max(first, second), floor):
        raise MeasureError(f"settled_tone: the halves read {first * 1e3:.4f} and {second * 1e3:.4f} mV, "
                           "so the loop has not settled")
    return whole, first, second


def spur_dbc(kvco_hz_per_v, amplitude_v, fref=FREF):
    """Each sideband of narrowband FM against the carrier: a tone of peak amplitude A on VCTRL
    swings the frequency by Kvco A, so beta = Kvco A / fref and a sideband stands at beta / 2."""
    values = np.array([kvco_hz_per_v, amplitude_v, fref], dtype=float)
    if not np.all(np.isfinite(values)) or kvco_hz_per_v == 0 or amplitude_v <= 0 or fref <= 0:
        raise MeasureError(f"spur_dbc: Kvco {kvco_hz_per_v!r}, amplitude {amplitude_v!r}, fref {fref!r}")
    return float(20 * np.log10(abs(kvco_hz_per_v) * amplitude_v / (2 * fref)))


def lock_point(volts, freqs, target=F_TARGET):
    """VCTRL at which the tuning table reaches target, and the local slope there.

    The table is a not-a-knot cubic spline through the points, as the loop model takes it; of the
    crossings with a rising slope the one nearest the table's middle is kept."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 4:
        raise MeasureError("lock_point: need at least four points of f(V)")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(np.diff(volts) <= 0):
        raise MeasureError("lock_point: control voltages must be finite and rising")
    spline = interpolate.CubicSpline(volts, freqs)
    roots = [float(root) for root in spline.solve(target, extrapolate=False) if spline(root, 1) > 0]
    if not roots:
        raise MeasureError(f"lock_point: the table does not reach {target:.6g} Hz on a rising slope")
    middle = 0.5 * (volts[0] + volts[-1])
    lock = min(roots, key=lambda root: abs(root - middle))
    return lock, float(spline(lock, 1))


def charge_zero(errors, charges):
    """Phase error at which the pump's charge per cycle crosses zero, from probe points in rising
    order of error: the quadratic through the bracketing pair and the nearer of their neighbours."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise MeasureError("charge_zero: need three or more errors and charges of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))) or np.any(np.diff(errors) <= 0):
        raise MeasureError("charge_zero: errors must be finite and rising")
    signs = np.sign(charges)
    crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if crossings.size != 1 or not charges[crossings[0]] > charges[crossings[0] + 1]:
        raise MeasureError(f"charge_zero: {crossings.size} crossings where one falling crossing is needed")
    low = crossings[0]
    guess = errors[low] - charges[low] * (errors[low + 1] - errors[low]) / (charges[low + 1] - charges[low])
    if low == 0:
        picks = [0, 1, 2]
    elif low + 2 == errors.size:
        picks = [low - 1, low, low + 1]
    else:
        nearer = low - 1 if guess - errors[low] < errors[low + 1] - guess else low + 2
        picks = sorted([nearer, low, low + 1])
    # newton from the straight line's crossing, since a nearly straight quadratic loses its near
    # root to rounding in the companion matrix
    scale = float(np.max(np.abs(charges[picks])))
    curve = np.polynomial.Polynomial.fit(errors[picks], charges[picks] / scale, 2)
    slope = curve.deriv()
    crossing = guess
    for _ in range(50):
        if float(slope(crossing)) == 0:
            break
        crossing -= float(curve(crossing)) / float(slope(crossing))
    if not (abs(float(curve(crossing))) < 1e-12 and errors[low] <= crossing <= errors[low + 1]):
        raise MeasureError("charge_zero: no single zero between the bracketing errors")
    return float(crossing)


def code_mismatch(log, high, trim):
    """Largest |up - dn| over their mean of one pump code across the control window, in percent."""
    sweeps = {}
    for side, sign in (("up", 1), ("dn", -1)):
        volts, amps = stage_pump.labelled_sweep(log, f"code {side} {high} {trim}")
        sweeps[(side, high, trim)] = (volts, sign * amps)
    mismatch, _ = stage_pump.window_figures(sweeps)
    return mismatch


def lock_pulses(wave, edges, level):
    """Mean steering windows of the pump's UP and DN sides over the cycles that begin at edges,
    each edge being the earlier of the reference and feedback edges of its cycle."""
    if len(edges) == 0:
        raise MeasureError("lock_pulses: no cycles")
    widths = np.array([stage_pump.switch_windows(wave["time"], wave["up"], wave["upb"], wave["dn"],
                                                 wave["dnb"], edge, level)[:2] for edge in edges])
    return float(np.mean(widths[:, 0])), float(np.mean(widths[:, 1]))


def switch_balance(wave, reference, feedback, level):
    """Each side of the pump over the locked cycles, read from the switches themselves.

    For every pair of reference and feedback edges the steering windows come from the switch
    edges, and each output switch's charge from its drain current over the cycle. The current of
    a side is its charge over its own window. The path skew is the UP path's delay less the DN
    path's, each from its input edge to its switch opening. Returns the means over the cycles.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or reference.shape != feedback.shape:
        raise MeasureError("switch_balance: need equal, non-empty lists of reference and feedback edges")
    missing = [name for name in ["time", *PULSE_WAVES, *SWITCH_CURRENTS] if name not in wave]
    if missing:
        raise MeasureError(f"switch_balance: no {', '.join(missing)} in the wave")
    time = np.asarray(wave["time"], dtype=float)
    currents = {name: np.asarray(wave[name], dtype=float) for name in SWITCH_CURRENTS}
    for name, current in currents.items():
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasureError(f"switch_balance: {name} is garbled")

    edges = np.minimum(reference, feedback)
    windows = np.array([stage_pump.switch_windows(time, wave["up"], wave["upb"], wave["dn"], wave["dnb"],
                                                  edge, level) for edge in edges])
    up_charge = stage_loop.cycle_charges(time, currents["i_up_switch"], edges)
    dn_charge = stage_loop.cycle_charges(time, currents["i_dn_switch"], edges)
    if np.any(up_charge <= 0) or np.any(dn_charge <= 0):
        raise MeasureError("switch_balance: a switch carries no charge in its conducting direction")

    up_current = up_charge / windows[:, 0]
    dn_current = dn_charge / windows[:, 1]
    up, down = float(np.mean(up_current)), float(np.mean(dn_current))
    return {"up_width_s": float(np.mean(windows[:, 0])), "dn_width_s": float(np.mean(windows[:, 1])),
            "up_charge_c": float(np.mean(up_charge)), "dn_charge_c": float(np.mean(dn_charge)),
            "up_current_a": up, "dn_current_a": down,
            "mismatch_pct": 200 * (up - down) / (up + down),
            "path_skew_s": float(np.mean(windows[:, 2] - (reference - feedback)))}


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def divider_rise(corner):
    """P0's 10-90 % rise time into the detector from the divider deck, and its wave over a period."""
    data = stage_div.run_divider(corner, stage_div.F_IN, "div_edge", DIVIDER_STOP, 0)
    return (measure.rise_time(data["time"], data["p0"], 0.1 * corner.vdd, 0.9 * corner.vdd),
            stage_div.period_table(data["time"], data["p0"], corner.vdd))


def band_table(corner, band, taps, f_mid):
    """The chosen band at the two held levels that the trim counts and either side of V_mid, with
    the band search's own V_mid point, in rising order of VCTRL."""
    mid = stage_osc.hold_levels(corner.vdd)["mid"]
    levels = [taps["lo"], mid - LOCK_REACH, mid + LOCK_REACH, taps["hi"]]
    table = stage_osc.run(corner, bands=[band], skip=("hold", "start", "cnode"), levels=levels)["bands"][band]
    volts = np.append(table["v"], mid)
    freqs = np.append(table["f_hz"], f_mid)
    order = np.argsort(volts)
    return volts[order], freqs[order]


def pump_mismatch(corner, high, trim):
    # vctrl sits up to 10 mV off the forcing source through its 10 ohm, so the sweep reaches past the window
    low, high_v = stage_pump.WINDOW
    text = stage_pump.pump_deck((BENCHES / "pump.sp").read_text(), high, trim, low - 0.05, high_v + 0.05)
    return code_mismatch(corner.run(text, f"pump_{high}_{trim}"), high, trim)


def locked_error(fit, centre, cnode, v_lock):
    """Open loop with VCTRL held at the fitted lock: the error at which the pump's charge per cycle
    is zero, as the deck measures it and as the reference is placed to give it.

    Each error is held for two cycles and the second is read, because the pump's dump node carries
    a little charge from one cycle's pulse into the next."""
    steps = np.repeat(PROBE_ERRORS, 2)
    reference = stage_loop.FIT_START + steps + np.arange(steps.size) / FREF
    data, edges, feedback = fit.run("spur_probe", (F_TARGET, 0.0, 0.0, 0.0), centre, cnode, v_lock,
                                    reference, 2 * reference[-1], tail=0.9 / FREF)
    errors = measure.pair_edges(edges, feedback)
    charges = stage_loop.cycle_charges(data["time"], data["i_pump"], edges, 2e-9, 8e-9)
    read = np.arange(1, steps.size, 2)
    locked = charge_zero(errors[read], charges[read])
    return locked, locked - float(np.mean(errors - steps))


def spur_deck():
    """The fitted loop deck, writing the detector's outputs and the pump's output switches as well."""
    text = (BENCHES / "loop_fit.sp").read_text()
    extra = " " + " ".join([f"v({name})" for name in PULSE_WAVES] + list(SWITCH_CURRENTS.values()))
    for start in (".save v(ref)", "wrdata loop_wave.txt"):
        lines = [line for line in text.splitlines() if line.startswith(start)]
        if len(lines) != 1:
            raise MeasureError(f"spur_deck: the fitted deck has {len(lines)} lines starting '{start}'")
        text = text.replace(lines[0], lines[0] + extra)
    return text


def run(corner):
    # band and trim as the logic finds them
    taps, _ = stage_pump.run_hold(corner)
    bands = loop_bench.Bands(corner)
    search = bands.f_vmid()
    band = calibration.band_search(search, F_TARGET)
    # the band's table run takes the same deck name as its search point
    for searched in bands.searched:
        name = f"osc_band{searched:02d}"
        corner.cpu_seconds[f"{name}_vmid"] = corner.cpu_seconds.pop(name)
    volts, freqs = band_table(corner, band, taps, search[band])
    trim, saturated = loop_bench.trim_of({"bands": {band: {"v": volts, "f_hz": freqs}}}, {"hold_v": taps},
                                         band)
    say("band", band)
    say("trim", trim)
    say("trim_saturated", int(saturated))

    # lock and slope on the spline, fitted oscillator on the cubic
    v_lock, kvco = lock_point(volts, freqs)
    poly = stage_loop.fit_polynomial(volts, freqs, v_lock)
    v_fit = loop_bench.fit_lock(poly, v_lock)
    say("v_lock_v", v_lock)
    say("kvco_mhz_per_v", kvco / 1e6)
    cnode = stage_osc.node_capacitance(corner, {"lock": v_fit}, band=band, tsettle=NODE_SETTLE,
                                       twin=NODE_WINDOW)["lock"]
    say("cnode_lock_pf", cnode * 1e12)
    rise, p0 = divider_rise(corner)
    say("p0_rise_ps", rise * 1e12)
    say("pump_mismatch_pct", pump_mismatch(corner, band >> 2, trim))

    # closed loop from the probe's locked error
    fit = stage_loop.FitDeck(corner, band, trim, p0, deck=spur_deck(),
                             waves=stage_loop.FIT_WAVES + PULSE_WAVES + list(SWITCH_CURRENTS))
    locked, placed = locked_error(fit, v_lock, cnode, v_fit)
    say("locked_error_held_ps", locked * 1e12)
    wave, errors, _ = fit.settle(poly, v_lock, cnode, v_fit, SETTLE_CYCLES + READ_CYCLES + 1, placed,
                                 name="spur", error=0.0)
    vdd = corner.vdd
    reference = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    feedback = reference - errors
    read = slice(SETTLE_CYCLES, SETTLE_CYCLES + READ_CYCLES)
    lock_mean = float(np.mean(errors[read]))
    say("locked_error_ps", lock_mean * 1e12)
    say("locked_error_abs_ps", abs(lock_mean) * 1e12)
    say("lock_error_spread_ps", float(np.ptp(errors[read])) * 1e12)

    # detector pulses in lock
    up, down = lock_pulses(wave, np.minimum(reference, feedback)[read], vdd / 2)
    say("pfd_reset_ps", 0.5 * (up + down) * 1e12)
    say("pfd_up_minus_dn_ps", (up - down) * 1e12)

    # this run's own switches in lock
    balance = switch_balance(wave, reference[read], feedback[read], vdd / 2)
    say("lock_up_width_ps", balance["up_width_s"] * 1e12)
    say("lock_dn_width_ps", balance["dn_width_s"] * 1e12)
    say("lock_up_charge_fc", balance["up_charge_c"] * 1e15)
    say("lock_dn_charge_fc", balance["dn_charge_c"] * 1e15)
    say("lock_up_current_ua", balance["up_current_a"] * 1e6)
    say("lock_dn_current_ua", balance["dn_current_a"] * 1e6)
    say("lock_current_mismatch_pct", balance["mismatch_pct"])
    say("lock_current_mismatch_abs_pct", abs(balance["mismatch_pct"]))
    say("pfd_path_skew_ps", balance["path_skew_s"] * 1e12)

    # the window opens half a period before a reference edge, between the cycles' pulses
    start = reference[SETTLE_CYCLES] - 0.5 / FREF
    say("vctrl_mean_v", _mean(*_window(wave["time"], wave["vctrl"], start, start + READ_CYCLES / FREF)))
    amplitude, first, second = settled_tone(wave["time"], wave["vctrl"], FREF, start, READ_CYCLES)
    say("vctrl_tone_mv", amplitude * 1e3)
    say("vctrl_tone_first_half_mv", first * 1e3)
    say("vctrl_tone_second_half_mv", second * 1e3)
    say("spur_dbc", spur_dbc(kvco, amplitude))


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference spur at one corner")
    parser.add_argument("--corner")
    parser.add_argument("--dir", help="run folder outside signoff (default build/design/CORNER)")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    try:
        say("mismatch_sample", int(stage_monitor.is_sample(os.environ, Path(corner.header).read_text())))
        run(corner)
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
