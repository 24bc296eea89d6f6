"""Calibrate at one end of the junction range, run at the other.

    python3 benches/drift.py [--corner NAME] [--dir DIR]

At the corner's process and supply, bands 0, 7 and 15 are calibrated at -40 C with the target
half a band step either side of the band's V_mid frequency, and run at 125 C; then the reverse.
The loop keeps the band and trim code chosen cold, so it locks where the hot tuning curve
reaches the same target, with the hot pump and the local hot slope.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc, stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from model import calibration, pll  # noqa: E402

BANDS = (0, 7, 15)
TEMPS = (-40, 125)
FREF = 100e6
N = 24


def lock_voltage(volts, freqs, target):
    """VCTRL where the tuning curve reaches the target, continued straight past the table's ends."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 2 or volts.size != freqs.size or np.any(np.diff(volts) <= 0):
        raise MeasureError("lock_voltage: need a rising table of at least two points")
    slopes = np.diff(freqs)
    if np.any(slopes <= 0):
        raise MeasureError("lock_voltage: the tuning curve is not monotonic")
    if target < freqs[0]:
        return float(volts[0] + (target - freqs[0]) * (volts[1] - volts[0]) / slopes[0])
    if target > freqs[-1]:
        return float(volts[-1] + (target - freqs[-1]) * (volts[-1] - volts[-2]) / slopes[-1])
    return float(np.interp(target, freqs, volts))


def band_step(f_band, f_neighbour):
    """Frequency between a band and its neighbour at V_mid."""
    step = abs(f_band - f_neighbour)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError("band_step: neighbouring bands at the same frequency")
    return step


def neighbour(band):
    return band - 1 if band == 15 else band + 1


def cases(tables, steps, v_mid):
    """Every calibrate-and-run case: (band, cold, hot, sign, target, v_cal, v_run)."""
    result = []
    for band in BANDS:
        for cold, hot in ((TEMPS[0], TEMPS[1]), (TEMPS[1], TEMPS[0])):
            calibrated = tables[cold][band]
            centre = float(np.interp(v_mid, calibrated["v"], calibrated["f_hz"]))
            for sign in (-1, +1):
                target = centre + sign * steps[cold][band] / 2
                v_cal = lock_voltage(calibrated["v"], calibrated["f_hz"], target)
                running = tables[hot][band]
                v_run = lock_voltage(running["v"], running["f_hz"], target)
                result.append((band, cold, hot, sign, target, v_cal, v_run))
    return result


def loop_at(table, pump, cnode_f, band, trim, target):
    """Loop parameters for the running temperature, tuned so that the target is the lock."""
    volts = np.asarray(table["v"], dtype=float)
    hold = pump["hold_v"]
    points = [hold["lo"], hold["mid"], hold["hi"]]
    up = np.interp(volts, points, pump["icp_up_a"][(band >> 2, trim)])
    down = np.interp(volts, points, pump["icp_dn_a"][(band >> 2, trim)])
    return pll.LoopParams(fref_hz=target / N, n=N, v_table=volts, f_table=table["f_hz"],
                          icp_up_a=up, icp_dn_a=down, r1_ohm=pump["r1_ohm"], c1_f=pump["c1_f"],
                          c2_f=pump["c2_f"] + max(cnode_f.values()), reset_s=pump["reset_pulse_s"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    base = Corner(args.corner, args.dir)
    tables, steps, pumps, cnodes = {}, {}, {}, {}
    try:
        for temp in TEMPS:
            corner = Corner(args.corner, Path(base.workdir) / f"t{temp}", temp=temp)
            levels = stage_osc.model_levels(corner.vdd)
            osc = stage_osc.run(corner, bands=BANDS, skip=("hold", "start", "cnode"), levels=levels)
            tables[temp] = osc["bands"]
            mid = stage_osc.hold_levels(corner.vdd)["mid"]
            others = stage_osc.run(corner, bands=sorted({neighbour(band) for band in BANDS}),
                                   skip=("hold", "start", "cnode"), levels=[mid])
            steps[temp] = {band: band_step(np.interp(mid, tables[temp][band]["v"], tables[temp][band]["f_hz"]),
                                           others["f_vmid_hz"][neighbour(band)]) for band in BANDS}
            pumps[temp] = stage_pump.run(corner)
            cnodes[temp] = stage_osc.run(corner, bands=[8], skip=("hold", "start"),
                                         levels=[mid])["cnode_f"]
            for band in BANDS:
                print(f"step_band{band}_t{temp}_mhz = {steps[temp][band] / 1e6:.6g}")
            base.cpu_seconds.update({f"t{temp}_{name}": value for name, value in corner.cpu_seconds.items()})

        v_mid = stage_osc.hold_levels(base.vdd)["mid"]
        hold = pumps[TEMPS[0]]["hold_v"]
        offset, fc_min, fc_max, pm_min = 0.0, np.inf, -np.inf, np.inf
        for band, cold, hot, sign, target, v_cal, v_run in cases(tables, steps, v_mid):
            table = tables[cold][band]
            f_lo = float(np.interp(pumps[cold]["hold_v"]["lo"], table["v"], table["f_hz"]))
            f_hi = float(np.interp(pumps[cold]["hold_v"]["hi"], table["v"], table["f_hz"]))
            trim, _ = calibration.trim(f_lo, f_hi, band)
            params = loop_at(tables[hot][band], pumps[hot], cnodes[hot], band, trim, target)
            fc, pm = pll.open_loop(params, v_run)
            name = f"band{band}_cal{'m40' if cold < 0 else cold}_{'low' if sign < 0 else 'high'}"
            print(f"{name}_vrun_v = {v_run:.6g}")
            print(f"{name}_fc_mhz = {fc / 1e6:.6g}")
            print(f"{name}_pm_deg = {pm:.6g}")
            offset = max(offset, abs(v_run - v_mid))
            # a case that leaves negative feedback has no margin, and that must fail the row
            pm_min = np.nan if np.isnan(pm) or np.isnan(pm_min) else min(pm_min, pm)
            fc_min, fc_max = min(fc_min, fc), max(fc_max, fc)
        print(f"hold_mid_v = {hold['mid']:.6g}")
        print(f"vctrl_offset_max_v = {offset:.6g}")
        print(f"bw_min_mhz = {fc_min / 1e6:.6g}")
        print(f"bw_max_mhz = {fc_max / 1e6:.6g}")
        print(f"pm_min_deg = {pm_min:.6g}")
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        return 1
    finally:
        for name, seconds in base.cpu_seconds.items():
            print(f"cpu {name} {seconds} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
