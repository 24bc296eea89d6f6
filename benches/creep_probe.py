"""Why the held tank's frequency creeps after its kick: the creep deck's slow nodes and their share.

    python3 benches/creep_probe.py [--corner NAME] [--band 7] [--vctrl 0.824] [--stop 1.32e-6]
                                   [--settled | --holds SECONDS [--temp-level VOLTS]] [--no-forced]

One run of the held tank (benches/osc_creep.sp, as HeldTank runs it) from the kick to --stop saves
the tank, VCTRL, the bias block's outputs, the core's bias and amplitude-loop nodes, the varactor
and temperature-compensation gates and the supply current. The tank's frequency and each node's
mean are taken over whole tank cycles in windows along the run. Short runs with one slow node
forced --delta either side of its level at the start give that node's df/dV, and each node's
movement times its df/dV is set against the frequency's own movement. creep_share_pct is the
creep's part of step_error_pct in the model's loop at tt, an estimate. --settled starts the held
tank as the whole run does. Prints 'name = number' lines and a table; --json keeps everything.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, stage_loop  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from model import pll  # noqa: E402

DECK = stage_loop.BENCHES / "osc_creep.sp"
# (label, vector as the creep deck names it)
NODES = [
    ("vctrl", "v(vctrl)"),
    ("vb_var0", "v(vb_var0)"), ("vb_var1", "v(vb_var1)"), ("vb_var2", "v(vb_var2)"),
    ("vb_temp", "v(vb_temp)"), ("nbias", "v(nbias)"), ("iunit", "v(iunit)"),
    ("tap_gate", "v(xbias.tap_gate)"), ("tmirror", "v(xbias.tmirror)"), ("ref_p", "v(xbias.ref_p)"),
    ("gate_tail", "v(xosc.gate_tail)"), ("gate_sw", "v(xosc.gate_sw)"),
    ("peak_hold", "v(xosc.peak_hold)"), ("bank_off", "v(xosc.bank_off)"), ("tail", "v(xosc.tail)"),
    ("varp0", "v(xosc.varp0)"), ("varn0", "v(xosc.varn0)"), ("varp1", "v(xosc.varp1)"),
    ("varn1", "v(xosc.varn1)"), ("varp2", "v(xosc.varp2)"), ("varn2", "v(xosc.varn2)"),
    ("varpt", "v(xosc.varpt)"), ("varnt", "v(xosc.varnt)"),
    ("tcompp0", "v(xosc.tcompp0)"), ("tcompp1", "v(xosc.tcompp1)"), ("tcompp2", "v(xosc.tcompp2)"),
    ("tcompp3", "v(xosc.tcompp3)"), ("bankp3", "v(xosc.bankp3)"), ("bankn3", "v(xosc.bankn3)"),
    ("i_core", "i(vcore)"),
]
# the slow nodes whose df/dV the forced runs measure; the others follow them within nanoseconds
# (gate_sw, peak_hold, bank_off, the varactor gates through 10 kOhm, the tcomp gates through
# 91 kOhm onto VB_TEMP) or carry the tank's swing, so that forcing them would stop the tank's own
# capacitance. gate_tail, the tail mirror's filtered gate, sets the tail current and through it
# the amplitude, which the amplitude loop (gate_sw) only partly trims.
FORCED = ("vctrl", "vb_var0", "vb_var1", "vb_var2", "vb_temp", "nbias", "gate_tail")
EDGES = (20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 70e-9, 80e-9, 100e-9, 150e-9, 200e-9, 300e-9, 400e-9, 500e-9, 600e-9,
         700e-9, 800e-9, 900e-9, 1000e-9, 1100e-9, 1200e-9, 1300e-9)
FORCED_STOP = 62e-9
FORCED_WINDOW = (40e-9, 60e-9)
FORCE_OHM = 10.0
# the loop at tt for the creep's share: the loop bench's pump gain and VCTRL node at tt (commit
# dd79b62), the filter of spice/lpf.sp, and a straight tuning line through the measured Kvco
LOOP_PUMP_A = 0.865e-3
LOOP_R1_OHM = 7.75e3
LOOP_C1_F = 74.5e-12
LOOP_C2_F = 1.5e-12 + 0.545e-12
LOOP_KVCO = 51.4e6
LOOP_CYCLES = 120
# a forced node whose share is its movement less another node's: gate_tail follows NBIAS through
# the tail filter, so its own share is only its lag behind NBIAS, which has a share of its own
LAG_OF = {"gate_tail": "nbias"}


def deck_text(nodes, raw, extra=""):
    """The creep deck with its own output replaced by a binary raw file of the named vectors."""
    text = DECK.read_text()
    head, _, _ = text.partition(".control")
    if ".tran" not in head:
        raise MeasureError("creep_probe: the creep deck has no .tran before its control block")
    vectors = " ".join(["v(tp)", "v(tn)"] + [vector for _, vector in nodes])
    return (head + extra + f".save {vectors}\n.control\nrun\nrusage all\nset filetype=binary\n"
            f"write {raw} {vectors}\n.endc\n.end\n")


def forcing(label, level):
    """A stiff bench source that holds one node at level for the whole run."""
    vector = dict(NODES)[label]
    return f"bforce_{label} {vector[2:-1]} 0 i={{(v({vector[2:-1]}) - {level:.6f}) / {FORCE_OHM}}}\n"


def windows(edges_at=EDGES, stop=None):
    """Consecutive (start, stop) windows from the window edges, up to stop."""
    cut = [edge for edge in edges_at if stop is None or edge <= stop]
    return list(zip(cut[:-1], cut[1:]))


def reference_window(spans, release):
    """The first window that opens 30 ns or more from the kick and 5 ns or more after the release."""
    for index, (start, _) in enumerate(spans):
        if start >= max(30e-9, release + 5e-9) - 1e-15:
            return index
    raise MeasureError("creep_probe: no window after the release")


def run(corner, name, band, vctrl, t_stop, nodes, extra="", reuse=False, release=stage_loop.RELEASE):
    raw = f"{name}.raw"
    path = Path(corner.workdir) / raw
    if not (reuse and path.exists()):
        path.unlink(missing_ok=True)
        params = {"band": band, "tmax": f"{stage_loop.T_MAX:.3e}", "v_start": f"{vctrl:.6f}",
                  "t_stop": f"{t_stop:.6e}", "t_release": f"{release:.6e}"}
        corner.run(deck_text(nodes, raw, extra), name, params)
    data = measure.read_raw(path)
    if data["time"][-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"{name}: the kept run stops at {data['time'][-1]:.3e} s")
    vectors = {}
    for label, vector in nodes:
        key = vector.lower()
        if key.startswith("i(") and key not in data:
            key = key[2:-1] + "#branch"
        if key not in data:
            raise MeasureError(f"{name}: {vector} not in the raw file")
        vectors[label] = data[key]
    edges = measure.differential_crossings(data["time"], data["v(tp)"], data["v(tn)"])
    return data["time"], edges, vectors


def attribute(freqs, means, slopes, reference=0):
    """Each node's share of the frequency's movement from the reference window:
    its mean's movement times its df/dV, the sum of the shares, and what they leave."""
    freqs = np.asarray(freqs, dtype=float)
    moved = freqs - freqs[reference]
    shares = {}
    for label, slope in slopes.items():
        level = np.asarray(means[label], dtype=float)
        if label in LAG_OF:
            level = level - np.asarray(means[LAG_OF[label]], dtype=float)
        shares[label] = slope * (level - level[reference])
    total = np.sum(list(shares.values()), axis=0) if shares else np.zeros(freqs.size)
    return moved, shares, total, moved - total


