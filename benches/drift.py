"""Calibrate at one end of the junction range, run at the other.

    python3 benches/drift.py [--corner NAME] [--dir DIR]

At the corner's process and supply, bands 0, 7 and 15 are calibrated at -40 C with the target
half a band step either side of the band's V_mid frequency, and run at 125 C; then the reverse.
The loop keeps the band and trim code chosen cold, so it locks where the hot tuning curve
reaches the same target, with the hot pump and the local hot slope.

Each band is first run at the three holds, which is all that calibration reads. Levels are
then added 0.04 V either side of each lock that the three points predict, so that the lock
and its slope come from close points of the curve. The pump is swept only at the codes that
calibration chose, and the node capacitance is taken at V_lo, where it is largest. The pump's
DC currents are scaled by its charge gain in the loop, as in the model bench, from open-loop
probes at the three holds at the running temperature.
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
CNODE_SETTLE, CNODE_WINDOW, CNODE_STEP = 20e-9, 50e-9, 0.1
PROBE_GUESS = 0.0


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


def run_cnode(corner, level):
    """The oscillator's share of the VCTRL node at V_lo, band 8."""
    return stage_osc.node_capacitance(corner, {"vlo": level}, band=8, step=CNODE_STEP,
                                      tsettle=CNODE_SETTLE, twin=CNODE_WINDOW)["vlo"]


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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--json", help="also write every case and its loop parameters here")
    args = parser.parse_args(argv)
    base = Corner(args.corner, args.dir)
    corners = {temp: Corner(args.corner, Path(base.workdir) / f"t{temp}", temp=temp) for temp in TEMPS}
    v_mid = stage_osc.hold_levels(base.vdd)["mid"]
    try:
        # the holds, the filter and three points a band at each temperature
        taps, networks, tables, steps = {}, {}, {}, {}
        for temp, corner in corners.items():
            taps[temp], networks[temp] = stage_pump.run_hold(corner)
            levels = [taps[temp][name] for name in HOLDS]
            tables[temp], steps[temp] = {}, {}
            for band in BANDS:
                table = run_points(corner, band, levels, f"osc_band{band:02d}_holds")
                other = run_points(corner, neighbour(band), [v_mid], f"osc_band{neighbour(band):02d}_mid")
                tables[temp][band] = table
                steps[temp][band] = band_step(frequency_at(table["v"], table["f_hz"], v_mid), other["f_hz"][0])
            for band in BANDS:
                print(f"step_band{band}_t{temp}_mhz = {steps[temp][band] / 1e6:.6g}")

        # trim codes from the calibrating temperature's counts
        trims = {}
        for temp in TEMPS:
            for band in BANDS:
                table = tables[temp][band]
                f_lo, f_hi = (frequency_at(table["v"], table["f_hz"], taps[temp][name]) for name in ("lo", "hi"))
                trims[(band, temp)], _ = calibration.trim(f_lo, f_hi, band)

        # levels either side of each lock that the holds predict, and again for any lock that the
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
        # current; the node at V_lo; the pump's charge gain in the loop at the three holds
        pumps, cnodes, ratios = {}, {}, {}
        for temp, corner in corners.items():
            codes = {(band >> 2, trims[(band, cold)]) for band in BANDS for cold in TEMPS if cold != temp}
            unit = stage_pump.unit_current(corner)
            print(f"unit_current_t{temp}_ua = {unit * 1e6:.6g}")
            pump = stage_pump.pump_at_codes(corner, codes | {stage_pump.PFD_CODE}, taps[temp])
            pumps[temp] = stage_pump.at_unit_current(pump, unit)
            cnodes[temp] = run_cnode(corner, taps[temp]["lo"])
            print(f"cnode_vlo_t{temp}_pf = {cnodes[temp] * 1e12:.6g}")
            # the probes take V_lo's node at every hold, as the model below does, and start at zero
            # error, since the detector's timing deck that gives the static offset is not run here
            rise = stage_div.run(corner, full=False)["rise_p0_s"]
            print(f"p0_rise_t{temp}_ps = {rise * 1e12:.6g}")
            ratios[temp] = stage_pump.charge_gains(corner, pumps[temp], dict.fromkeys(HOLDS, cnodes[temp]),
                                                   PROBE_GUESS, rise)
            for name, ratio in zip(HOLDS, ratios[temp]):
                print(f"charge_gain_ratio_{name}_t{temp} = {ratio:.6g}")

        results, record = [], []
        for case in cases(tables, steps, v_mid):
            trim = trims[(case.band, case.cold)]
            params = loop_at(tables[case.hot][case.band], pumps[case.hot], (case.band >> 2, trim),
                             ratios[case.hot], networks[case.hot], cnodes[case.hot], case.target)
            fc, pm = pll.open_loop(params, case.v_run)
            results.append((case, fc, pm))
            record.append(dict(case._asdict(), trim=trim, fc_hz=fc, pm_deg=pm, params={
                key: np.asarray(getattr(params, key)).tolist() for key in
                ("fref_hz", "v_table", "f_table", "icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f")}))
            name = f"band{case.band}_cal{'m40' if case.cold < 0 else case.cold}_{'low' if case.sign < 0 else 'high'}"
            print(f"{name}_trim = {trim}")
            print(f"{name}_vrun_v = {case.v_run:.6g}")
            print(f"{name}_fc_mhz = {fc / 1e6:.6g}")
            print(f"{name}_pm_deg = {pm:.6g}")
        if args.json:
            Path(args.json).write_text(json.dumps({"cases": record}, indent=1))
        offset, fc_min, fc_max, pm_min = worst(results, v_mid)
        print(f"hold_mid_v = {taps[TEMPS[0]]['mid']:.6g}")
        print(f"vctrl_offset_max_v = {offset:.6g}")
        print(f"bw_min_mhz = {fc_min / 1e6:.6g}")
        print(f"bw_max_mhz = {fc_max / 1e6:.6g}")
        print(f"pm_min_deg = {pm_min:.6g}")
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        return 1
    finally:
        total = 0.0
        for temp, corner in corners.items():
            corner.report_cpu(f"t{temp}_")
            total += sum(corner.cpu_seconds.values())
        print(f"cpu_s = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
