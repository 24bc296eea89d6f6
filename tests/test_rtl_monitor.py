import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

import rtl_sim

WINDOWS = {0: 32, 1: 128, 2: 256, 3: 256}


def test_monitor(tmp_path):
    sources = [rtl_sim.HARNESS / "monitor_harness.sv", rtl_sim.PHASE_SOURCE,
               rtl_sim.RTL / "monitor.sv", rtl_sim.RTL / "gray_counter.sv"]
    rtl_sim.run("test_rtl_monitor", "monitor_harness", sources, tmp_path)


async def reset(dut, period_ns):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.length.value = 0
    dut.source.period_ns.value = period_ns
    dut.skew_scale_ns.value = 0.0
    cocotb.start_soon(Clock(dut.ref_clk, 10, unit="ns").start())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)


async def window(dut, length, restart_after=None):
    """Cycles from start to done, read at the same edge, and the count; a restart moves start."""
    await RisingEdge(dut.ref_clk)
    dut.length.value = length
    dut.start.value = 1
    await RisingEdge(dut.ref_clk)
    dut.start.value = 0
    cycles = 1
    while True:
        await RisingEdge(dut.ref_clk)
        if cycles == restart_after:
            dut.start.value = 1
            await RisingEdge(dut.ref_clk)
            assert dut.done.value == 0
            dut.start.value = 0
            cycles = 1
            restart_after = None
            continue
        if dut.done.value == 1:
            return cycles, int(dut.count.value)
        cycles += 1
        assert cycles <= 300


def near(count, expected):
    return abs(count - expected) <= 1


@cocotb.test(timeout_time=100, timeout_unit="us")
async def latency_and_counts(dut):
    await reset(dut, 1 / 2.4)
    for repeat in range(3):
        for length, cycles in WINDOWS.items():
            await Timer(3 * repeat + 1, unit="ns")
            latency, count = await window(dut, length)
            assert latency == cycles + 1
            assert near(count, 12 * cycles)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def other_frequencies(dut):
    await reset(dut, 1 / 2.2)
    assert near((await window(dut, 0))[1], 352)
    assert near((await window(dut, 2))[1], 2816)
    dut.source.period_ns.value = 1 / 2.6
    await ClockCycles(dut.ref_clk, 8)
    assert near((await window(dut, 0))[1], 416)
    assert near((await window(dut, 2))[1], 3328)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def skewed_phases(dut):
    await reset(dut, 1 / 2.4)
    dut.skew_scale_ns.value = 0.4
    await ClockCycles(dut.ref_clk, 8)
    for _ in range(4):
        assert near((await window(dut, 0))[1], 384)
    assert near((await window(dut, 2))[1], 3072)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def restart_and_back_to_back(dut):
    await reset(dut, 1 / 2.4)
    latency, count = await window(dut, 0, restart_after=10)
    assert latency == 33 and near(count, 384)

    # start in the cycle of done, three windows in a row
    await RisingEdge(dut.ref_clk)
    dut.start.value = 1
    await RisingEdge(dut.ref_clk)
    dut.start.value = 0
    for _ in range(3):
        cycles = 1
        while True:
            await RisingEdge(dut.ref_clk)
            if dut.done.value == 1:
                break
            cycles += 1
        assert cycles == 33
        assert near(int(dut.count.value), 384)
        dut.start.value = 1
        await RisingEdge(dut.ref_clk)
        dut.start.value = 0
    await ClockCycles(dut.ref_clk, 40)


async def edges_in_window(dut, switch_cycle, running_before):
    """Count of a 32-cycle window started in cycle 0, the oscillator starting or stopping at the top of switch_cycle."""
    dut.source.period_ns.value = 1 / 2.4 if running_before else 0.0
    await ClockCycles(dut.ref_clk, 10)
    dut.length.value = 0
    for cycle in range(-5, 40):
        await RisingEdge(dut.ref_clk)
        if dut.done.value == 1:
            return int(dut.count.value)
        if cycle == switch_cycle:
            dut.source.period_ns.value = 0.0 if running_before else 1 / 2.4
        dut.start.value = int(cycle == 0)
    raise AssertionError("no done")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def window_holds_edges_of_start_minus_two_to_start_plus_w_minus_three(dut):
    await reset(dut, 0.0)
    assert 8 <= await edges_in_window(dut, 32 - 3, running_before=False) <= 13
    assert await edges_in_window(dut, 32 - 2, running_before=False) == 0
    assert 8 <= await edges_in_window(dut, -1, running_before=True) <= 14
    assert await edges_in_window(dut, -3, running_before=True) == 0
