"""Command bench: block benches, the loop model and the closed loop at one corner.

    python3 benches/corner.py osc|blocks|model|loop [--corner NAME]

Inside signoff the corner comes from $SIGNOFF_CORNER; every figure is printed as
'name = number'. Any failed simulation or measurement exits non-zero.
"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, stage_div, stage_loop, stage_osc, stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from model import calibration, pll  # noqa: E402

FREF = 100e6
N = 24
PROBE_CYCLES = 40


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_osc(corner):
    """Range and overlap at the window's ends, start-up margin and device stress."""
    osc = stage_osc.run(corner, skip=("hold", "cnode"), levels=stage_osc.WINDOW)
    say("f_low_ghz", osc["f_low_ghz"])
    say("f_high_ghz", osc["f_high_ghz"])
    say("overlap_min_pct", osc["overlap_min_pct"])
    slopes = [osc["kvco_flatness"][band]["mean_hz_per_v"] / 1e6 for band in sorted(osc["bands"])]
    say("kvco_min_mhz_per_v", min(slopes))
    say("kvco_max_mhz_per_v", max(slopes))
    for band, start in sorted(osc["startup"].items()):
        say(f"startup_band{band}_ns", start["t90_s"] * 1e9)
        say(f"gm_rp_half_band{band}", start["gm_rp_half"])
    say("gm_rp_half_min", min(start["gm_rp_half"] for start in osc["startup"].values()))
    stress = stage_osc.worst_stress(list(osc["stress_v"].values()))
    for name, value in sorted(stress.items()):
        say(f"stress_{name}_v", value)
    say("stress_max_v", max(stress.values()))
    return osc


def run_tables(corner):
    """Every band on the model's control levels, and the VCTRL node capacitance."""
    osc = stage_osc.run(corner, skip=("hold", "start"), levels=stage_osc.model_levels(corner.vdd))
    for name, value in osc["cnode_f"].items():
        say(f"cnode_{name}_pf", value * 1e12)
    slopes = [osc["kvco_flatness"][band]["mean_hz_per_v"] / 1e6 for band in sorted(osc["bands"])]
    say("kvco_min_mhz_per_v", min(slopes))
    say("kvco_max_mhz_per_v", max(slopes))
    return osc


class Bands(dict):
    """Tuning tables simulated only for the bands that the band search asks for."""

    def __init__(self, corner):
        super().__init__()
        self.corner = corner
        self.cnode_f = None
        self.searched = {}

    def table(self, band):
        if band not in self:
            skip = ("hold", "start") if self.cnode_f is None else ("hold", "start", "cnode")
            osc = stage_osc.run(self.corner, bands=[band], skip=skip,
                                levels=stage_osc.model_levels(self.corner.vdd))
            if self.cnode_f is None:
                self.cnode_f = osc["cnode_f"]
            self[band] = osc
        return self[band]

    def f_vmid(self):
        bands = self

        class Lazy(dict):
            def __missing__(self, band):
                if band not in bands.searched:
                    mid = stage_osc.hold_levels(bands.corner.vdd)["mid"]
                    osc = stage_osc.run(bands.corner, bands=[band], skip=("hold", "start", "cnode"),
                                        levels=[mid])
                    bands.searched[band] = osc["f_vmid_hz"][band]
                return bands.searched[band]
        return Lazy()

    def merged(self):
        """The stage's result over the bands simulated so far."""
        osc = {"bands": {}, "kvco_hz_per_v": {}, "f_vmid_hz": {}, "cnode_f": self.cnode_f}
        for band, part in self.items():
            for key in ("bands", "kvco_hz_per_v", "f_vmid_hz"):
                osc[key][band] = part[key][band]
        return osc


def run_blocks(corner):
    div = stage_div.run(corner, full=False)
    say("div_delay_ps", div["delay_ck_p0_s"] * 1e12)
    say("div_phase_error_ps", div["phase_error_max_s"] * 1e12)
    pump = stage_pump.run(corner)
    say("pfd_reset_ps", pump["reset_pulse_s"] * 1e12)
    say("r1_kohm", pump["r1_ohm"] / 1e3)
    say("c1_pf", pump["c1_f"] * 1e12)
    say("c2_pf", pump["c2_f"] * 1e12)
    return div, pump


