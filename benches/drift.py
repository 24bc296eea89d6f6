"""Calibrate at one end of the junction range, run at the other.

    python3 benches/drift.py [--corner NAME] [--dir DIR]

At the corner's process and supply, bands 0, 7 and 15 are calibrated at -40 C with the target
half a band step either side of the band's V_mid frequency, and run at 125 C; then the reverse.
The loop keeps the band and trim code chosen cold, so it locks where the hot tuning curve
reaches the same target, with the hot pump and the local hot slope.

The model bench runs these cases after its own figures (run), and at a corner whose own
temperature is one end of the range it reads that end from its own runs. Alone, this script
simulates both ends. A simulated end runs each band at the three holds, which is all that
calibration reads. Levels are then added 0.04 V either side of each lock that the table
predicts, so that the lock and its slope come from close points of the curve. The pump is swept
only at the codes that calibration chose. The pump's DC currents are scaled by its charge gain
in the loop from open-loop probes at the three holds, as in the model bench: each probe starts at
the detector's static offset and carries the node capacitance at its own hold.
"""

import argparse
import json
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import interpolate, optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_div, stage_osc, stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from model import calibration, pll  # noqa: E402

BENCHES = Path(__file__).resolve().parent
BANDS = (0, 7, 15)
TEMPS = (-40, 125)
HOLDS = stage_pump.HOLDS
FREF = 100e6
N = 24
HALF = 0.04


class Case(NamedTuple):
    band: int
    cold: int
    hot: int
    sign: int
    target: float
    v_run: float


def spline(volts, freqs):
    """The model's tuning curve through a table: a not-a-knot cubic, checked to rise."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.size != freqs.size:
        raise MeasureError("tuning table: need at least two points of f(V)")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasureError("tuning table: a point is not a number")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("tuning table: control voltages must rise")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("tuning table: the tuning curve is not monotonic")
    return interpolate.CubicSpline(volts, freqs)


def frequency_at(volts, freqs, point):
    """Frequency of the table's curve at one VCTRL, straight past its ends."""
    curve = spline(volts, freqs)
    low, high = curve.x[0], curve.x[-1]
    if point < low:
        return float(curve(low) + (point - low) * curve(low, 1))
    if point > high:
        return float(curve(high) + (point - high) * curve(high, 1))
    return float(curve(point))


def lock_voltage(volts, freqs, target):
    """VCTRL where the table's curve reaches the target, continued straight past its ends."""
    curve = spline(volts, freqs)
    low, high = curve.x[0], curve.x[-1]
    grid = np.linspace(low, high, 401)
    values = curve(grid)
    if np.any(np.diff(values) <= 0):
        raise MeasureError("lock_voltage: the spline through the table turns back")
    if target < values[0] or target > values[-1]:
        end = low if target < values[0] else high
        slope = float(curve(end, 1))
        if slope <= 0:
            raise MeasureError("lock_voltage: the curve falls at its end")
        return float(end + (target - curve(end)) / slope)
    index = int(np.clip(np.searchsorted(values, target), 1, grid.size - 1))
    return float(optimize.brentq(lambda v: curve(v) - target, grid[index - 1], grid[index], xtol=1e-9))


def band_step(f_band, f_neighbour):
    """Frequency between a band and its neighbour at V_mid."""
    step = abs(f_band - f_neighbour)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError("band_step: neighbouring bands at the same frequency")
    return step


def neighbour(band):
    return band - 1 if band == 15 else band + 1


def cases(tables, steps, v_mid):
    """Every calibrate-and-run case, with its lock on the running temperature's table."""
    result = []
    for band in BANDS:
        for cold, hot in ((TEMPS[0], TEMPS[1]), (TEMPS[1], TEMPS[0])):
            calibrated = tables[cold][band]
            centre = frequency_at(calibrated["v"], calibrated["f_hz"], v_mid)
            for sign in (-1, +1):
                target = centre + sign * steps[cold][band] / 2
                running = tables[hot][band]
                v_run = lock_voltage(running["v"], running["f_hz"], target)
                result.append(Case(band, cold, hot, sign, target, v_run))
    return result


