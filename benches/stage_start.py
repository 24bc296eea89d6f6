"""Oscillator start-up in every band at the hold's low and high levels, with the loaded tank's loop gain."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError, netlist_text  # noqa: E402

BENCHES = Path(__file__).resolve().parent
LEVELS = (("lo", 0.278), ("hi", 0.667))
KICK = 1e-3
TSTOP = 16e-9
TMAX = 8.3e-12
AC_FILE = "osc_start_ac.txt"
WAVE_FILE = "osc_start_wave.txt"


def control(bands, levels, netlist, tstop=TSTOP):
    """The deck's control block: every band at every level, each from its own operating point.

    netlist is the text that holds the core, whose pair devices the gm probe sums."""
    if not bands or not levels:
        raise MeasureError("control: no bands or no levels")
    return "\n".join([
        ".control",
        "set appendwrite",
        f"foreach code {' '.join(str(band) for band in bands)}",
        "  alterparam band = $code",
        f"  foreach level {' '.join(f'{level:.4f}' for level in levels)}",
        "    alterparam vctrlset = $level",
        "    reset",
        "    op",
        *stage_osc.pair_gm_lines(netlist, indent="    "),
        "    ac lin 561 1.6g 3.2g",
        "    let yreal = real(1/(v(tp) - v(tn)))",
        "    let yimag = imag(1/(v(tp) - v(tn)))",
        f"    wrdata {AC_FILE} yreal yimag",
        f"    tran 2p {tstop * 1e9:.4g}n 0 {TMAX * 1e12:.4g}p",
        f"    wrdata {WAVE_FILE} v(tp) v(tn)",
        "    destroy all",
        "  end",
        "end",
        ".endc",
    ])


def with_control(deck, block):
    """The deck's text with its own control block swapped for block."""
    parts = re.split(r"^\.control\s*$.*?^\.endc\s*$", deck, flags=re.M | re.S)
    if len(parts) != 2:
        raise MeasureError(f"deck has {len(parts) - 1} control blocks, expected one")
    return parts[0] + block + parts[1]


def transconductances(log, count):
    """The pair's mean gm at each operating point, in the order the log prints them."""
    positive = [float(value) for value in re.findall(r"^\s*gm_pairp\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)]
    negative = [float(value) for value in re.findall(r"^\s*gm_pairn\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)]
    if len(positive) != count or len(negative) != count:
        raise MeasureError(f"the log holds {len(positive)} and {len(negative)} gm values, expected {count}")
    values = [(a + b) / 2 for a, b in zip(positive, negative)]
    if min(values) <= 0:
        raise MeasureError("the pair's gm came out zero or negative")
    return values


def check_kick(wave, kick, where):
    """The run must start from the kick; an operating point that fell back drops the .ic."""
    initial = float(wave["tp"][0] - wave["tn"][0])
    if abs(initial - kick) > 0.2 * kick:
        raise MeasureError(f"{where}: the tank started {initial * 1e3:.3f} mV off balance, "
                           f"not {kick * 1e3:.3f} mV")


def slowest(points):
    """The point with the longest start-up."""
    if not points:
        raise MeasureError("slowest: no points")
    return max(points, key=lambda point: point["start_s"])


def weakest(points):
    """The point with the least gm*Rp/2."""
    if not points:
        raise MeasureError("weakest: no points")
    return min(points, key=lambda point: point["gm_rp_half"])


def run(corner, bands=range(16), levels=LEVELS, tstop=TSTOP):
    bands = list(bands)
    work = Path(corner.workdir)
    volts = [share * corner.vdd for _, share in levels]
    for stale in (AC_FILE, WAVE_FILE):
        (work / stale).unlink(missing_ok=True)
    deck = with_control((BENCHES / "osc_start.sp").read_text(),
                        control(bands, volts, netlist_text(corner.netlist), tstop))
    log = corner.run(deck, "osc_start_all", {"band": bands[0], "kick": KICK})

    count = len(bands) * len(levels)
    gms = transconductances(log, count)
    admittances = stage_osc.read_blocks(work / AC_FILE, ["yreal", "yimag"], count)
    waves = stage_osc.read_blocks(work / WAVE_FILE, ["tp", "tn"], count)
    points = []
    index = 0
    for band in bands:
        for (key, _), volt in zip(levels, volts):
            ac, wave = admittances[index], waves[index]
            ratio, rp, f_res = stage_osc.loop_gain(ac["time"], ac["yreal"], ac["yimag"], gms[index])
            check_kick(wave, KICK, f"band {band} {key}")
            start, amplitude = stage_osc.startup_time(wave["time"], wave["tp"] - wave["tn"])
            points.append({"band": band, "level": key, "vctrl_v": volt, "start_s": start,
                           "amplitude_v": amplitude, "gm_rp_half": ratio, "rp_ohm": rp,
                           "f_small_signal_hz": f_res, "gm_s": gms[index]})
            index += 1
    return {"points": points, "slowest": slowest(points), "weakest": weakest(points),
            "cpu_s": corner.cpu_seconds.get("osc_start_all")}


def summary(result):
    """The stage's figures as name, value pairs."""
    slow, weak = result["slowest"], result["weakest"]
    lines = [("start_ns", slow["start_s"] * 1e9), ("start_band", slow["band"]),
             ("start_vctrl_v", slow["vctrl_v"]),
             ("gm_rp_half_min", weak["gm_rp_half"]), ("gm_rp_half_band", weak["band"]),
             ("gm_rp_half_vctrl_v", weak["vctrl_v"])]
    for point in result["points"]:
        tag = f"band{point['band']}_{point['level']}"
        lines += [(f"start_{tag}_ns", point["start_s"] * 1e9),
                  (f"gm_rp_half_{tag}", point["gm_rp_half"]),
                  (f"rp_{tag}_ohm", point["rp_ohm"]),
                  (f"swing_{tag}_v", point["amplitude_v"])]
    if result.get("cpu_s") is not None:
        lines.append(("cpu_osc_start_all_s", result["cpu_s"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator start-up at one corner")
    parser.add_argument("--corner", help="a corner of the locked limits (inside signoff, its own)")
    parser.add_argument("--dir")
    parser.add_argument("--bands", default="0-15", help="first-last or a comma list")
    parser.add_argument("--tstop", type=float, default=TSTOP, help="simulated seconds a point")
    args = parser.parse_args(argv)
    bands = stage_osc.band_list(args.bands)
    corner = Corner(args.corner, args.dir)
    try:
        result = run(corner, bands, tstop=args.tstop)
    except (SimulationError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    for name, value in summary(result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
