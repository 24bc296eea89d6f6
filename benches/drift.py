"""Calibrate cold, run hot: the lock voltage of one band at both ends of temperature.

    python3 benches/drift.py [--band 7]

Runs the oscillator bench of one band at tt and 1.8 V at -40 C and 125 C, and prints
where the loop would lock at each temperature and how far VCTRL moves between them.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc  # noqa: E402
from benches.ngrun import ROOT, Corner  # noqa: E402

TARGET = 2.4e9
WINDOW = (0.35, 1.35)


def lock_voltage(volts, freqs, target=TARGET):
    """VCTRL where the tuning curve reaches the target; NaN outside the table."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    order = np.argsort(freqs)
    if not freqs.min() <= target <= freqs.max():
        return float("nan")
    return float(np.interp(target, freqs[order], volts[order]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=7)
    args = parser.parse_args(argv)
    tables = {}
    for temp in (-40, 125):
        corner = Corner("tt_27C_1v80", ROOT / "build" / "drift" / f"t{temp}", temp=temp)
        osc = stage_osc.run(corner, bands=[args.band], skip=("hold", "start", "cnode"))
        tables[temp] = osc["bands"][args.band]
        print(f"f_vmid_{'m40' if temp < 0 else temp}c_ghz = {osc['f_vmid_hz'][args.band] / 1e9:.6g}")
    cold = lock_voltage(tables[-40]["v"], tables[-40]["f_hz"])
    hot = lock_voltage(tables[125]["v"], tables[125]["f_hz"])
    print(f"vctrl_lock_m40c_v = {cold:.4g}")
    print(f"vctrl_lock_125c_v = {hot:.4g}")
    print(f"drift_v = {hot - cold:.4g}")
    inside = WINDOW[0] <= hot <= WINDOW[1] and WINDOW[0] <= cold <= WINDOW[1]
    print(f"inside_window = {int(inside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
