from fractions import Fraction

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

import rtl_sim
from model import calibration, pll

DELTAS = list(range(1, 81)) + [120, 200, 1000, 21504, 32767]
TARGETS = (1, 30, 63, 64, 100, 255)


def test_trim_select(tmp_path):
    rtl_sim.run("test_rtl_trim", "trim_select", [rtl_sim.RTL / "trim_select.sv"], tmp_path)


def exact(delta, scale, target):
    """The trim rule in exact fractions: nearest product, a tie to the lower code."""
    if delta <= 0:
        return 7, True
    fingers = 16 + 3 * scale
    products = [Fraction(delta * fingers * (25 + code), 16 * (32 - code)) for code in range(8)]
    code = min(range(8), key=lambda k: (abs(products[k] - target), k))
    saturated = (code == 0 and target < products[0]) or (code == 7 and target > products[7])
    return code, saturated


def test_exact_rule_matches_model():
    for delta in DELTAS:
        for scale in range(4):
            for target in TARGETS:
                expected = pll.trim_code(delta, calibration.SCALE[scale], calibration.TRIM_WEIGHTS, target)
                assert exact(delta, scale, target) == expected


async def select(dut, delta, scale, target):
    await RisingEdge(dut.clk)
    dut.delta.value = delta & 0xFFFF
    dut.scale.value = scale
    dut.target.value = target
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    for cycles in range(1, 12):
        await RisingEdge(dut.clk)
        if dut.done.value == 1:
            return cycles, int(dut.code.value), bool(dut.saturated.value)
    raise AssertionError("no done")


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def codes_against_model(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1

    seen = set()
    for delta in DELTAS:
        for scale in range(4):
            for target in TARGETS:
                cycles, code, saturated = await select(dut, delta, scale, target)
                assert cycles == 9
                expected = pll.trim_code(delta, calibration.SCALE[scale], calibration.TRIM_WEIGHTS, target)
                assert (code, saturated) == expected, (delta, scale, target)
                seen.add((code, saturated))
    assert {(0, True), (7, True), (0, False), (7, False)} <= seen
    assert len({code for code, _ in seen}) == 8

    # no tuning, a falling count and a zero target
    for delta in (0, -1, -500):
        assert (await select(dut, delta, 2, 63))[1:] == (7, True)
    assert (await select(dut, 40, 1, 0))[1:] == exact(40, 1, 0) == (0, True)
