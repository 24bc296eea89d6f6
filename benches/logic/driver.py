"""The plant closed around giatank_logic in cocotb, and the bench's access to the logic's pins."""

import math
import time

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from model import plant as plant_model

PERIOD_NS = 10
PERIOD_FS = PERIOD_NS * 10**6

CTRL, STATUS, BAND, TRIM, COUNT, TABLE_INDEX, TABLE_DATA, TARGET, DELTA, SEARCH = range(10)
RUN, TEST, RECAL, MANUAL = 1, 2, 4, 8
IDLE, START, SEARCHING, PAIR, TRIMMING, RELEASE, ACQUIRE, LOCKED, TABLE, FAILED = range(10)
NO_STATE = 15

# a settled plant still wakes this often, to keep its cycle count near the simulator's
SETTLED_WAKE_CYCLES = 2000


class Watch:
    """The logic's outputs as the top gathers them in watch."""

    def __init__(self, raw):
        self.raw = raw
        self.trim = raw & 7
        self.band = (raw >> 3) & 15
        self.pfd_en = bool(raw >> 7 & 1)
        self.pump_en = bool(raw >> 8 & 1)
        self.sel = (raw >> 9) & 3
        self.hold = bool(raw >> 11 & 1)
        self.osc_en = bool(raw >> 12 & 1)
        self.cal_fail = bool(raw >> 13 & 1)
        self.lock = bool(raw >> 14 & 1)
        self.state = (raw >> 15) & 15

    def controls(self):
        return plant_model.Controls(osc_en=self.osc_en, hold=self.hold, sel=self.sel, pump_en=self.pump_en,
                                    pfd_en=self.pfd_en, band=self.band, trim=self.trim)


class LogicError(RuntimeError):
    pass


def read_watch(dut):
    value = dut.watch.value
    if not value.is_resolvable:
        raise LogicError(f"the logic's outputs hold unknown bits: {value}")
    return Watch(int(value))


class PlantDriver:
    """Advances the plant under the logic's controls and feeds back the phase source's period and LOCKWIN.

    Each wake reads the outputs in the middle of a REF cycle, brings the plant to that cycle's
    reference edge under the controls it last saw, and steps the cycle under the present ones.
    While the plant is settled the driver sleeps until the outputs change.
    """

    def __init__(self, dut, plant, first_cycle):
        self.dut = dut
        self.plant = plant
        self.first_cycle = first_cycle
        self.controls = plant.controls
        self.changes = [(0, read_watch(dut).raw)]
        self.period_ns = None
        self.lockwin = None
        self.wakes = 0
        self.cpu_s = 0.0
        self.failure = None

    def cycle_now(self):
        return int(get_sim_time("fs")) // PERIOD_FS - self.first_cycle

    async def run(self):
        # a failure is kept for the case to report, because one raised here would end every case
        try:
            while True:
                if self.plant.settled():
                    await First(ValueChange(self.dut.watch), Timer(SETTLED_WAKE_CYCLES * PERIOD_NS, "ns"))
                await FallingEdge(self.dut.REF)
                self.update()
        except Exception as error:
            self.failure = error

    def update(self):
        started = time.process_time()
        cycle = self.cycle_now()
        if cycle < 0:
            return
        watch = read_watch(self.dut)
        if not self.changes or self.changes[-1][1] != watch.raw:
            self.changes.append((cycle, watch.raw))
        plant = self.plant
        if plant.cycle < cycle:
            plant.step(self.controls, cycle - plant.cycle)
        self.controls = watch.controls()
        if plant.cycle == cycle:
            frequency, lockwin = plant.step(self.controls, 1)
            period = 1e9 / frequency if frequency > 0 else 0.0
            if self.period_ns is None or abs(period - self.period_ns) > 1e-12 * period:
                self.dut.source.period_ns.value = period
                self.period_ns = period
            if lockwin != self.lockwin:
                self.dut.LOCKWIN.value = lockwin
                self.lockwin = lockwin
        self.wakes += 1
        self.cpu_s += time.process_time() - started

    def trace(self):
        """Per cycle of the plant: the logic's outputs and STATUS.STATE (15 where not read)."""
        cycles = self.plant.cycle
        raw = np.zeros(cycles, dtype=np.int64)
        for index, (cycle, value) in enumerate(self.changes):
            end = self.changes[index + 1][0] if index + 1 < len(self.changes) else cycles
            raw[max(cycle, 0):max(min(end, cycles), 0)] = value
        return {
            "state": [int(value) for value in (raw >> 15) & 15],
            "band": [int(value) for value in (raw >> 3) & 15],
            "trim": [int(value) for value in raw & 7],
            "lock": [int(value) for value in (raw >> 14) & 1],
            "vctrl": list(self.plant.vctrl[:cycles]),
            "error_s": [None if math.isnan(value) else value for value in self.plant.error[:cycles]],
        }


class Pins:
    """The bench's side of the logic: clock, reset, enable, register port and the plant."""

    def __init__(self, dut):
        self.dut = dut
        self.driver = None
        self.task = None

    async def power_up(self):
        dut = self.dut
        dut.RST_N.value = 0
        dut.EN.value = 0
        dut.ADDR.value = STATUS
        dut.WDATA.value = 0
        dut.WE.value = 0
        dut.LOCKWIN.value = 0
        dut.source.period_ns.value = 0.0
        Clock(dut.REF, PERIOD_NS, unit="ns").start()
        await self.cycles(4)
        dut.RST_N.value = 1
        await self.cycles(4)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.REF)

    def cycle(self):
        return int(get_sim_time("fs")) // PERIOD_FS

    async def close(self, plant):
        """Start the driver for a new plant at the next reference edge; any earlier driver stops."""
        await self.open()
        await FallingEdge(self.dut.REF)
        self.driver = PlantDriver(self.dut, plant, self.cycle() + 1)
        self.task = cocotb.start_soon(self.driver.run())
        return self.driver

    async def open(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None
        self.dut.LOCKWIN.value = 0
        self.dut.source.period_ns.value = 0.0

    async def reset(self, cycles=3):
        self.dut.RST_N.value = 0
        await self.cycles(cycles)
        self.dut.RST_N.value = 1
        await self.cycles(3)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.REF)
        dut.ADDR.value = address
        dut.WDATA.value = data
        dut.WE.value = 1
        await RisingEdge(dut.REF)
        await FallingEdge(dut.REF)
        dut.WE.value = 0
        dut.ADDR.value = STATUS
        await Timer(1, "ns")

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.REF)
        dut.ADDR.value = address
        await Timer(1, "ns")
        value = dut.RDATA.value
        dut.ADDR.value = STATUS
        await Timer(1, "ns")
        if not value.is_resolvable:
            raise LogicError(f"RDATA at address {address} holds unknown bits: {value}")
        return int(value)

    def watch(self):
        return read_watch(self.dut)

    async def until(self, condition, limit):
        """Wait at most limit cycles for condition(watch); the watch that met it, or None."""
        last = self.cycle() + limit
        while True:
            watch = read_watch(self.dut)
            if condition(watch):
                return watch
            left = last - self.cycle()
            if left <= 0:
                return None
            await First(ValueChange(self.dut.watch), Timer(left * PERIOD_NS, "ns"))
            await Timer(1, "ns")