def loop_params(osc, div, pump, band, trim):
    """Model parameters of one band and pump setting, all from this corner's benches."""
    table = osc["bands"][band]
    volts = np.asarray(table["v"], dtype=float)
    freqs = np.asarray(table["f_hz"], dtype=float)
    order = np.argsort(volts)
    hold = pump["hold_v"]
    points = [hold["lo"], hold["mid"], hold["hi"]]
    up = np.interp(volts[order], points, pump["icp_up_a"][(band >> 2, trim)])
    down = np.interp(volts[order], points, pump["icp_dn_a"][(band >> 2, trim)])
    node = max(osc["cnode_f"].values())
    return pll.LoopParams(
        fref_hz=FREF, n=N, v_table=volts[order], f_table=freqs[order],
        icp_up_a=up, icp_dn_a=down, leak_a=pump["charge_offset_c"] * FREF,
        r1_ohm=pump["r1_ohm"], c1_f=pump["c1_f"], c2_f=pump["c2_f"] + node,
        reset_s=pump["reset_pulse_s"], feedback_delay_s=div["delay_ck_p0_s"])


def trim_of(osc, pump, band):
    table = osc["bands"][band]
    volts = np.asarray(table["v"], dtype=float)
    freqs = np.asarray(table["f_hz"], dtype=float)
    order = np.argsort(volts)
    f_lo = float(np.interp(pump["hold_v"]["lo"], volts[order], freqs[order]))
    f_hi = float(np.interp(pump["hold_v"]["hi"], volts[order], freqs[order]))
    return calibration.trim(f_lo, f_hi, band)


def calibrate(osc, pump):
    """The logic's band search and trim, on this corner's oscillator bench."""
    band = calibration.band_search(osc["f_vmid_hz"], N * FREF)
    return band, {each: trim_of(osc, pump, each) for each in sorted(osc["bands"])}


def run_model(corner, osc, div, pump):
    band, trims = calibrate(osc, pump)
    hold = pump["hold_v"]
    worst = dict(fc_min=np.inf, fc_max=-np.inf, pm_min=np.inf)
    saturated = 0
    for each in sorted(osc["bands"]):
        code, clipped = trims[each]
        saturated += int(clipped)
        params = loop_params(osc, div, pump, each, code)
        sweep = pll.sweep_open_loop(params, hold["lo"], hold["hi"])
        worst["fc_min"] = min(worst["fc_min"], sweep["fc_min"])
        worst["fc_max"] = max(worst["fc_max"], sweep["fc_max"])
        worst["pm_min"] = min(worst["pm_min"], sweep["pm_min"])
    say("band", band)
    say("trim", trims[band][0])
    say("trim_saturated_bands", saturated)
    say("bw_min_mhz", worst["fc_min"] / 1e6)
    say("bw_max_mhz", worst["fc_max"] / 1e6)
    say("pm_min_deg", worst["pm_min"])
    return band, trims


def cycles_to_settle(params, v_lock, start, limit=1e-12, margin=40, longest=400):
    """Reference cycles the model needs to hold the error under limit, plus a margin."""
    trace = pll.simulate(params, v_lock, v_lock, start, longest)["error_s"]
    locked = np.median(trace[-20:])
    outside = np.nonzero(np.abs(trace - locked) >= limit / 2)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    return min(longest, max(80, settled + margin))


def fit_lock(poly, centre, target=N * FREF):
    """VCTRL at which the fitted oscillator runs at the target, nearest the centre."""
    f0, k1, k2, k3 = poly
    roots = np.roots([k3, k2, k1, f0 - target])
    real = roots[np.abs(roots.imag) < 1e-9].real
    if real.size == 0:
        raise MeasureError("fit_lock: the fitted oscillator never reaches the target")
    return centre + float(real[np.argmin(np.abs(real))])


def correction_checks(wave, reference, errors, starts, locked, cycles):
    """VCTRL's first move and the error's decay after each start of a phase error."""
    right = []
    for cycle in starts:
        edge = reference[cycle]
        before = np.interp(edge - 1e-9, wave["time"], wave["vctrl"])
        after = np.interp(edge + 4e-9, wave["time"], wave["vctrl"])
        window = errors[cycle:cycle + cycles] - locked
        right.append(stage_loop.corrects(window, before, after, cycles))
    return all(right)


def with_locked_error(params, error, v_lock):
    """The model with its static error set to a measured one, through the net charge per cycle."""
    up = pll.pump_current(params.icp_up_a, params, v_lock)
    down = pll.pump_current(params.icp_dn_a, params, v_lock)
    excess = error * (up if error < 0 else down) * params.kvco_sign
    leak = (excess - params.kvco_sign * (up - down) * params.reset_s) / params.period_s
    return dataclasses.replace(params, leak_a=leak)


