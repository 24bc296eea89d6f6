"""Icarus reset test of giatank_logic: output bits found X or Z in reset, after it, and while running."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
PHASE_SOURCE = ROOT / "benches" / "logic" / "phase_source.sv"
TOP = "reset_tb"
OUTPUT_BITS = 32

CHECK = re.compile(r"check (\w+) ([0-9.]+) (\d+)")
UNKNOWN = re.compile(r"unknown (\w+) ((?:RDATA|BAND|TRIM|SEL)\[\d+\]|LOCK|CAL_FAIL|OSC_EN|START|PFD_EN|PUMP_EN|HOLD)")
SUMMARY = re.compile(r"summary checks (\d+) unknown_outputs (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class ResetTestError(RuntimeError):
    pass


def parse(text):
    """Distinct output bits that the testbench found unknown at any check; a garbled printout raises."""
    checks = {}
    unknown = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if summary is not None:
            raise ResetTestError(f"output after the summary: {line!r}")
        if match := CHECK.fullmatch(line):
            point = match.group(1)
            if point in checks:
                raise ResetTestError(f"check {point} printed twice")
            checks[point] = int(match.group(3))
            unknown[point] = set()
        elif match := UNKNOWN.fullmatch(line):
            point, name = match.groups()
            if point not in checks or name in unknown[point]:
                raise ResetTestError(f"unknown bit out of place: {line!r}")
            unknown[point].add(name)
        elif match := SUMMARY.fullmatch(line):
            summary = int(match.group(1)), int(match.group(2))
        else:
            raise ResetTestError(f"unexpected simulator output: {line!r}")

    if summary is None:
        raise ResetTestError("the testbench printed no summary")
    count, total = summary
    if count == 0 or count != len(checks):
        raise ResetTestError(f"summary gives {count} checks, the printout holds {len(checks)}")
    for point, number in checks.items():
        if len(unknown[point]) != number:
            raise ResetTestError(f"check {point} gives {number} unknown bits and lists {len(unknown[point])}")
    names = set().union(*unknown.values())
    if total != len(names) or total > OUTPUT_BITS:
        raise ResetTestError(f"summary gives {total} unknown bits, the checks list {len(names)}")
    return total


def run(build_dir, rtl_dir=RTL):
    """Compile and run the reset testbench in build_dir; the number of unknown output bits."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise ResetTestError("iverilog or vvp not found")
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog sources in {rtl_dir}")

    build = Path(build_dir)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-o", str(image), "-s", TOP, str(TESTBENCH), str(PHASE_SOURCE)]
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0 or not image.exists():
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr.strip()}")

    simulated = subprocess.run([vvp, "-n", str(image)], cwd=build, capture_output=True, text=True, check=False)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr.strip()}")
    return parse(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build_dir", type=Path)
    args = parser.parse_args()
    print(f"unknown_outputs = {run(args.build_dir)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
