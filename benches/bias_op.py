"""The bias block's DC operating point with its real loads, EN high, at one or more corners.

Prints each corner's VB_VAR0 to VB_VAR2, VB_TEMP, NBIAS and the IUNIT current, and with --save
and --against records a table and compares another with it (voltages within 1 mV, IUNIT within
0.2 %), so that a change inside the block can be shown to leave every level where it was.
"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.ngrun import ROOT, Corner, SimulationError, corners, printed  # noqa: E402

NODES = ("vb_var0", "vb_var1", "vb_var2", "vb_temp", "nbias")
VOLT_TOLERANCE = 1e-3
CURRENT_TOLERANCE = 2e-3


def bias_ports():
    """The bias subcircuit's ports as spice/bias.sp has them."""
    text = (ROOT / "spice" / "bias.sp").read_text()
    match = re.search(r"^\s*\.subckt\s+bias\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimulationError("spice/bias.sp has no bias subcircuit")
    return match.group(1).split()


def deck():
    """The bias block with the oscillator core and coil on its taps and the pump's input diode on IUNIT."""
    ports = bias_ports()
    start = " start" if "START" in [port.upper() for port in ports] else ""
    return "\n".join([
        "bias block operating point with its real loads",
        "Vcore vdd_core 0 {vdd}",
        "Ven ensrc 0 {vdd}",
        "Ren ensrc en 1k",
        "Vstart startsrc 0 0",
        "Rstart startsrc start 1k",
        "Vband bandsrc 0 0",
        "Rb0 bandsrc band0 1k",
        "Rb1 bandsrc band1 1k",
        "Rb2 bandsrc band2 1k",
        "Rb3 bandsrc band3 1k",
        "Vctrl ctrlsrc 0 {0.472*vdd}",
        "Rctrl ctrlsrc vctrl 1k",
        f"Xbias en{start} nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias",
        "Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core",
        "Xcoil tp tn vdd_core coil",
        "Viunit iunit iunit_d 0",
        "Xpumpdiode iunit_d iunit_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ".option rshunt=1e12",
        ".control",
        "op",
        "let op_vb_var0 = v(vb_var0)",
        "let op_vb_var1 = v(vb_var1)",
        "let op_vb_var2 = v(vb_var2)",
        "let op_vb_temp = v(vb_temp)",
        "let op_nbias = v(nbias)",
        "let op_iunit = i(viunit)",
        "let op_supply = -i(vcore)",
        "print op_vb_var0 op_vb_var1 op_vb_var2 op_vb_temp op_nbias op_iunit op_supply",
        ".endc",
        ".end",
    ])


def operating_point(name):
    corner = Corner(name, ROOT / "build" / "bias_op" / name)
    values = printed(corner.run(deck(), "bias_op"))
    keys = [f"op_{node}" for node in NODES] + ["op_iunit", "op_supply"]
    missing = [key for key in keys if key not in values]
    if missing:
        raise SimulationError(f"{name}: the log lacks {', '.join(missing)}")
    return {key[3:]: values[key] for key in keys}


def compare(old, new):
    """Lines of the comparison and whether every level holds."""
    lines, good = [], True
    for name in old:
        if name not in new:
            lines.append(f"{name}: missing from the new table")
            good = False
            continue
        cells = []
        for node in NODES:
            delta = new[name][node] - old[name][node]
            good &= abs(delta) <= VOLT_TOLERANCE
            cells.append(f"{node} {old[name][node]:.5f} -> {new[name][node]:.5f} ({delta * 1e3:+.3f} mV)")
        ratio = new[name]["iunit"] / old[name]["iunit"] - 1
        good &= abs(ratio) <= CURRENT_TOLERANCE
        cells.append(f"iunit {old[name]['iunit'] * 1e6:.4f} -> {new[name]['iunit'] * 1e6:.4f} uA "
                     f"({ratio * 100:+.4f} %)")
        supply = new[name]["supply"] - old[name]["supply"]
        cells.append(f"supply {old[name]['supply'] * 1e6:.1f} -> {new[name]['supply'] * 1e6:.1f} uA "
                     f"({supply * 1e6:+.1f} uA)")
        lines.append(f"{name}:\n  " + "\n  ".join(cells))
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="a corner (repeatable); all five by default")
    parser.add_argument("--save", help="write the table as JSON")
    parser.add_argument("--against", help="compare with a table written by --save")
    args = parser.parse_args(argv)
    names = args.corner or list(corners())
    table = {}
    try:
        for name in names:
            table[name] = operating_point(name)
            print(name, " ".join(f"{key}={value:.6g}" for key, value in table[name].items()))
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    if args.save:
        Path(args.save).write_text(json.dumps(table, indent=1) + "\n")
    if args.against:
        old = json.loads(Path(args.against).read_text())
        lines, good = compare({name: old[name] for name in names}, table)
        print("\n".join(lines))
        print("every level holds" if good else "LEVELS MOVED")
        return 0 if good else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
