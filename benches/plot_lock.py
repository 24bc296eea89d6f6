"""Per-cycle phase error of the loop bench at one corner.

    python3 benches/plot_lock.py build/design/tt_27C_1v80/loop_errors.json doc/lock_tt.png
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot(trace, output, source="schematic"):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100,
                                gridspec_kw={"width_ratios": [3, 1]})
    settling = trace["settling_ps"]
    axes[0].plot(range(len(settling)), settling, marker=".", markersize=3, linewidth=1,
                 label="fitted oscillator and dividers")
    axes[0].plot(range(len(trace["model_ps"])), trace["model_ps"], linewidth=1, label="model")
    axes[0].plot(range(len(trace["model_no_memory_ps"])), trace["model_no_memory_ps"],
                 linewidth=1, linestyle="--", label="model, pump without memory")
    locked = sorted(settling[-20:])[10]
    axes[0].axhspan(locked - 1, locked + 1, color="0.85", zorder=0, label="locked ± 1 ps")
    axes[0].set_xlabel("reference cycle")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].set_title(f"settling from 20 ps, band {trace['band']}, trim {trace['trim']}",
                      fontsize=9)
    axes[0].legend(fontsize=7)
    axes[0].grid(True, linewidth=0.3)

    transistor = trace["transistor_ps"]
    axes[1].plot(range(len(transistor)), transistor, marker="o", markersize=3, linewidth=1,
                 label="transistors")
    axes[1].plot(range(len(trace["transistor_model_ps"])), trace["transistor_model_ps"],
                 marker="x", markersize=3, linewidth=1, label="model")
    axes[1].set_xlabel("reference cycle")
    axes[1].set_title("whole loop on transistors", fontsize=9)
    axes[1].legend(fontsize=7)
    axes[1].grid(True, linewidth=0.3)
    figure.suptitle(f"lock at {trace['corner']} ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the loop bench's phase error")
    parser.add_argument("trace", help="loop_errors.json written by benches/corner.py loop")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--source", default="schematic", help="what was simulated, for the title")
    args = parser.parse_args(argv)
    plot(json.loads(Path(args.trace).read_text()), args.output, args.source)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
