import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange

REF_NS = 10.0
LENGTH_CODES = {32: 0, 128: 1, 256: 2}
# REF cycles before a window, so that the capture flops drop what they held while REF was stopped
FLUSH_CYCLES = 8
DONE_SLACK = 64

# register map
CTRL, STATUS, TABLE_INDEX, TABLE_DATA = 0, 1, 5, 6
RUN, TEST = 0x1, 0x2
TABLE_DONE = 0x8
TABLE_CYCLES = 8000


def settings():
    return json.loads(Path(os.environ["MONITOR_SETTINGS"]).read_text())


def tune(top, frequency_hz, skews_ns=None):
    """Oscillator period of the phase source; zero stops the divider."""
    top.source.period_ns.value = 1e9 / frequency_hz if frequency_hz > 0 else 0.0
    if skews_ns is not None:
        for k, skew in enumerate(skews_ns):
            top.skew[k].ns.value = float(skew)


async def p0_rise(phase):
    """Wait for P0's next rising edge; a trigger on one bit of the vector hangs in Icarus."""
    before = int(phase.value) & 1
    while True:
        await ValueChange(phase)
        now = int(phase.value) & 1
        if now and not before:
            return
        before = now


async def one_window(dut, cycles):
    """Open one window and return its count and the cycles from start to done."""
    await FallingEdge(dut.ref_clk)
    dut.length.value = LENGTH_CODES[cycles]
    dut.start.value = 1
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.start.value = 0
    for elapsed in range(1, cycles + DONE_SLACK):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.done.value):
            return int(dut.count.value), elapsed
    return None, None


@cocotb.test()
async def readings(dut):
    """Each frequency at each start phase, one window each, in a fixed order."""
    setup = settings()
    cycles = setup["cycles"]
    out = Path(setup["readings"]).open("w")
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.length.value = LENGTH_CODES[cycles]
    dut.ref_clk.value = 0
    tune(dut, setup["points"][0]["f_hz"], setup["skews_ns"])
    await Timer(20, unit="ns")
    dut.rst_n.value = 1

    for point in setup["points"]:
        tune(dut, point["f_hz"])
        for offset_ps in setup["offsets_ps"]:
            # REF restarts a set time after P0 rises, so each window opens at a known phase
            await p0_rise(dut.phase)
            await p0_rise(dut.phase)
            if offset_ps > 0:
                await Timer(offset_ps, unit="ps")
            clock = Clock(dut.ref_clk, REF_NS, unit="ns")
            clock.start(start_high=False)
            await ClockCycles(dut.ref_clk, FLUSH_CYCLES)
            count, elapsed = await one_window(dut, cycles)
            clock.stop()
            await Timer(REF_NS, unit="ns")
            dut.ref_clk.value = 0
            if count is None:
                out.write(f"reading point={point['label']} f_hz={point['f_hz']!r} "
                          f"offset_ps={offset_ps} cycles={cycles} no done\n")
            else:
                out.write(f"reading point={point['label']} f_hz={point['f_hz']!r} "
                          f"offset_ps={offset_ps} cycles={cycles} count={count} "
                          f"done_after={elapsed}\n")
    out.close()


async def write_register(dut, address, value):
    await FallingEdge(dut.REF)
    dut.ADDR.value = address
    dut.WDATA.value = value
    dut.WE.value = 1
    await FallingEdge(dut.REF)
    dut.WE.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.REF)
    dut.ADDR.value = address
    await RisingEdge(dut.REF)
    await ReadOnly()
    return int(dut.RDATA.value)


async def plant(dut, bands_hz, trouble):
    """The oscillator held at V_mid: each band's own frequency while the hold drives the mid tap."""
    running = None
    while True:
        await FallingEdge(dut.REF)
        try:
            enabled, hold, select, band = (int(signal.value) for signal in
                                           (dut.OSC_EN, dut.HOLD, dut.SEL, dut.BAND))
        except ValueError:
            trouble.append(f"unknown control: OSC_EN={dut.OSC_EN.value} HOLD={dut.HOLD.value} "
                           f"SEL={dut.SEL.value} BAND={dut.BAND.value}")
            return
        if not enabled:
            wanted = 0.0
        elif hold and select == 0:
            wanted = bands_hz[band]
        else:
            trouble.append(f"HOLD={hold} SEL={select} with the oscillator on; the plant holds V_mid only")
            return
        if wanted != running:
            tune(dut, wanted)
            running = wanted


@cocotb.test()
async def band_table(dut):
    """Test mode from reset, then the table read back through the register port."""
    setup = settings()
    out = Path(setup["entries"]).open("w")
    dut.RST_N.value = 0
    dut.EN.value = 0
    dut.WE.value = 0
    dut.ADDR.value = 0
    dut.WDATA.value = 0
    dut.LOCKWIN.value = 0
    tune(dut, 0.0, setup["skews_ns"])
    Clock(dut.REF, REF_NS, unit="ns").start(start_high=False)
    trouble = []
    await ClockCycles(dut.REF, 5)
    dut.RST_N.value = 1
    cocotb.start_soon(plant(dut, setup["bands_hz"], trouble))
    await ClockCycles(dut.REF, 5)

    await write_register(dut, CTRL, RUN | TEST)
    await FallingEdge(dut.REF)
    dut.EN.value = 1
    for waited in range(TABLE_CYCLES):
        status = await read_register(dut, STATUS)
        if status & TABLE_DONE or trouble:
            break
    out.write(f"status value={status} cycles={waited + 1}\n")
    for line in trouble[:4]:
        out.write(f"trouble {line}\n")

    for band in range(16):
        await write_register(dut, TABLE_INDEX, band)
        value = await read_register(dut, TABLE_DATA)
        out.write(f"entry band={band} count={value}\n")
    out.close()
