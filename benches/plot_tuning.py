"""Tuning curves of every band from a saved oscillator stage result.

    python3 benches/stage_osc.py --corner tt_27C_1v80 --json build/osc_tt.json
    python3 benches/plot_tuning.py build/osc_tt.json doc/tuning_tt.png
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot(result, output, title):
    bands = {int(code): table for code, table in result["bands"].items()}
    if not bands:
        raise ValueError("the result holds no bands")
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    colours = plt.cm.viridis([code / 15 for code in range(16)])
    for code in sorted(bands):
        table = bands[code]
        axes.plot(table["v"], [f / 1e9 for f in table["f_hz"]], marker=".", markersize=4,
                  linewidth=1, color=colours[code], label=str(code))
    axes.axhspan(2.34, 2.46, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the bands' tuning curves")
    parser.add_argument("result", help="json written by stage_osc.py --json")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--title", default="oscillator tuning, tt_27C_1v80 (schematic)")
    args = parser.parse_args(argv)
    result = json.loads(Path(args.result).read_text())
    plot(result, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
