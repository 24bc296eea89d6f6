"""Build logic_top with the logic's RTL in Icarus and run the plant's cases through cocotb."""

import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent
TOP = "logic_top"
END = "end of the cases"


class RunnerError(RuntimeError):
    pass


def simulate(run_dir, case_paths, select, rtl_dir=None):
    """Run the selected cases on each case file in run_dir; one result a case, in order."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    rtl_dir = Path(rtl_dir) if rtl_dir is not None else ROOT / "rtl"
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise RunnerError(f"no SystemVerilog sources in {rtl_dir}")
    results_path = run_dir / "logic_results.jsonl"
    results_path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    build_dir = run_dir / "sim_build"
    try:
        runner.build(sources=[*sources, HERE / "phase_source.sv", HERE / "logic_top.sv"], hdl_toplevel=TOP,
                     build_args=["-g2012"], build_dir=build_dir, timescale=("1ns", "1fs"), always=True,
                     log_file=run_dir / "build.log")
    except Exception as error:
        raise RunnerError(f"the logic did not build: {error} (see {run_dir / 'build.log'})") from None

    # the runner hands its own sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {
        "LOGIC_CASES": json.dumps([str(Path(path).resolve()) for path in case_paths]),
        "LOGIC_SELECT": json.dumps(list(select)),
        "LOGIC_RESULTS": str(results_path),
        "LOGIC_RUN_DIR": str(run_dir),
    }
    try:
        runner.test(test_module="benches.logic.cases", hdl_toplevel=TOP, build_dir=build_dir, test_dir=run_dir,
                    extra_env=environment, log_file=run_dir / "sim.log", seed=1)
    except Exception as error:
        raise RunnerError(f"the cocotb run failed: {error} (see {run_dir / 'sim.log'})") from None

    return read_results(results_path)


def read_results(path):
    """The case results of a run, which must end with the closing line."""
    path = Path(path)
    if not path.exists():
        raise RunnerError(f"the cocotb run wrote no results (see {path.parent / 'sim.log'})")
    results = []
    for line in path.read_text().splitlines():
        try:
            results.append(json.loads(line))
        except json.JSONDecodeError as error:
            raise RunnerError(f"garbled result line {line!r}: {error}") from None
    if not results or results[-1].get("name") != END:
        raise RunnerError(f"the cocotb run stopped before its last case (see {path.parent / 'sim.log'})")
    for entry in results[:-1]:
        if not {"name", "passed", "error", "figures", "cpu_s", "sim_us"} <= set(entry):
            raise RunnerError(f"result line without its fields: {entry}")
    return results[:-1]
