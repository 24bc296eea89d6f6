"""Builds and runs cocotb tests on the logic's RTL in Icarus."""

from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HARNESS = ROOT / "tests" / "rtl"
PHASE_SOURCE = ROOT / "benches" / "logic" / "phase_source.sv"
LOGIC_TOP = ROOT / "benches" / "logic" / "logic_top.sv"


def run(test_module, toplevel, sources, build_dir):
    """Compile sources with toplevel and run every cocotb test of test_module; failures raise."""
    runner = get_runner("icarus")
    runner.build(sources=[str(source) for source in sources], hdl_toplevel=toplevel, build_args=["-g2012"],
                 build_dir=build_dir, timescale=("1ns", "1ps"))
    runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir,
                test_dir=build_dir)