def run_loop(corner, osc, div, pump, band, trims, whole=False):
    trim = trims[band][0]
    params = loop_params(osc, div, pump, band, trim)
    v_lock, model_error = pll.locked_state(params)
    kvco = pll.kvco_at(params, v_lock)
    say("locked_error_model_ps", model_error * 1e12)
    say("loop_whole_run", int(whole))
    deck = stage_loop.LoopDeck(corner, band, trim)

    # the locked error of detector and pump, from a short run of the fit
    table = osc["bands"][band]
    poly = stage_loop.fit_polynomial(table["v"], table["f_hz"], v_lock)
    v_fit = fit_lock(poly, v_lock)
    levels = sorted((pump["hold_v"][name], osc["cnode_f"][f"v{name}"]) for name in ("lo", "mid", "hi"))
    cnode = float(np.interp(v_fit, *zip(*levels)))
    fit = stage_loop.FitDeck(corner, band, trim)
    _, probe = fit.settle(poly, v_lock, cnode, v_fit, PROBE_CYCLES, model_error, name="fit_probe",
                          error=0.0)
    offset = float(np.median(probe[-10:]))
    say("locked_error_ps", offset * 1e12)
    params = with_locked_error(params, offset, v_lock)
    cycles = cycles_to_settle(params, v_lock, offset + stage_loop.START_ERROR)
    say("loop_cycles", cycles)

    if whole:
        record, wave, steps = deck.settle(v_lock, v_lock, kvco, cycles, offset)
        reference = deck.reference_edges(wave)
        errors = measure.pair_edges(reference, deck.divider_edges(wave))
        settling = errors[:cycles]
        starts, step_cycles = sorted(steps), stage_loop.STEP_CYCLES
        compare = settling
        counted = (cycles - 11, cycles - 1)
        power_end = reference[cycles - 1]
    else:
        _, settling = fit.settle(poly, v_lock, cnode, v_fit, cycles, offset)
        record, wave, half = deck.ten_cycles(v_lock, v_lock, kvco, offset)
        reference = deck.reference_edges(wave)
        errors = measure.pair_edges(reference, deck.divider_edges(wave))
        starts, step_cycles = (0, half), half
        compare = errors[:half]
        counted = (0, stage_loop.STEP_CYCLES - 1)
        power_end = reference[-1]

    say("prerun_freq_error_khz", record["prerun_freq_error_khz"])
    say("first_error_ps", (settling[0] - np.median(settling[-20:])) * 1e12)
    say("lock_error_ps", measure.settled_error(settling, 20) * 1e12)

    divider = deck.divider_edges(wave)
    first, last = counted
    span = divider[(divider > reference[first] - 5e-9) & (divider < reference[last] + 5e-9)]
    say("count_error", stage_loop.count_error(deck.tank_edges(wave), span))

    locked = np.median(settling[-20:]) if whole else offset
    say("correction_ok", int(correction_checks(wave, reference, errors, starts, locked,
                                               step_cycles)))

    predicted = pll.simulate(params, record["v_start"], record["v_zero"], compare[0],
                             compare.size)["error_s"]
    last_cycles = min(20, compare.size)
    say("step_error_pct", stage_loop.step_error_pct(compare, predicted, stage_loop.START_ERROR,
                                                   last=last_cycles) if whole else
        100 * float(np.max(np.abs(compare - predicted))) / stage_loop.START_ERROR)

    power = measure.mean_power(wave["time"], -wave["i_vdd"], corner.vdd,
                               power_end - 5 / FREF, power_end)
    say("power_mw", power * 1e3)

    trace = {"corner": corner.name, "band": band, "trim": trim, "whole": whole,
             "settling_ps": list(settling * 1e12),
             "model_ps": list(pll.simulate(params, v_lock, v_lock, settling[0],
                                           settling.size)["error_s"] * 1e12),
             "transistor_ps": list(errors * 1e12), "transistor_model_ps": list(predicted * 1e12)}
    (Path(corner.workdir) / "loop_errors.json").write_text(json.dumps(trace))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=["osc", "model", "loop", "loop_whole"])
    parser.add_argument("--corner")
    parser.add_argument("--dir", help="run folder outside signoff (default build/design/CORNER)")
    args = parser.parse_args()
    corner = Corner(args.corner, args.dir)
    try:
        if args.stage == "osc":
            run_osc(corner)
            return 0
        if args.stage == "model":
            osc = run_tables(corner)
            div, pump = run_blocks(corner)
            run_model(corner, osc, div, pump)
            return 0
        div, pump = run_blocks(corner)
        bands = Bands(corner)
        band = calibration.band_search(bands.f_vmid(), N * FREF)
        bands.table(band)
        osc = bands.merged()
        trims = {band: trim_of(osc, pump, band)}
        say("band", band)
        say("trim", trims[band][0])
        run_loop(corner, osc, div, pump, band, trims, whole=args.stage == "loop_whole")
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"corner.py {args.stage}: {error}", file=sys.stderr)
        return 1
    finally:
        for name, seconds in corner.cpu_seconds.items():
            print(f"cpu {name} {seconds} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
