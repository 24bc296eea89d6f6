"""f at V_mid of bands 0, 7 and 15 at -40 C and 125 C, at the corner's process and supply.

    python3 benches/drift_vmid.py [--corner NAME] [--dir DIR]

The plan asks that f at a fixed VCTRL moves by at most 6 MHz over the junction range in every band.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import drift, stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError, printed  # noqa: E402


def moves(cold, hot):
    """Each band's frequency at 125 C less that at -40 C."""
    if set(cold) != set(hot) or not cold:
        raise MeasureError("moves: the two temperatures ran different bands")
    return {band: hot[band] - cold[band] for band in sorted(cold)}


def vb_temp(log):
    """VB_TEMP from the unit-current deck's operating point."""
    values = printed(log)
    if "vb_temp_v" not in values or not 0 < values["vb_temp_v"] < 2:
        raise MeasureError("vb_temp: no VB_TEMP level in the unit deck's log")
    return values["vb_temp_v"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    base = Corner(args.corner, args.dir)
    v_mid = stage_osc.hold_levels(base.vdd)["mid"]
    try:
        freqs, levels = {}, {}
        for temp in drift.TEMPS:
            corner = Corner(args.corner, Path(base.workdir) / f"t{temp}", temp=temp)
            levels[temp] = vb_temp(corner.run(drift.BENCHES / "unit.sp", "unit"))
            print(f"vb_temp_t{temp}_v = {levels[temp]:.6g}")
            freqs[temp] = {band: drift.run_points(corner, band, [v_mid], f"osc_band{band:02d}_mid")["f_hz"][0]
                           for band in drift.BANDS}
        for band, move in moves(*(freqs[temp] for temp in drift.TEMPS)).items():
            print(f"move_band{band}_mhz = {move / 1e6:.6g}")
    except (SimulationError, MeasureError) as error:
        print(f"drift_vmid.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
