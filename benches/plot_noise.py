"""Phase noise of the locked loop by source, from the model bench's spectra at tt.

    python3 benches/plot_noise.py build/design/tt_27C_1v80/phase_noise.json doc/phase_noise.png
"""

import argparse
import json
import math
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GROUPS = {
    "oscillator core": ("pair", "tail", "varactor_bias", "coil", "switches", "other_core"),
    "bias nodes": ("vb_temp", "vb_var0", "vb_var1", "vb_var2", "nbias", "iunit"),
    "pump and detector": ("pump", "pfd"),
    "R1": ("r1",),
    "dividers and buffers": ("buf_div", "div2", "div12", "buf_out"),
}
INBAND = (100e3, 1e6)
INBAND_LIMIT_DBC = -110
# the colour cycle has ten colours, so the sources after the tenth are dashed
STYLES = ("-", "--", ":")


def dbc(s_phi):
    return 10 * np.log10(np.clip(np.asarray(s_phi, dtype=float), 1e-300, None) / 2)


def grouped(spectra, jitter):
    """Each group's summed spectrum and rss jitter; every source must fall in exactly one group."""
    named = [name for names in GROUPS.values() for name in names]
    stray = sorted(set(spectra) - set(named))
    missing = sorted(set(named) - set(spectra))
    if stray or missing:
        raise ValueError(f"sources outside the groups {stray}, groups without their source {missing}")
    return {group: (np.sum([spectra[name] for name in names], axis=0),
                    math.sqrt(sum(jitter[name] ** 2 for name in names)))
            for group, names in GROUPS.items()}


def plot(data, output, source="schematic"):
    freq = np.asarray(data["freq_hz"], dtype=float)
    spectra = {name: np.asarray(values, dtype=float) for name, values in data["s_phi"].items()}
    groups = grouped(spectra, data["jitter_ps"])
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), dpi=80, sharey=True)

    axes[0].semilogx(freq, dbc(data["total"]), color="black", linewidth=1.6,
                     label=f"total, {data['rj_ps']:.2f} ps rms")
    for group, (values, jitter) in groups.items():
        axes[0].semilogx(freq, dbc(values), linewidth=1, label=f"{group}, {jitter:.2f} ps")
    axes[0].hlines(INBAND_LIMIT_DBC, *INBAND, color="red", linewidth=1, linestyles="--",
                   label="in-band limit")
    axes[0].set_title("by group", fontsize=9)
    axes[0].set_ylabel("L(f) (dBc/Hz)")

    ranked = sorted(spectra.items(), key=lambda item: -data["jitter_ps"][item[0]])
    for index, (name, values) in enumerate(ranked):
        axes[1].semilogx(freq, dbc(values), linewidth=0.8, linestyle=STYLES[index // 10 % len(STYLES)],
                         label=f"{name}, {data['jitter_ps'][name]:.3f} ps")
    axes[1].set_title("by source", fontsize=9)

    for axis in axes:
        axis.set_xlabel("offset (Hz)")
        axis.set_xlim(freq[0], freq[-1])
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=6, loc="lower left")
    axes[1].legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    axes[0].set_ylim(bottom=max(float(np.min(dbc(data["total"]))) - 60, -220))
    figure.suptitle(f"phase noise at {data['corner']}, band {data['band']}, VCTRL {data['vctrl_v']:.3f} V: "
                    f"an estimate from device noise ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the model bench's phase noise by source")
    parser.add_argument("spectra", help="phase_noise.json written by benches/corner.py model at tt")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--source", default="schematic", help="what was simulated, for the title")
    args = parser.parse_args(argv)
    plot(json.loads(Path(args.spectra).read_text()), args.output, args.source)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
