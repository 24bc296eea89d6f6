"""Command bench of the logic: its cocotb cases around the loop model, and its reset test in Icarus.

    python3 benches/logic_bench.py [--cases DIR] [--dir RUN_DIR]

Prints a line per case, then failures, cal_fail_flag and unknown_outputs as 'name = number'.
Anything that could not run exits non-zero.
"""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic_reset  # noqa: E402
from benches.logic import runner  # noqa: E402
from model import plant as plant_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
OUT_OF_REACH = ("out_of_reach_high", "out_of_reach_low")


def case_files(folder):
    """Every logic case file in folder, each read and checked; none, or a bad one, raises."""
    paths = sorted(Path(folder).glob("logic_*.json"))
    if not paths:
        raise plant_model.CaseError(f"no logic case files (logic_*.json) in {folder}")
    for path in paths:
        plant_model.load_case(path)
    return paths


def describe(result):
    if result["error"]:
        return f"case {result['name']}: could not run ({result['error']})"
    verdict = "pass" if result["passed"] else "FAIL"
    details = [f"{key} {value}" for key, value in result["figures"].items() if key != "trace_file"]
    details += result["notes"] + result["problems"]
    return f"case {result['name']}: {verdict}" + (f" ({'; '.join(details)})" if details else "")


def cal_fail_flag(results):
    """1 when every out-of-reach case ran and ended in CAL_FAIL with the pump off."""
    found = {result["name"]: result for result in results if result["name"] in OUT_OF_REACH}
    if set(found) != set(OUT_OF_REACH):
        return 0
    return int(all(result["passed"] and result["figures"].get("cal_fail") == 1 for result in found.values()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--dir", type=Path, help="run folder outside signoff (default build/logic)")
    args = parser.parse_args()
    run_dir = args.dir or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    run_dir.mkdir(parents=True, exist_ok=True)
    broken = []
    started = time.time()
    cpu = os.times()

    results = []
    try:
        paths = case_files(args.cases)
        results = runner.simulate(run_dir / "cocotb", paths, ["all"])
    except (plant_model.CaseError, runner.RunnerError) as error:
        broken.append(f"cocotb cases: {error}")
    for result in results:
        print(describe(result), flush=True)
        if result["error"]:
            broken.append(f"case {result['name']}")

    unknown = None
    try:
        unknown = logic_reset.run(run_dir / "reset")
    except (logic_reset.ResetTestError, OSError) as error:
        broken.append(f"reset test: {error}")

    simulated = sum(result["sim_us"] for result in results)
    spent = sum(result["cpu_s"] for result in results)
    if simulated > 0:
        print(f"cocotb cases: {spent:.1f} CPU-s for {simulated:.0f} us simulated, {1e3 * spent / simulated:.1f} ms a us")
    done = os.times()
    print(f"cpu icarus {done.children_user - cpu.children_user + done.children_system - cpu.children_system:.1f} s")
    print(f"wall {time.time() - started:.1f} s")

    if results:
        print(f"failures = {sum(1 for result in results if not result['passed'])}")
        print(f"cal_fail_flag = {cal_fail_flag(results)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    for problem in broken:
        print(f"logic_bench.py: could not run {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
