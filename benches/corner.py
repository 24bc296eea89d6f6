"""Command bench: block benches, the loop model and the closed loop at one corner.

    python3 benches/corner.py osc|model|gain|loop|loop_whole|jitter [--corner NAME]

Inside signoff the corner comes from $SIGNOFF_CORNER; every figure is printed as
'name = number'. Any failed simulation or measurement exits non-zero.
"""

import argparse
import dataclasses
import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import (drift, logic_cases, measure, stage_div, stage_loop, stage_loopnoise, stage_osc,  # noqa: E402
                     stage_pump)
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from model import calibration, noise, pll  # noqa: E402

FREF = 100e6
N = 24
NODE_GUESS_F = 0.7e-12
ROOT = Path(__file__).resolve().parent.parent
F_TARGET = stage_loop.F_TARGET
PFD_CODE = stage_pump.PFD_CODE
NOISE_CORNER = "tt_27C_1v80"
INBAND_HZ = (100e3, 1e6)
SWEEP_POINTS = 21
STEP_OF_STATE = {0: "enable", 1: "start", 2: "search", 3: "pair", 4: "trim", 5: "release", 6: "acquisition",
                 7: "acquisition"}


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_osc(corner):
    """Range and overlap at the window's ends, start-up margin and device stress."""
    osc = stage_osc.run(corner, skip=("hold", "cnode"), levels=stage_osc.WINDOW)
    enabled = stage_osc.enable_start(corner)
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

    # the row: the settled tank at the window's ends and a start from EN there
    settled = stage_osc.worst_stress({band: stress["settled"] for band, stress in osc["stress_v"].items()})
    started = stage_osc.worst_stress(enabled["stress_v"])
    bound = stage_osc.worst_stress({band: stress["whole"] for band, stress in osc["stress_v"].items()})
    row = stage_osc.row_stress({"settled tuning point": settled, "start from EN": started})
    groups, worst = stage_osc.stress_groups(row)
    for group in stage_osc.STRESS_GROUPS:
        if group in groups:
            say(f"stress_{group}_v", groups[group])
    say("stress_max_v", worst["value"])
    say("stress_settled_max_v", stage_osc.stress_groups(settled)[1]["value"])
    say("stress_enable_max_v", stage_osc.stress_groups(started)[1]["value"])
    say("stress_start_op_v", stage_osc.stress_groups(bound)[1]["value"])
    print(stage_osc.stress_line(worst), flush=True)
    (Path(corner.workdir) / "stress.json").write_text(
        json.dumps({"row": row, "settled": settled, "start_enable": started, "start_op": bound}, indent=1))
    return osc


def run_tables(corner):
    """Every band on the model's control levels, and the VCTRL node capacitance."""
    osc = stage_osc.run(corner, skip=("hold", "start"), levels=stage_osc.model_levels(corner.vdd))
    for name, value in osc["cnode_f"].items():
        say(f"cnode_{name}_pf", value * 1e12)
    slopes = [osc["kvco_flatness"][band]["mean_hz_per_v"] / 1e6 for band in sorted(osc["bands"])]
    say("kvco_min_mhz_per_v", min(slopes))
    say("kvco_max_mhz_per_v", max(slopes))

    flat = kvco_flatness(osc["kvco_flatness"])
    for band, figures in sorted(flat["bands"].items()):
        say(f"band{band}_kvco_low_pct", 100 * figures["low"])
        say(f"band{band}_kvco_high_pct", 100 * figures["high"])
        say(f"band{band}_kvco_mean_mhz_per_v", figures["mean_hz_per_v"] / 1e6)
    say("kvco_flat_low_pct", 100 * flat["low"])
    say("kvco_flat_low_band", flat["low_band"])
    say("kvco_flat_high_pct", 100 * flat["high"])
    say("kvco_flat_high_band", flat["high_band"])
    say("kvco_band8_mhz_per_v", flat["reference_hz_per_v"] / 1e6)
    return osc


def kvco_flatness(flatness, reference_band=8):
    """Each band's least and greatest local Kvco against its mean over V_mid +- 0.4 V, and the worst
    of each over the bands.

    flatness maps a band code to the osc stage's low, high (fractions of the mean) and mean_hz_per_v.
    """
    if not isinstance(flatness, dict) or not flatness:
        raise MeasureError("kvco_flatness: no bands")
    bands = {}
    for band, figures in flatness.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 15:
            raise MeasureError(f"kvco_flatness: band {band!r}")
        try:
            low, high, mean = (float(figures[key]) for key in ("low", "high", "mean_hz_per_v"))
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"kvco_flatness: band {band} garbled ({error!r})") from None
        if not all(np.isfinite([low, high, mean])) or not mean > 0 or not low <= 0 <= high:
            raise MeasureError(f"kvco_flatness: band {band} has low {low!r}, high {high!r}, mean {mean!r}")
        bands[int(band)] = {"low": low, "high": high, "mean_hz_per_v": mean}
    if reference_band not in bands:
        raise MeasureError(f"kvco_flatness: no band {reference_band}")
    low_band = min(bands, key=lambda band: bands[band]["low"])
    high_band = max(bands, key=lambda band: bands[band]["high"])
    return {"bands": bands, "low": bands[low_band]["low"], "low_band": low_band,
            "high": bands[high_band]["high"], "high_band": high_band,
            "reference_hz_per_v": bands[reference_band]["mean_hz_per_v"]}