def extra_levels(held, estimates, half=HALF):
    """Levels half either side of each estimated lock, less any that a level already taken
    within half of it stands in for, so that every lock lies between points 2 * half apart."""
    taken = [float(level) for level in held]
    added = []
    for estimate in sorted(float(value) for value in estimates):
        if not math.isfinite(estimate):
            raise MeasureError("extra_levels: an estimated lock is not a number")
        for level in (estimate - half, estimate + half):
            if all(abs(level - other) >= half for other in taken):
                taken.append(level)
                added.append(level)
    return sorted(added)


def merged(table, extra):
    """Two tuning tables of one band as one, in rising VCTRL."""
    volts = np.r_[table["v"], extra["v"]]
    freqs = np.r_[table["f_hz"], extra["f_hz"]]
    order = np.argsort(volts)
    return {"v": volts[order].tolist(), "f_hz": freqs[order].tolist()}


def worst(results, v_mid):
    """Largest lock offset from V_mid, least and greatest fc, least margin over the cases.

    A case that leaves negative feedback has no margin, and its NaN fails the row.
    """
    if not results:
        raise MeasureError("worst: no cases")
    offset = max(abs(case.v_run - v_mid) for case, _, _ in results)
    fcs = [fc for _, fc, _ in results]
    margins = [pm for _, _, pm in results]
    pm_min = math.nan if any(math.isnan(pm) for pm in margins) else min(margins)
    return offset, min(fcs), max(fcs), pm_min


def run_points(corner, band, levels, name):
    """One band's frequency at each level, from the oscillator bench's deck."""
    wave_path = Path(corner.workdir) / "osc_wave.txt"
    wave_path.unlink(missing_ok=True)
    deck = (BENCHES / "osc.sp").read_text().replace("LEVELS", " ".join(f"{level:.4f}" for level in levels))
    corner.run(deck, name, {"band": band, "tpoint": stage_osc.TPOINT, "tmax": stage_osc.TMAX})
    waves = stage_osc.read_blocks(wave_path, stage_osc.WAVE, len(levels))
    pairs = sorted(stage_osc.point_frequency(wave, stage_osc.SETTLE, stage_osc.TPOINT) for wave in waves)
    return {"v": [v for v, _ in pairs], "f_hz": [f for _, f in pairs]}


def loop_at(table, pump, code, ratios, network, cnode_f, target):
    """Loop parameters for the running temperature, tuned so that the target is the lock, with
    the pump's charge gain in the loop."""
    volts = np.asarray(table["v"], dtype=float)
    points = [pump["hold_v"][name] for name in HOLDS]
    params = pll.LoopParams(fref_hz=target / N, n=N, v_table=volts, f_table=table["f_hz"],
                            icp_up_a=np.interp(volts, points, pump["icp_up_a"][code]),
                            icp_dn_a=np.interp(volts, points, pump["icp_dn_a"][code]),
                            r1_ohm=network["r1_ohm"], c1_f=network["c1_f"],
                            c2_f=network["c2_f"] + cnode_f)
    return stage_pump.with_charge_gain(params, points, ratios)


SHARED = ("temp", "taps", "network", "tables", "sweeps", "unit", "cnodes", "p0", "static_offset",
          "ratios")


def shared_inputs(shared):
    """The model bench's own figures at its temperature, checked to hold all that the cases read."""
    missing = [key for key in SHARED if key not in shared]
    if missing:
        raise MeasureError(f"drift: the model bench's figures lack {', '.join(missing)}")
    bands = set(BANDS) | {neighbour(band) for band in BANDS}
    absent = sorted(bands - set(shared["tables"]))
    if absent:
        raise MeasureError(f"drift: the model bench's tables lack bands {absent}")
    for group in ("taps", "cnodes"):
        if set(shared[group]) != set(HOLDS):
            raise MeasureError(f"drift: the model bench's {group} are not the three holds")
    if len(shared["ratios"]) != len(HOLDS):
        raise MeasureError("drift: the model bench's charge gain ratios are not the three holds")
    return shared


def shared_temperature(temp):
    """The end of the junction range that a bench at temp runs anyway, or None."""
    found = [each for each in TEMPS if abs(float(temp) - each) < 1e-6]
    return found[0] if found else None


def largest_node(cnodes):
    """The largest of the oscillator's shares of the VCTRL node, which the model adds to C2."""
    values = list(cnodes.values())
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"largest_node: node capacitances {values}")
    return max(values)


