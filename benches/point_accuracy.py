"""A tuning point of the oscillator bench against the same point run six times as long.

    python3 benches/point_accuracy.py [--corner NAME] [--band 8]

Prints, for V_lo, V_mid and V_hi, the frequency over the bench's own window and its
difference from the last 10 ns of a 60 ns run of the same deck.
"""

import argparse
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, stage_osc  # noqa: E402
from benches.ngrun import Corner  # noqa: E402

LONG = 60e-9


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    holds = stage_osc.hold_levels(corner.vdd)
    levels = [holds["lo"], holds["mid"], holds["hi"]]
    deck = (stage_osc.BENCHES / "osc.sp").read_text().replace(
        "LEVELS", " ".join(f"{level:.4f}" for level in levels))
    wave_path = Path(corner.workdir) / "osc_wave.txt"
    wave_path.unlink(missing_ok=True)
    corner.run(deck, "point_accuracy", {"band": args.band, "tpoint": LONG, "tmax": stage_osc.TMAX})
    worst = 0.0
    for name, wave in zip(("lo", "mid", "hi"), stage_osc.read_blocks(wave_path, stage_osc.WAVE, 3)):
        edges = measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])
        settled = measure.frequency(edges, LONG - 10e-9, LONG)
        short = measure.frequency(edges, stage_osc.SETTLE, stage_osc.TPOINT)
        worst = max(worst, abs(short - settled))
        print(f"f_{name}_long_ghz = {settled / 1e9:.7g}")
        print(f"f_{name}_error_mhz = {(short - settled) / 1e6:.4g}")
    print(f"error_max_mhz = {worst / 1e6:.4g}")
    print(f"cpu_s = {corner.cpu_seconds['point_accuracy']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