class Bands(dict):
    """Tuning tables simulated only for the bands that the band search asks for."""

    def __init__(self, corner):
        super().__init__()
        self.corner = corner
        self.searched = {}

    def table(self, band):
        if band not in self:
            self[band] = stage_osc.run(self.corner, bands=[band], skip=("hold", "start", "cnode"),
                                       levels=stage_osc.model_levels(self.corner.vdd))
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
        osc = {"bands": {}, "kvco_hz_per_v": {}, "f_vmid_hz": {}}
        for band, part in self.items():
            for key in ("bands", "kvco_hz_per_v", "f_vmid_hz"):
                osc[key][band] = part[key][band]
        return osc


def run_blocks(corner, release=True):
    div = stage_div.run(corner, full=False)
    say("div_delay_ps", div["delay_ck_p0_s"] * 1e12)
    say("div_phase_error_ps", div["phase_error_max_s"] * 1e12)
    say("p0_rise_ps", div["rise_p0_s"] * 1e12)
    unit = stage_pump.unit_current(corner)
    say("unit_current_ua", unit * 1e6)
    pump = stage_pump.at_unit_current(stage_pump.run(corner, release=release), unit)
    say("pfd_reset_ps", pump["reset_pulse_s"] * 1e12)
    say("pfd_reset_mismatch_ps", pump["reset_mismatch_s"] * 1e12)
    say("pump_turn_on_ps", pump["pump_turn_on_s"] * 1e12)
    say("static_offset_ps", pump["static_offset_s"] * 1e12)
    say("charge_slope_ratio", pump["charge_slope_ratio"])
    say("icp_design_ma", pump["icp_design_a"] * 1e3)
    say("pump_mismatch_pct", pump["mismatch_pct"])
    say("pump_code_error_pct", pump["code_error_pct"])
    say("hold_settle_us", pump["hold_settle_s"] * 1e6)
    say("r1_kohm", pump["r1_ohm"] / 1e3)
    say("c1_pf", pump["c1_f"] * 1e12)
    say("c2_pf", pump["c2_f"] * 1e12)
    if not release:
        return div, pump
    say("release_vctrl_v", pump["release"]["vctrl"])
    say("release_zero_v", pump["release"]["zero"])
    say("release_slow_v", pump["release"]["vctrl_slow"])
    say("acquire_c1_move_mv", pump["acquire"]["first_v"] * 1e3)
    say("acquire_drift_mv", pump["acquire"]["drift_v"] * 1e3)
    say("acquire_kick_signed_mv", pump["acquire"]["kick_v"] * 1e3)
    say("acquire_kick_mv", abs(pump["acquire"]["kick_v"]) * 1e3)
    say("lockwin_ns", pump["lockwin_s"] * 1e9)
    return div, pump


def loop_blocks(corner):
    """The blocks as far as the loop bench needs them: the dividers, the holds and filter at
    DC, the band by the logic's search, and the pump at the chosen code and the design code."""
    div = stage_div.run(corner, full=False)
    say("div_delay_ps", div["delay_ck_p0_s"] * 1e12)
    say("p0_rise_ps", div["rise_p0_s"] * 1e12)
    unit = stage_pump.unit_current(corner)
    say("unit_current_ua", unit * 1e6)
    taps, network = stage_pump.run_hold(corner)
    bands = Bands(corner)
    band = calibration.band_search(bands.f_vmid(), N * FREF)
    bands.table(band)
    osc = bands.merged()
    trims = {band: trim_of(osc, {"hold_v": taps}, band)}

    codes = {(band >> 2, trims[band][0]), PFD_CODE}
    pump = {**stage_pump.pump_at_codes(corner, codes, taps), **network}
    pump["icp_design_a"] = float(np.mean([pump[key][PFD_CODE][1] for key in ("icp_up_a", "icp_dn_a")]))
    pump.update(stage_pump.detector_timing(corner, pump["icp_design_a"]))
    pump = stage_pump.at_unit_current(pump, unit)
    say("pfd_reset_ps", pump["reset_pulse_s"] * 1e12)
    say("static_offset_ps", pump["static_offset_s"] * 1e12)
    say("icp_design_ma", pump["icp_design_a"] * 1e3)
    return div, pump, osc, band, trims


def pulse_timing(pump):
    """The reset pulse and the DN extension of the model, from the detector's bench."""
    reset = pump["reset_pulse_up_s"]
    bench_up, bench_down = (pump[key][PFD_CODE][1] for key in ("icp_up_a", "icp_dn_a"))
    extra = ((bench_up - bench_down) * reset - pump["charge_offset_c"]) / bench_down
    return reset, extra