def simulated_holds(corner, v_mid):
    """Held levels, filter, and the bands at the three holds with their neighbours at V_mid."""
    taps, network = stage_pump.run_hold(corner)
    levels = [taps[name] for name in HOLDS]
    tables, neighbours = {}, {}
    for band in BANDS:
        tables[band] = run_points(corner, band, levels, f"osc_band{band:02d}_holds")
        other = run_points(corner, neighbour(band), [v_mid], f"osc_band{neighbour(band):02d}_mid")
        neighbours[band] = other["f_hz"][0]
    return taps, network, tables, neighbours


def simulated_gains(corner, taps, codes, cnodes, offset, p0):
    """The pump at its codes and its charge gain ratios, probed from offset with P0's own wave."""
    unit = stage_pump.unit_current(corner)
    pump = stage_pump.at_unit_current(stage_pump.pump_at_codes(corner, codes | {stage_pump.PFD_CODE}, taps), unit)
    return pump, unit, stage_pump.charge_gains(corner, pump, cnodes, offset, p0)


def simulated_pump(corner, taps, codes, cnodes):
    """The pump at its codes, the detector's static offset, P0's wave and the charge gain ratios."""
    unit = stage_pump.unit_current(corner)
    pump = stage_pump.at_unit_current(stage_pump.pump_at_codes(corner, codes | {stage_pump.PFD_CODE}, taps), unit)
    design = float(np.mean([pump[key][stage_pump.PFD_CODE][1] for key in ("icp_up_a", "icp_dn_a")]))
    offset = stage_pump.detector_timing(corner, design)["static_offset_s"]
    p0 = stage_div.run(corner, full=False)["p0_period"]
    ratios = stage_pump.charge_gains(corner, pump, cnodes, offset, p0)
    return pump, unit, offset, p0, ratios


