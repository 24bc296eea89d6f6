"""The bias block from enable with its real loads: each tap's and VB_TEMP's time to stay within
5 mV of its settled level, and at tt the noise densities of VB_TEMP and the taps."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import MeasureError, read_wrdata  # noqa: E402
from benches.ngrun import Corner, SimulationError, printed  # noqa: E402
from benches.stage_start import with_control  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "bias.sp"
NODES = ("vb_var0", "vb_var1", "vb_var2", "vb_temp", "nbias")
JUDGED = ("vb_var0", "vb_var1", "vb_var2", "vb_temp")
BAND_V = 5e-3
BAND_CODE = 15
WAVE_FILE = "bias_wave.txt"
NOISE_CORNER = "tt_27C_1v80"
NOISE_FREQS = ((100e3, "100k"), (1e6, "1m"))
# the densities come from .noise at the settled point, an input source of its own carrying the AC
NOISE_SOURCE = "Inoisein nzin 0 dc 0 ac 1\nRnzin nzin 0 1\n"


def settle_time(time, value, final, band=BAND_V):
    """The last time value is outside final +- band, interpolated to the band's edge; the start
    of the run if it never leaves. A wave still outside at its end has not settled."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("settle_time: time and value must be equal-length vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.isfinite(final)):
        raise MeasureError("settle_time: non-finite samples or level")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("settle_time: time is not monotonic")
    error = np.abs(value - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"settle_time: still {error[-1] * 1e3:.2f} mV from {final:.4f} V at the end "
                           f"of the run ({time[-1] * 1e6:.3g} us)")
    before, after = error[last], error[last + 1]
    fraction = (before - band) / (before - after)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def slowest(times, names=JUDGED):
    """The name and time of the slowest of the judged nodes."""
    missing = [name for name in names if name not in times]
    if missing or not names:
        raise MeasureError(f"slowest: no settling time for {', '.join(missing) or 'any node'}")
    name = max(names, key=lambda key: times[key])
    return name, times[name]


def levels(log):
    """The settled levels from the deck's operating point (EN high, START low)."""
    values = printed(log)
    missing = [node for node in NODES if f"op_{node}" not in values]
    if missing:
        raise MeasureError(f"the log holds no operating point for {', '.join(missing)}")
    return {node: values[f"op_{node}"] for node in NODES}


def filter_corner(log):
    values = printed(log)
    if "vb_temp_corner_hz" not in values or not values["vb_temp_corner_hz"] > 0:
        raise MeasureError("the log holds no corner for VB_TEMP's filter")
    return values["vb_temp_corner_hz"]


def density_at(path, freq):
    """The output noise density of a wrdata spectrum at freq, interpolated on log axes."""
    data = read_wrdata(path, ["onoise"])
    f, v = data["time"], data["onoise"]
    if not (np.all(np.isfinite(v)) and np.all(v > 0) and np.all(f > 0)):
        raise MeasureError(f"{path}: non-finite or non-positive noise")
    if not f[0] <= freq <= f[-1]:
        raise MeasureError(f"{path}: {freq:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(freq), np.log(f), np.log(v))))


def noise_control(nodes=JUDGED):
    lines = [".control", "op"]
    for node in nodes:
        lines += [f"noise v({node}) inoisein dec 20 10k 10meg", "setplot previous",
                  f"wrdata noise_{node}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + [".endc"])


def run(corner, band=BAND_CODE, noise=None):
    work = Path(corner.workdir)
    deck_text = DECK.read_text()
    noise = corner.name == NOISE_CORNER if noise is None else noise
    stale = [WAVE_FILE] + [f"noise_{node}.txt" for node in JUDGED]
    for name in stale:
        (work / name).unlink(missing_ok=True)
    log = corner.run(deck_text, "bias", {"band": band})
    final = levels(log)
    wave = read_wrdata(work / WAVE_FILE, list(NODES))
    times = {node: settle_time(wave["time"], wave[node], final[node]) for node in NODES}
    worst, worst_time = slowest(times)
    result = {"levels": final, "settle_s": times, "worst": worst, "worst_s": worst_time,
              "corner_hz": filter_corner(log), "noise": {}}
    if noise:
        corner.run(with_control(deck_text, noise_control()), "bias_noise", {"band": band},
                   extra=NOISE_SOURCE)
        for node in JUDGED:
            for freq, tag in NOISE_FREQS:
                result["noise"][(node, tag)] = density_at(work / f"noise_{node}.txt", freq)
    return result


def summary(result):
    lines = [(f"settle_{node}_us", result["settle_s"][node] * 1e6) for node in NODES]
    lines.append(("bias_settle_us", result["worst_s"] * 1e6))
    lines += [(f"level_{node}_v", result["levels"][node]) for node in NODES]
    lines.append(("vb_temp_corner_khz", result["corner_hz"] / 1e3))
    for (node, tag), value in result["noise"].items():
        lines.append((f"{node}_noise_{tag}_nv", value * 1e9))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="a corner of the locked limits (inside signoff, its own)")
    parser.add_argument("--dir")
    parser.add_argument("--band", type=int, default=BAND_CODE)
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    try:
        result = run(corner, args.band)
    except (SimulationError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    print(f"slowest node: {result['worst']}", file=sys.stderr)
    for name, value in summary(result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