def loop_params(osc, div, pump, band, trim, vctrl=None, node_f=None):
    """Model parameters of one band and pump setting, all from this corner's benches.

    The oscillator's share of the VCTRL node is node_f where given, else taken
    at vctrl, or at its largest without either. The detector's DN pulse outlasts UP, and that skew together with the
    pump's mismatch charge at zero error is one DN extension, delivered inside
    the pulse as in the circuit.
    """
    table = osc["bands"][band]
    volts = np.asarray(table["v"], dtype=float)
    freqs = np.asarray(table["f_hz"], dtype=float)
    order = np.argsort(volts)
    hold = pump["hold_v"]
    points = [hold["lo"], hold["mid"], hold["hi"]]
    up = np.interp(volts[order], points, pump["icp_up_a"][(band >> 2, trim)])
    down = np.interp(volts[order], points, pump["icp_dn_a"][(band >> 2, trim)])
    if node_f is not None:
        node = node_f
    elif vctrl is None:
        node = max(osc["cnode_f"].values())
    else:
        node = node_at(osc, pump, vctrl)
    reset, extra = pulse_timing(pump)
    return pll.LoopParams(
        fref_hz=FREF, n=N, v_table=volts[order], f_table=freqs[order],
        icp_up_a=up, icp_dn_a=down, r1_ohm=pump["r1_ohm"], c1_f=pump["c1_f"],
        c2_f=pump["c2_f"] + node, reset_s=reset, dn_extra_s=extra,
        feedback_delay_s=div["delay_ck_p0_s"])


def node_at(osc, pump, vctrl):
    """The oscillator's share of the VCTRL node at vctrl, between its values at the three holds."""
    levels = sorted((pump["hold_v"][name], osc["cnode_f"][f"v{name}"]) for name in stage_pump.HOLDS)
    return float(np.interp(vctrl, *zip(*levels)))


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


def run_model(corner, osc, div, pump, own_code=False):
    """Bandwidth and margin of every band after trim, with the charge gain of the detector's design
    code; with own_code, the bands at the least and greatest fc also with the charge gain of their
    own code at that VCTRL, and the fastest band again where its tuning slope peaks, the rows taking
    the worst of these."""
    band, trims = calibrate(osc, pump)
    hold = pump["hold_v"]
    levels = [hold[name] for name in ("lo", "mid", "hi")]
    cnodes = {name: osc["cnode_f"][f"v{name}"] for name in stage_pump.HOLDS}
    ratios = stage_pump.charge_gains(corner, pump, cnodes, pump["static_offset_s"], div["p0_period"])
    for name, ratio in zip(("lo", "mid", "hi"), ratios):
        say(f"charge_gain_ratio_{name}", ratio)
    sweeps = {}
    saturated = 0
    for each in sorted(osc["bands"]):
        code, clipped = trims[each]
        saturated += int(clipped)
        params = stage_pump.with_charge_gain(loop_params(osc, div, pump, each, code), levels, ratios)
        sweeps[each] = pll.sweep_open_loop(params, hold["lo"], hold["hi"], points=SWEEP_POINTS)
    slowest = min(sweeps, key=lambda each: sweeps[each]["fc_min"])
    fastest = max(sweeps, key=lambda each: sweeps[each]["fc_max"])
    worst = {"fc_min": sweeps[slowest]["fc_min"], "fc_max": sweeps[fastest]["fc_max"],
             "pm_min": min(sweep["pm_min"] for sweep in sweeps.values())}
    say("band", band)
    say("trim", trims[band][0])
    say("trim_saturated_bands", saturated)
    for name, each, key in (("slowest", slowest, "fc_min"), ("fastest", fastest, "fc_max")):
        say(f"{name}_band", each)
        say(f"{name}_trim", trims[each][0])
        say(f"{name}_vctrl_v", sweeps[each][f"at_v_{key}"])
    if own_code:
        probes = [("slowest", slowest, sweeps[slowest]["at_v_fc_min"]),
                  ("fastest", fastest, sweeps[fastest]["at_v_fc_max"])]
        peak = slope_peak(loop_params(osc, div, pump, fastest, trims[fastest][0]), hold["lo"], hold["hi"])
        say("fastest_peak_vctrl_v", peak)
        if peak != probes[1][2]:
            probes.append(("fastest_peak", fastest, peak))
        for name, each, vctrl in probes:
            fc, pm = own_code_loop(corner, osc, div, pump, each, trims[each][0], vctrl, name)
            worst["fc_min"] = min(worst["fc_min"], fc)
            worst["fc_max"] = max(worst["fc_max"], fc)
            worst["pm_min"] = min(worst["pm_min"], pm)
    say("bw_min_mhz", worst["fc_min"] / 1e6)
    say("bw_max_mhz", worst["fc_max"] / 1e6)
    say("pm_min_deg", worst["pm_min"])
    return ratios