def run(base, shared=None, say=None):
    """Every case at the corner's process and supply; returns the four figures and the cases.

    shared holds the model bench's figures at the corner's own temperature. Where that is one end
    of the junction range, that end reads them and simulates only the extra levels near each lock.
    A simulated end takes its node capacitance, the probes' start and P0's wave from them too.
    Without shared, every end is simulated whole. Every figure is printed through say, named with
    a leading drift_.
    """
    say = say or (lambda name, value: print(f"drift_{name} = {value:.6g}", flush=True))
    v_mid = stage_osc.hold_levels(base.vdd)["mid"]
    own = None
    if shared is not None:
        shared = shared_inputs(shared)
        if abs(float(shared["temp"]) - base.temp) > 1e-6:
            raise MeasureError(f"drift: the model bench's figures are for {shared['temp']} C, "
                               f"the corner runs at {base.temp:g} C")
        own = shared_temperature(base.temp)
    corners = {temp: base if temp == own else Corner(base.name, Path(base.workdir) / f"t{temp}", temp=temp)
               for temp in TEMPS}
    try:
        # the holds, the filter and the bands with their neighbours at each temperature
        taps, networks, tables, steps = {}, {}, {}, {}
        for temp, corner in corners.items():
            if temp == own:
                taps[temp] = shared["taps"]
                networks[temp] = shared["network"]
                tables[temp] = {band: shared["tables"][band] for band in BANDS}
                nearby = {band: frequency_at(shared["tables"][neighbour(band)]["v"],
                                             shared["tables"][neighbour(band)]["f_hz"], v_mid)
                          for band in BANDS}
            else:
                taps[temp], networks[temp], tables[temp], nearby = simulated_holds(corner, v_mid)
            steps[temp] = {}
            for band in BANDS:
                table = tables[temp][band]
                steps[temp][band] = band_step(frequency_at(table["v"], table["f_hz"], v_mid), nearby[band])
                say(f"step_band{band}_t{temp}_mhz", steps[temp][band] / 1e6)

        # trim codes from the calibrating temperature's counts
        trims = {}
        for temp in TEMPS:
            for band in BANDS:
                table = tables[temp][band]
                f_lo, f_hi = (frequency_at(table["v"], table["f_hz"], taps[temp][name]) for name in ("lo", "hi"))
                trims[(band, temp)], _ = calibration.trim(f_lo, f_hi, band)

        # levels either side of each lock that the tables predict, and again for any lock that the
        # new levels moved out of its bracket
        for attempt in (1, 2):
            estimates = cases(tables, steps, v_mid)
            added = False
            for temp, corner in corners.items():
                for band in BANDS:
                    locks = [case.v_run for case in estimates if case.hot == temp and case.band == band]
                    levels = extra_levels(tables[temp][band]["v"], locks)
                    if levels:
                        extra = run_points(corner, band, levels, f"osc_band{band:02d}_locks{attempt}")
                        tables[temp][band] = merged(tables[temp][band], extra)
                        added = True
            if not added:
                break

        # the pump at the chosen codes and the detector's design code, at the bias block's unit
        # current; the node at the three holds; the pump's charge gain in the loop at the three holds
        pumps, cnodes, ratios = {}, {}, {}
        for temp, corner in corners.items():
            codes = {(band >> 2, trims[(band, cold)]) for band in BANDS for cold in TEMPS if cold != temp}
            if temp == own:
                unit = shared["unit"]
                pump = stage_pump.pump_from_sweeps(shared["sweeps"], codes | {stage_pump.PFD_CODE}, taps[temp])
                pumps[temp] = stage_pump.at_unit_current(pump, unit)
                cnodes[temp] = shared["cnodes"]
                offset, p0, ratios[temp] = shared["static_offset"], shared["p0"], list(shared["ratios"])
            elif shared is not None:
                # the node, the detector's offset (the probes' start) and P0's edge move by a few
                # percent over the range, so the model bench's own serve the other temperature
                cnodes[temp] = dict(shared["cnodes"])
                offset, p0 = shared["static_offset"], shared["p0"]
                pumps[temp], unit, ratios[temp] = simulated_gains(corner, taps[temp], codes, cnodes[temp],
                                                                  offset, p0)
            else:
                holds = stage_osc.hold_levels(corner.vdd)
                found = stage_osc.node_capacitance(corner, {f"v{name}": holds[name] for name in HOLDS})
                cnodes[temp] = {name: found[f"v{name}"] for name in HOLDS}
                pumps[temp], unit, offset, p0, ratios[temp] = simulated_pump(corner, taps[temp], codes,
                                                                               cnodes[temp])
            say(f"unit_current_t{temp}_ua", unit * 1e6)
            for name in HOLDS:
                say(f"cnode_v{name}_t{temp}_pf", cnodes[temp][name] * 1e12)
            say(f"static_offset_t{temp}_ps", offset * 1e12)
            say(f"p0_rise_t{temp}_ps", p0.rise_s * 1e12)
            for name, ratio in zip(HOLDS, ratios[temp]):
                say(f"charge_gain_ratio_{name}_t{temp}", ratio)
            say(f"hold_mid_t{temp}_v", taps[temp]["mid"])

        results, record = [], []
        for case in cases(tables, steps, v_mid):
            trim = trims[(case.band, case.cold)]
            params = loop_at(tables[case.hot][case.band], pumps[case.hot], (case.band >> 2, trim),
                             ratios[case.hot], networks[case.hot], largest_node(cnodes[case.hot]), case.target)
            fc, pm = pll.open_loop(params, case.v_run)
            results.append((case, fc, pm))
            record.append(dict(case._asdict(), trim=trim, fc_hz=fc, pm_deg=pm, params={
                key: np.asarray(getattr(params, key)).tolist() for key in
                ("fref_hz", "v_table", "f_table", "icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f")}))
            name = f"band{case.band}_cal{'m40' if case.cold < 0 else case.cold}_{'low' if case.sign < 0 else 'high'}"
            say(f"{name}_trim", trim)
            say(f"{name}_vrun_v", case.v_run)
            say(f"{name}_fc_mhz", fc / 1e6)
            say(f"{name}_pm_deg", pm)
        offset, fc_min, fc_max, pm_min = worst(results, v_mid)
        say("simulated_temperatures", sum(temp != own for temp in TEMPS))
        say("offset_v", offset)
        say("bw_min_mhz", fc_min / 1e6)
        say("bw_max_mhz", fc_max / 1e6)
        say("pm_min_deg", pm_min)
        return (offset, fc_min, fc_max, pm_min), record
    finally:
        for temp, corner in corners.items():
            if corner is not base:
                corner.report_cpu(f"t{temp}_")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--json", help="also write every case and its loop parameters here")
    args = parser.parse_args(argv)
    base = Corner(args.corner, args.dir)
    try:
        _, record = run(base)
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        return 1
    if args.json:
        Path(args.json).write_text(json.dumps({"cases": record}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
