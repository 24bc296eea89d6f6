"""The logic case of a corner: its check, and copies of model-bench runs into tests/cases.

    python3 benches/logic_cases.py build/signoff/tt_27C_1v80 [more run folders]
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.ngrun import corners  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREF = 100e6
N = 24
HOLDS = ("lo", "mid", "hi")
BANDS = 16
KEYS = ("generated_by", "corner", "vdd", "temp", "fref_hz", "n", "hold_v", "hold_settle_s", "bands", "pump",
        "charge_gain_ratios", "r1_ohm", "c1_f", "c2_f", "cnode_f", "reset_s", "dn_extra_s",
        "feedback_delay_s", "leak_a", "release", "lockwin_s")


class CaseError(ValueError):
    pass


def number(where, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: {value!r} is not a finite number")
    if not low < value < high:
        raise CaseError(f"{where}: {value!r} lies outside ({low:g}, {high:g})")
    return float(value)


def section(case, name, keys):
    part = case[name]
    if not isinstance(part, dict) or set(part) != set(keys):
        raise CaseError(f"{name}: needs exactly the keys {sorted(keys)}")
    return part


def check_case(case):
    """Raise CaseError unless case has every field of the logic case, each in a plausible range."""
    if not isinstance(case, dict):
        raise CaseError("the case is not a JSON object")
    if set(case) != set(KEYS):
        missing, extra = set(KEYS) - set(case), set(case) - set(KEYS)
        raise CaseError(f"fields missing {sorted(missing)}, unknown {sorted(extra)}")
    if not isinstance(case["generated_by"], str) or "generated" not in case["generated_by"]:
        raise CaseError("generated_by must say that the file is generated")
    known = corners()
    if case["corner"] not in known:
        raise CaseError(f"corner {case['corner']!r} is not one of the limits' corners")
    corner = known[case["corner"]]
    vdd = number("vdd", case["vdd"], 0, 5)
    if abs(vdd - corner["vdd"]) > 1e-9 or abs(number("temp", case["temp"], -100, 200) - corner["temp"]) > 1e-9:
        raise CaseError(f"vdd and temp differ from corner {case['corner']}")
    if case["fref_hz"] != FREF or case["n"] != N or isinstance(case["n"], bool):
        raise CaseError(f"fref_hz and n must be {FREF:g} and {N}")
    period = 1 / FREF

    hold = section(case, "hold_v", HOLDS)
    levels = [number(f"hold_v.{name}", hold[name], 0, vdd) for name in HOLDS]
    if not levels[0] < levels[1] < levels[2]:
        raise CaseError("hold_v: the taps are out of order")
    number("hold_settle_s", case["hold_settle_s"], 0, 1e-6)

    bands = section(case, "bands", [str(band) for band in range(BANDS)])
    for band, table in bands.items():
        if not isinstance(table, dict) or set(table) != {"v", "f_hz"}:
            raise CaseError(f"bands.{band}: needs v and f_hz")
        volts = [number(f"bands.{band}.v", value, -1, vdd + 1) for value in table["v"]]
        freqs = [number(f"bands.{band}.f_hz", value, 1e9, 5e9) for value in table["f_hz"]]
        if len(volts) < 3 or len(volts) != len(freqs) or any(b <= a for a, b in zip(volts, volts[1:])):
            raise CaseError(f"bands.{band}: v must rise and match f_hz, three points or more")

    pump = section(case, "pump", ["icp_up_a", "icp_dn_a"])
    codes = [f"{high},{trim}" for high in range(4) for trim in range(8)]
    for side in ("icp_up_a", "icp_dn_a"):
        table = section(pump, side, codes)
        for code, values in table.items():
            if not isinstance(values, list) or len(values) != 3:
                raise CaseError(f"pump.{side}.{code}: needs three currents (lo, mid, hi)")
            for value in values:
                number(f"pump.{side}.{code}", value, 0, 10e-3)

    ratios = case["charge_gain_ratios"]
    if not isinstance(ratios, list) or len(ratios) != 3:
        raise CaseError("charge_gain_ratios: needs three ratios (lo, mid, hi)")
    for ratio in ratios:
        number("charge_gain_ratios", ratio, 0, 2)
    number("r1_ohm", case["r1_ohm"], 0, 1e6)
    number("c1_f", case["c1_f"], 0, 1e-9)
    number("c2_f", case["c2_f"], 0, 1e-9)
    cnode = section(case, "cnode_f", HOLDS)
    for name in HOLDS:
        number(f"cnode_f.{name}", cnode[name], 0, 1e-9)
    number("reset_s", case["reset_s"], 0, period / 2)
    number("dn_extra_s", case["dn_extra_s"], -period / 2, period / 2)
    number("feedback_delay_s", case["feedback_delay_s"], -1e-15, period)
    number("leak_a", case["leak_a"], -1e-3, 1e-3)
    release = section(case, "release", ["vctrl", "zero", "vctrl_slow"])
    for name, value in release.items():
        number(f"release.{name}", value, 0, vdd)
    number("lockwin_s", case["lockwin_s"], 0, period / 2)
    return case


def run_netlist(run, corner):
    """The netlist kind (schematic or layout) that signoff recorded for the run's model rows."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise CaseError(f"{path}: no such file, so {run} is not a sign-off run folder")
    with open(path, newline="") as handle:
        kinds = {row["netlist"] for row in csv.DictReader(handle) if row.get("where") == corner}
    if len(kinds) != 1 or not all(kinds):
        raise CaseError(f"{path}: the netlist of corner {corner} is {sorted(kinds) or 'not recorded'}")
    return kinds.pop()


def copy_run(run, cases=CASES):
    """Copy the model bench's logic case of a sign-off run folder to cases/logic_CORNER.json."""
    run = Path(run)
    found = sorted(run.glob("spec/model/*/logic_case.json"))
    if len(found) != 1:
        raise CaseError(f"{run}: {len(found)} model-bench cases, expected one")
    path = found[0]
    try:
        case = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CaseError(f"{path}: not JSON ({error})") from error
    check_case(case)
    corner = case["corner"]
    if path.parent.name != corner:
        raise CaseError(f"{path}: written for corner {corner}")
    match = re.search(r"\bcommit ([0-9a-f]{40})( with local changes)?", case["generated_by"])
    if not match or match.group(2):
        raise CaseError(f"{path}: the run was not made from a committed tree ({case['generated_by']})")
    netlist = run_netlist(run, corner)
    case["generated_by"] = (f"generated by benches/logic_cases.py from the model bench's run at {corner} "
                            f"on the {netlist} netlists of commit {match.group(1)}")
    target = Path(cases) / f"logic_{corner}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(case, indent=1) + "\n")
    return target


def load(corner, cases=CASES):
    """A committed case, checked."""
    path = Path(cases) / f"logic_{corner}.json"
    case = check_case(json.loads(path.read_text()))
    if case["corner"] != corner:
        raise CaseError(f"{path}: holds corner {case['corner']}")
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy model-bench logic cases into tests/cases")
    parser.add_argument("runs", nargs="+", help="sign-off run folders of the model bench, one corner each")
    parser.add_argument("--cases", default=str(CASES))
    args = parser.parse_args(argv)
    try:
        for run in args.runs:
            print(copy_run(run, args.cases))
    except (CaseError, OSError) as error:
        print(f"logic_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