def slope_peak(params, low, high):
    """VCTRL of the steepest tuning slope from low to high, on the open-loop sweep's grid."""
    if not low < high:
        raise ValueError(f"slope_peak: window {low} to {high} is empty")
    volts = np.linspace(low, high, SWEEP_POINTS)
    slopes = params.kvco_sign * pll.Tuning(params).slope(volts)
    return float(volts[int(np.argmax(slopes))])


def own_code_loop(corner, osc, div, pump, band, trim, vctrl, name):
    """fc and margin of one band at one VCTRL with the pump's charge gain measured at the band's own
    code and that VCTRL, where the other bands take the detector's design code."""
    cnode = node_at(osc, pump, vctrl)
    ratio = lock_charge_gain(corner, pump, cnode, vctrl, div["p0_period"], code=(band >> 2, trim),
                             name=f"fit_pump_{name}")
    say(f"charge_gain_ratio_{name}", ratio)
    params = stage_pump.with_charge_gain(loop_params(osc, div, pump, band, trim), [vctrl], [ratio])
    fc, pm = pll.open_loop(params, vctrl)
    say(f"{name}_own_code_mhz", fc / 1e6)
    say(f"{name}_own_code_pm_deg", pm)
    return fc, pm


def lock_params(osc, div, pump, ratios, band, trim):
    """The model at the lock of one band and trim, with the oscillator's share of the node there."""
    levels = [pump["hold_v"][name] for name in stage_pump.HOLDS]
    params = stage_pump.with_charge_gain(loop_params(osc, div, pump, band, trim), levels, ratios)
    v_lock = pll.locked_state(params).vctrl
    params = stage_pump.with_charge_gain(loop_params(osc, div, pump, band, trim, vctrl=v_lock), levels, ratios)
    return params, v_lock