def creep_share(edges, start, window, kvco=LOOP_KVCO, cycles=LOOP_CYCLES):
    """The creep's share of step_error_pct: the model's loop, locked at start and driven by the
    tank's creep from its frequency over window (the pre-run's), as a reference shift; its largest
    error less its median over the last 20 cycles, in percent of the 20 ps step."""
    volts = np.linspace(0.5, 1.3, 17)
    params = pll.LoopParams(v_table=volts, f_table=stage_loop.F_TARGET + kvco * (volts - 0.9),
                            icp_up_a=LOOP_PUMP_A, icp_dn_a=LOOP_PUMP_A, r1_ohm=LOOP_R1_OHM,
                            c1_f=LOOP_C1_F, c2_f=LOOP_C2_F)
    cycles = min(cycles, int((np.asarray(edges)[-1] - start) * stage_loop.FREF) - 1)
    if cycles < 40:
        raise MeasureError(f"creep_share: the run covers {cycles} cycles from the start, need 40")
    times = start + np.arange(cycles) / stage_loop.FREF
    shift = stage_loop.drift_shift(edges, measure.frequency(edges, *window), times)
    quiet = pll.simulate(params, 0.9, 0.9, 0.0, cycles)["error_s"]
    lag = pll.simulate(params, 0.9, 0.9, 0.0, cycles, reference_shift_s=shift)["error_s"] - quiet
    return float(100 * np.max(np.abs(lag - np.median(lag[-20:]))) / stage_loop.START_ERROR)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vctrl", type=float, default=0.824)
    parser.add_argument("--stop", type=float, default=1.32e-6)
    parser.add_argument("--delta", type=float, default=5e-3)
    parser.add_argument("--no-forced", action="store_true", help="skip the df/dV runs")
    parser.add_argument("--reuse", action="store_true",
                        help="read runs already in the folder instead of running them again")
    parser.add_argument("--holds", type=float, default=0.0,
                        help="hold the slow bias nodes at their operating points until this time (s), "
                        "as the whole run's start does")
    parser.add_argument("--temp-level", type=float,
                        help="hold VB_TEMP at this voltage instead of its operating point")
    parser.add_argument("--settled", action="store_true",
                        help="the whole run's start: holds until its release, VB_TEMP at its level "
                        "under the swing as the tie runs find it")
    parser.add_argument("--dir")
    parser.add_argument("--json")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    try:
        if args.settled:
            args.holds = stage_loop.SETTLED.release
            tank = stage_loop.HeldTank(corner, args.band, start=stage_loop.SETTLED)
            args.temp_level = tank.temp_level(args.vctrl)
            print(f"temp_level_v = {args.temp_level:.6f}")
        levels = {} if args.temp_level is None else {"vb_temp": args.temp_level}
        holds = stage_loop.settle_holds(args.holds, levels=levels) if args.holds else ""
        time, edges, vectors = run(corner, "creep_probe", args.band, args.vctrl, args.stop, NODES,
                                   holds, args.reuse, args.holds or stage_loop.RELEASE)
        spans = windows(stop=min(args.stop, edges[-1]))
        freqs = np.array([measure.frequency(edges, *span) for span in spans])
        means = {label: measure.cycle_means(time, vectors[label], edges, spans) for label in vectors}
        levels = {label: float(vectors[label][0]) for label in FORCED}

        slopes = {}
        if not args.no_forced:
            for label in FORCED:
                runs = []
                for sign in (-1, +1):
                    level = levels[label] + sign * args.delta
                    start = level if label == "vctrl" else args.vctrl
                    _, forced_edges, _ = run(corner, f"creep_force_{label}_{'mp'[sign > 0]}",
                                             args.band, start, FORCED_STOP, NODES[:1],
                                             forcing(label, level), reuse=args.reuse)
                    runs.append(measure.frequency(forced_edges, *FORCED_WINDOW))
                slopes[label] = (runs[1] - runs[0]) / (2 * args.delta)
    except (SimulationError, MeasureError) as error:
        print(f"creep_probe: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()

    ref = reference_window(spans, args.holds or stage_loop.RELEASE)
    start = stage_loop.SETTLED if args.holds >= stage_loop.SETTLED.release else stage_loop.PLAIN
    share = creep_share(edges, start.enable_after + 1e-9, start.freq_window,
                        slopes.get("vctrl", LOOP_KVCO))
    moved, shares, total, left = attribute(freqs, means, slopes, reference=ref)
    print(f"reference_window_ns = {spans[ref][0] * 1e9:.0f}")
    print(f"f_ref_ghz = {freqs[ref] / 1e9:.9g}")
    for label, slope in slopes.items():
        print(f"dfdv_{label}_mhz_per_v = {slope / 1e6:.5g}")
    print(f"creep_rise_khz = {np.max(moved[ref:]) / 1e3:.4g}")
    print(f"creep_fall_khz = {np.min(moved[ref:]) / 1e3:.4g}")
    print(f"creep_end_khz = {moved[-1] / 1e3:.4g}")
    print(f"explained_end_khz = {total[-1] / 1e3:.4g}")
    print(f"unexplained_max_khz = {np.max(np.abs(left[ref:])) / 1e3:.4g}")
    print(f"creep_share_pct = {share:.3g}")
    for label in slopes:
        print(f"share_{label}_end_khz = {shares[label][-1] / 1e3:.4g}")
    print("# window_ns f-f_ref_khz sum_khz left_khz " + " ".join(f"{label}_khz" for label in slopes))
    for index, (start, stop) in enumerate(spans):
        row = [f"{start * 1e9:5.0f}-{stop * 1e9:<5.0f}", f"{moved[index] / 1e3:8.1f}",
               f"{total[index] / 1e3:8.1f}", f"{left[index] / 1e3:8.1f}"]
        row += [f"{shares[label][index] / 1e3:8.1f}" for label in slopes]
        print("# " + " ".join(row))
    print("# window_ns " + " ".join(label for label in means))
    for index, (start, stop) in enumerate(spans):
        row = [f"{start * 1e9:5.0f}-{stop * 1e9:<5.0f}"]
        row += [f"{(means[label][index] - means[label][ref]) * (1e6 if label == 'i_core' else 1e3):+8.2f}"
                for label in means]
        print("# " + " ".join(row))
    print("# node levels at the reference window (V; i_core in mA): " + ", ".join(
        f"{label} {means[label][ref] * (1e3 if label == 'i_core' else 1):.4f}" for label in means))
    if args.json:
        Path(args.json).write_text(json.dumps({
            "corner": corner.name, "band": args.band, "vctrl": args.vctrl, "windows": spans,
            "freq_hz": list(freqs), "slopes_hz_per_v": slopes,
            "means": {label: list(values) for label, values in means.items()}}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