def inband(freq_hz, s_phi, band=INBAND_HZ):
    """L(f) at both ends of the band and the highest L(f) between them."""
    freq = np.asarray(freq_hz, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("inband: the grid does not cover the band")
    ends = [float(noise.dbc(np.exp(np.interp(np.log(edge), np.log(freq), np.log(s_phi))))) for edge in band]
    return ends[0], ends[1], max(float(np.max(noise.dbc(np.asarray(s_phi)[inside]))), *ends)


def run_noise(corner, osc, div, pump, ratios):
    """The model bench's jitter: the band and trim of its own calibration over every band."""
    band, trims = calibrate(osc, pump)
    trim = trims[band][0]
    params, v_lock = lock_params(osc, div, pump, ratios, band, trim)
    noise_estimate(corner, "model", params, v_lock, band, trim, pump)


def lock_charge_gain(corner, pump, cnode, v_lock, p0, code=PFD_CODE, name="fit_pump_lock"):
    """The pump's charge gain against its DC current at one VCTRL alone, as charge_gains takes it at the
    holds, at the detector's design code unless another is given."""
    high, trim = code
    fit = stage_loop.FitDeck(corner, high << 2, trim, p0)
    probe = fit.pump_probe(v_lock, cnode, v_lock, pump["static_offset_s"], name=name)
    levels = [pump["hold_v"][hold] for hold in stage_pump.HOLDS]
    direct = np.mean([np.interp(v_lock, levels, pump[key][code]) for key in ("icp_up_a", "icp_dn_a")])
    return probe["gain_a"] / direct


def jitter_params(corner, osc, div, pump, band, trim):
    """The model at the lock of one band and trim, with the oscillator's share of VCTRL and the pump's
    charge gain measured at that lock rather than at the three holds."""
    v_lock, _ = pll.locked_state(loop_params(osc, div, pump, band, trim, node_f=NODE_GUESS_F))
    cnode = stage_osc.node_capacitance(corner, {"lock": v_lock}, band=band)["lock"]
    say("cnode_lock_pf", cnode * 1e12)
    ratio = lock_charge_gain(corner, pump, cnode, v_lock, div["p0_period"])
    say("charge_gain_ratio_lock", ratio)
    params = stage_pump.with_charge_gain(loop_params(osc, div, pump, band, trim, node_f=cnode), [v_lock], [ratio])
    return params, v_lock


def run_jitter(corner):
    """Band and trim as the loop bench finds them, then the jitter estimate at their lock."""
    div, pump, osc, band, trims = loop_blocks(corner)
    trim = trims[band][0]
    say("band", band)
    say("trim", trim)
    params, v_lock = jitter_params(corner, osc, div, pump, band, trim)
    noise_estimate(corner, "jitter", params, v_lock, band, trim, pump)


def source_levels(freq_hz, spectra, offset=1e6):
    """L(offset) in dBc/Hz of each source's spectrum at the output."""
    freq = np.asarray(freq_hz, dtype=float)
    if not freq[0] <= offset <= freq[-1]:
        raise MeasureError(f"source_levels: {offset:g} Hz lies outside the grid")
    levels = {}
    for name, values in spectra.items():
        try:
            _, values = noise.check_spectrum(freq, values, name)
        except ValueError as error:
            raise MeasureError(f"source_levels: {error}") from None
        if np.any(values <= 0):
            raise MeasureError(f"source_levels: {name} has no noise somewhere on the grid")
        levels[name] = float(noise.dbc(np.exp(np.interp(np.log(offset), np.log(freq), np.log(values)))))
    return levels


def noise_estimate(corner, stage, params, v_lock, band, trim, pump):
    """Phase noise and jitter by source at one band's lock, an estimate from device noise."""
    from benches import stage_oscnoise

    loop = noise.Loop.at_lock(params, v_lock)
    say("noise_vctrl_v", v_lock)
    say("noise_kvco_mhz_per_v", loop.kvco_hz_per_v / 1e6)
    say("noise_icp_ma", loop.icp_a * 1e3)
    say("noise_c2_pf", loop.c2_f * 1e12)
    freq = noise.FREQ_HZ
    oscillator = stage_oscnoise.oscillator_noise(corner, band, v_lock, freq)
    sources = stage_loopnoise.run(corner, band, trim, v_lock, pump["reset_pulse_s"], pump["r1_ohm"], FREF,
                                  N, freq)["sources"]
    sources.update(stage_loopnoise.oscillator_sources(oscillator, freq, taken=sources))
    result = noise.budget(loop, freq, sources)

    say("rj_ps", result["rj_s"] * 1e12)
    for name, seconds in result["jitter_s"].items():
        say(f"jitter_{name}_ps", seconds * 1e12)
    for name, level in source_levels(freq, result["spectra"]).items():
        say(f"locked_pn_1mhz_{name}_dbc", level)
    say("osc_pn_1mhz_dbc", oscillator["pn_1mhz_dbc"])
    low, high, worst = inband(freq, result["total"])
    say("inband_pn_100khz_dbc", low)
    say("inband_pn_1mhz_dbc", high)
    say("inband_pn_dbc", worst)

    spectra = {
        "generated_by": f"generated by benches/corner.py {stage} at {corner.name}, {source_commit()}",
        "estimate": "phase noise estimated from device noise (.noise at the bias points and the ISF)",
        "corner": corner.name, "band": band, "trim": trim, "vctrl_v": v_lock, "f0_hz": loop.f0_hz,
        "freq_hz": freq.tolist(), "kinds": {name: kind for name, (kind, _) in sources.items()},
        "s_phi": {name: values.tolist() for name, values in result["spectra"].items()},
        "total": result["total"].tolist(), "rj_ps": result["rj_s"] * 1e12,
        "jitter_ps": {name: seconds * 1e12 for name, seconds in result["jitter_s"].items()},
        "osc_pn_1mhz_dbc": float(oscillator["pn_1mhz_dbc"]),
    }
    (Path(corner.workdir) / "phase_noise.json").write_text(json.dumps(spectra) + "\n")


def source_commit():
    """The checked-out commit, marked when the tree has changes to tracked files."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {commit}" + (" with local changes" if changes else "")


def logic_case(corner, osc, div, pump, ratios):
    """The corner's parameters for the plant that the logic's benches close around the RTL."""
    reset, extra = pulse_timing(pump)
    bands = {}
    for band in sorted(osc["bands"]):
        volts = np.asarray(osc["bands"][band]["v"], dtype=float)
        order = np.argsort(volts)
        bands[str(band)] = {"v": volts[order].tolist(),
                            "f_hz": np.asarray(osc["bands"][band]["f_hz"], dtype=float)[order].tolist()}
    currents = {key: {f"{high},{trim}": [float(amps) for amps in values]
                      for (high, trim), values in sorted(pump[key].items())}
                for key in ("icp_up_a", "icp_dn_a")}
    case = {
        "generated_by": f"generated by benches/corner.py model at {corner.name}, {source_commit()}",
        "corner": corner.name, "vdd": float(corner.vdd), "temp": float(corner.temp),
        "fref_hz": FREF, "n": N,
        "hold_v": {name: float(pump["hold_v"][name]) for name in stage_pump.HOLDS},
        "hold_settle_s": float(pump["hold_settle_s"]),
        "bands": bands,
        "pump": currents,
        "charge_gain_ratios": [float(ratio) for ratio in ratios],
        "r1_ohm": float(pump["r1_ohm"]), "c1_f": float(pump["c1_f"]), "c2_f": float(pump["c2_f"]),
        "cnode_f": {name: float(osc["cnode_f"][f"v{name}"]) for name in stage_pump.HOLDS},
        "reset_s": float(reset), "dn_extra_s": float(extra),
        "feedback_delay_s": float(div["delay_ck_p0_s"]), "leak_a": float(pump["leak_mid_a"]),
        "release": {name: float(pump["release"][name]) for name in ("vctrl", "zero", "vctrl_slow")},
        "lockwin_s": float(pump["lockwin_s"]),
    }
    logic_cases.check_case(case)
    return case


def write_case(corner, case):
    path = Path(corner.workdir) / "logic_case.json"
    path.write_text(json.dumps(case, indent=1) + "\n")
    return path


def cold_start_steps(states, cold_start_us, period_us=1e6 / FREF):
    """Microseconds in each step of the sequence from the edge that samples EN to the cold start's end.

    states holds STATUS.STATE for every cycle from that edge. The enable entry is EN's synchroniser,
    and the acquisition runs from pump on to the end, locked cycles included.
    """
    end = round(cold_start_us / period_us)
    if abs(end * period_us - cold_start_us) > 1e-6 or not 0 < end <= len(states):
        raise MeasureError(f"cold_start_steps: {cold_start_us} us does not fit a trace of {len(states)} cycles")
    cycles = {name: 0 for name in STEP_OF_STATE.values()}
    for state in states[:end]:
        if state not in STEP_OF_STATE:
            raise MeasureError(f"cold_start_steps: state {state} in a cold start")
        cycles[STEP_OF_STATE[state]] += 1
    missing = [name for name, count in cycles.items() if count == 0 and name != "enable"]
    if missing:
        raise MeasureError(f"cold_start_steps: no {', '.join(missing)} before the end")
    return {name: count * period_us for name, count in cycles.items()}


def run_cold_start(corner, osc, pump, path):
    """The logic's RTL in Icarus, closed around the model of this corner's case from enable."""
    from benches.logic import coldstart

    band, trims = calibrate(osc, pump)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = coldstart.cold_start(path, Path(corner.workdir) / "logic")
    except (RuntimeError, KeyError) as error:
        raise MeasureError(f"cold start: {error!r}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu_seconds["cold_start"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1)

    # the plant's tuning curves hold from enable; the bias_settle row (every tap within 5 mV by 1.0 us)
    # keeps that true once the 1 us start step ends and the band search begins
    say("cold_start_us", result["cold_start_us"])
    for name, value in cold_start_steps(result["trace"]["state"], result["cold_start_us"]).items():
        say(f"cold_start_{name}_us", value)
    say("cold_start_checks_ok", int(result["passed"]))
    for problem in result["problems"]:
        print(f"cold start: {problem}", file=sys.stderr)
    say("logic_band", result["band"])
    say("logic_trim", result["trim"])
    say("calibration_band", band)
    say("calibration_trim", trims[band][0])


def drift_inputs(corner, osc, div, pump, ratios):
    """The model bench's own figures at its temperature that the drift cases read."""
    bands = set(drift.BANDS) | {drift.neighbour(band) for band in drift.BANDS}
    return {"temp": corner.temp, "taps": pump["hold_v"],
            "network": {key: pump[key] for key in ("r1_ohm", "c1_f", "c2_f")},
            "tables": {band: osc["bands"][band] for band in bands}, "sweeps": pump["sweeps"],
            "unit": pump["unit_a"], "cnodes": {name: osc["cnode_f"][f"v{name}"] for name in stage_pump.HOLDS},
            "p0": div["p0_period"], "static_offset": pump["static_offset_s"], "ratios": ratios}


def run_drift(corner, osc, div, pump, ratios):
    """The drift cases, reading from the model's runs whatever they already hold."""
    drift.run(corner, drift_inputs(corner, osc, div, pump, ratios), lambda name, value: say(f"drift_{name}", value))


def cycles_to_settle(params, v_lock, start, limit=1e-12, margin=20, longest=200):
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
    """The model with its static error set to a measured one, through the DN extension."""
    up = pll.pump_current(params.icp_up_a, params, v_lock)
    down = pll.pump_current(params.icp_dn_a, params, v_lock)
    sign = params.kvco_sign
    balance = error * (down if error > 0 else up) - sign * params.leak_a * params.period_s
    skew = (up - down) * params.reset_s - balance
    return dataclasses.replace(params, dn_extra_s=skew / down if skew >= 0 else skew / up)


def with_pump(params, probe, v_lock):
    """The model with the pump measured in the open-loop probe: its currents scaled
    so that the side that carries a change of phase error about the locked error
    gives the measured charge gain, and its memory of VCTRL."""
    table = params.icp_up_a if probe["error_s"] < 0 else params.icp_dn_a
    scale = probe["gain_a"] / pll.pump_current(table, params, v_lock)
    return dataclasses.replace(params, icp_up_a=params.icp_up_a * scale,
                               icp_dn_a=params.icp_dn_a * scale, pulse_slope_f=probe["slope_f"],
                               pulse_lag_s=probe["lag_s"], pulse_highpass_s=probe["highpass_s"]), scale


def fitted_oscillator(params, poly, centre):
    """The model with the fitted deck's oscillator: its cubic, and no divider delay."""
    f0, k1, k2, k3 = poly
    offset = params.v_table - centre
    table = f0 + k1 * offset + k2 * offset**2 + k3 * offset**3
    return dataclasses.replace(params, f_table=table, feedback_delay_s=0.0)


def held_oscillator(params, vctrl, frequency):
    """The model with its tuning table moved to the frequency the deck's held oscillator ran at."""
    shift = frequency - float(pll.Tuning(params).frequency(vctrl))
    return dataclasses.replace(params, f_table=params.f_table + shift)


def start_state(prerun, reference, edge, delay):
    """VCTRL and the C1 node over the cycle before the first comparison's earlier edge, from the
    pre-run, which is the run itself until the detector is enabled."""
    first = min(reference[0], edge - delay)
    if not (prerun["time"][0] <= first - 9.5e-9 and first - 0.5e-9 <= prerun["time"][-1]):
        raise MeasureError("start_state: the pre-run does not cover the cycle before the first comparison")
    return stage_loop.mean_before(prerun, first)


def transistor_model(params, offset, v_lock, record, reference_delay):
    """The model's errors over a transistor run, and the held tank's creep, from block runs alone.

    params comes from the corner's benches, and offset and reference_delay (programmed reference
    edge to its crossing at the detector) from the fitted deck's probe. record is a LoopDeck run's:
    the start state and held frequency come from its last pre-run, the reference edges are as
    programmed, the first error is the first of them less the pre-run's P0 edge, and the creep is
    the held oscillator's. No wave of the run that the model is compared with enters.
    """
    reference = np.asarray(record["reference_s"], dtype=float)
    cycles = reference.size
    held_edges = record["held_tank_edges"]
    creep = stage_loop.drift_shift(held_edges, measure.frequency(held_edges, *record["freq_window"]), reference)
    steps = reference - reference[0] - np.arange(cycles) / FREF
    vctrl, zero = start_state(record["prerun"], reference, record["t_edge_s"], params.feedback_delay_s)
    held = held_oscillator(params, record["v_start"], record["held_freq_hz"])
    held = with_locked_error(held, offset, v_lock)
    first = reference[0] + reference_delay - record["t_edge_s"]
    predicted = pll.simulate(held, vctrl, zero, first, cycles, reference_shift_s=steps + creep)["error_s"]
    return predicted, creep


def run_loop(corner, osc, div, pump, band, trims, whole=False):
    trim = trims[band][0]
    # the lock point does not depend on the node's capacitance, which is then measured there
    v_lock, model_error = pll.locked_state(loop_params(osc, div, pump, band, trim, node_f=NODE_GUESS_F))
    say("locked_error_model_ps", model_error * 1e12)
    say("loop_whole_run", int(whole))
    # the whole run starts from a settled tank and bias; the ten cycles keep the plain start
    deck = stage_loop.LoopDeck(corner, band, trim, start=stage_loop.SETTLED if whole else stage_loop.PLAIN)
    table = osc["bands"][band]
    poly = stage_loop.fit_polynomial(table["v"], table["f_hz"], v_lock)
    v_fit = fit_lock(poly, v_lock)
    cnode = stage_osc.node_capacitance(corner, {"lock": v_fit}, band=band)["lock"]
    say("cnode_lock_pf", cnode * 1e12)
    params = loop_params(osc, div, pump, band, trim, node_f=cnode)
    kvco = pll.kvco_at(params, v_lock)
    say("kvco_lock_mhz_per_v", kvco / 1e6)

    # the loop deck's pre-runs first, for the tank's ripple on VCTRL that the fitted deck carries
    prepared = deck.prepare(v_lock, kvco)
    ripple = deck.ripple(prepared)
    for order, (amplitude, angle) in ripple.items():
        say(f"vctrl_ripple_{order}_mv", amplitude * 1e3)
        say(f"vctrl_ripple_{order}_deg", np.degrees(angle))

    # locked error, charge gain and memory of detector and pump, open loop around the fit
    fit = stage_loop.FitDeck(corner, band, trim, div["p0_period"], ripple=ripple)
    centre = fit.held_probe(v_lock, cnode, v_fit, model_error)["error_s"]
    say("locked_error_held_ps", centre * 1e12)
    probe = fit.pump_probe(v_lock, cnode, v_fit, centre)
    offset = probe["error_s"]
    say("locked_error_ps", offset * 1e12)
    say("pump_unit_ua", probe["unit_a"] * 1e6)
    say("pump_gain_ma", probe["gain_a"] * 1e3)
    say("pump_memory_ff", probe["slope_f"] * 1e15)
    say("pump_memory_lag_ns", probe["lag_s"] * 1e9)
    say("pump_memory_highpass_ns", probe["highpass_s"] * 1e9)
    say("pump_probe_spread_fc", probe["spread_c"] * 1e15)
    say("reference_delay_ps", probe["reference_delay_s"] * 1e12)
    params, scale = with_pump(params, probe, v_lock)
    say("pump_gain_ratio", scale)
    params = with_locked_error(params, offset, v_lock)
    cycles = cycles_to_settle(params, v_lock, offset + stage_loop.START_ERROR)
    say("loop_cycles", cycles)

    # the settling run with the fitted oscillator, and the model from its start
    # the model starts from the deck's preset and its programmed first error, not from the run's waves
    _, settling, _ = fit.settle(poly, v_lock, cnode, v_fit, cycles, offset)
    fitted_params = fitted_oscillator(params, poly, v_lock)
    first = offset + stage_loop.START_ERROR + probe["reference_delay_s"]
    fitted = pll.simulate(fitted_params, v_fit, v_fit, first, settling.size)["error_s"]
    forgetful = pll.simulate(dataclasses.replace(fitted_params, pulse_slope_f=0.0), v_fit, v_fit, first,
                             settling.size)["error_s"]
    step_fit = stage_loop.step_error_pct(settling, fitted, stage_loop.START_ERROR)
    fitted_run = "_fit" if whole else ""
    say(f"first_error{fitted_run}_ps", (settling[0] - np.median(settling[-20:])) * 1e12)
    say(f"lock_error{fitted_run}_ps", measure.settled_error(settling, 20) * 1e12)
    say("step_error_fit_pct", step_fit)

    if whole:
        record, wave, errors, steps = deck.settle(v_lock, kvco, cycles, offset, prepared)
        starts, step_cycles = sorted(steps), stage_loop.STEP_CYCLES
        counted = (cycles - 11, cycles - 1)
    else:
        record, wave, errors, half = deck.ten_cycles(v_lock, kvco, offset, prepared)
        starts, step_cycles = (0, half), half
        counted = (0, stage_loop.STEP_CYCLES - 1)
    say("prerun_freq_error_khz", record["prerun_freq_error_khz"])
    say("first_error_transistor_ps", (errors[0] - offset) * 1e12)
    say("transistor_runs", record["runs"])

    # the model from the last pre-run's state and the programmed reference, its oscillator where
    # the deck's was held and its locked error the fitted deck's
    predicted, creep = transistor_model(params, offset, v_lock, record, probe["reference_delay_s"])
    say("held_creep_ps", creep[-1] * 1e12)
    if whole:
        say("held_creep_max_ps", float(np.max(np.abs(creep))) * 1e12)
        settled = errors[:cycles]
        say("first_error_ps", (settled[0] - np.median(settled[-20:])) * 1e12)
        say("lock_error_ps", measure.settled_error(settled, 20) * 1e12)
        step_transistor = stage_loop.step_error_pct(settled, predicted[:cycles],
                                                    stage_loop.START_ERROR)
        locked = np.median(settled[-20:])
    else:
        step_transistor = 100 * float(np.max(np.abs(errors - predicted))) / stage_loop.START_ERROR
        locked = offset
    say("step_error_transistor_pct", step_transistor)
    say("step_error_pct", max(step_fit, step_transistor))

    # the rows of the run itself
    reference = deck.reference_edges(wave)
    divider = deck.divider_edges(wave)
    first, last = counted
    span = divider[(divider > reference[first] - 5e-9) & (divider < reference[last] + 5e-9)]
    say("count_error", stage_loop.count_error(deck.tank_edges(wave), span))
    say("correction_ok", int(correction_checks(wave, reference, errors, starts, locked,
                                               step_cycles)))

    power_end = reference[-1]
    power = measure.mean_power(wave["time"], -wave["i_vdd"], corner.vdd,
                               power_end - 5 / FREF, power_end)
    say("power_mw", power * 1e3)

    trace = {"corner": corner.name, "band": band, "trim": trim, "whole": whole,
             "settling_ps": list(settling * 1e12), "model_ps": list(fitted * 1e12),
             "model_no_memory_ps": list(forgetful * 1e12),
             "transistor_ps": list(errors * 1e12), "transistor_model_ps": list(predicted * 1e12)}
    (Path(corner.workdir) / "loop_errors.json").write_text(json.dumps(trace))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=["osc", "model", "gain", "loop", "loop_whole", "jitter"])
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
            ratios = run_model(corner, osc, div, pump)
            if corner.name == NOISE_CORNER:
                run_noise(corner, osc, div, pump, ratios)
            case = write_case(corner, logic_case(corner, osc, div, pump, ratios))
            run_cold_start(corner, osc, pump, case)
            run_drift(corner, osc, div, pump, ratios)
            return 0
        if args.stage == "gain":
            osc = run_tables(corner)
            div, pump = run_blocks(corner, release=False)
            run_model(corner, osc, div, pump, own_code=True)
            return 0
        if args.stage == "jitter":
            run_jitter(corner)
            return 0
        div, pump, osc, band, trims = loop_blocks(corner)
        say("band", band)
        say("trim", trims[band][0])
        run_loop(corner, osc, div, pump, band, trims, whole=args.stage == "loop_whole")
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"corner.py {args.stage}: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
