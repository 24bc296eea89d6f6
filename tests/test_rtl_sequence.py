import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

import rtl_sim
from model import calibration, pll

# one count of a 256-cycle window, so the target 2.4 GHz is 3072 counts
UNIT_HZ = 781.25e3
GOAL = 3072
STEP = 32

IDLE, START, SEARCH, PAIR, TRIM, RELEASE, ACQUIRE, LOCKED, TABLE, FAILED = range(10)
CTRL, STATUS, BAND, TRIM_REGISTER, COUNT, TABLE_INDEX, TABLE_DATA, TARGET, DELTA, SEARCH_REGISTER = range(10)


def test_sequence(tmp_path):
    sources = [rtl_sim.LOGIC_TOP, rtl_sim.PHASE_SOURCE, *sorted(rtl_sim.RTL.glob("*.sv"))]
    rtl_sim.run("test_rtl_sequence", "logic_top", sources, tmp_path)


def bank(above_at, offset):
    """Band centres in counts: band above_at sits offset counts above the goal, 32 counts a band."""
    return [GOAL + offset + STEP * (above_at - band) for band in range(16)]


class Plant:
    """Frequency from the logic's outputs: a band table at the hold's taps, a set frequency once released."""

    def __init__(self, dut, centres, half_span, released=GOAL):
        self.dut = dut
        self.centres = centres
        self.half_span = half_span
        self.released = released

    def units(self):
        dut = self.dut
        if not dut.OSC_EN.value:
            return None
        if not dut.HOLD.value:
            return self.released
        tap = int(dut.SEL.value)
        centre = self.centres[int(dut.BAND.value)]
        return centre if tap == 0 else centre - self.half_span if tap == 1 else centre + self.half_span

    def hertz(self, band, tap):
        return (self.centres[band] + tap * self.half_span) * UNIT_HZ

    async def run(self):
        period = None
        while True:
            await RisingEdge(self.dut.REF)
            units = self.units()
            wanted = 0.0 if units is None else 1e9 / (units * UNIT_HZ)
            if wanted != period:
                self.dut.source.period_ns.value = wanted
                period = wanted


class Steps:
    """Cycles spent in each visited state, in order, and the enables seen in each state."""

    def __init__(self, dut):
        self.dut = dut
        self.visits = []
        self.enables = {}

    async def run(self):
        while True:
            await RisingEdge(self.dut.REF)
            state = int(self.dut.dut.state.value)
            enables = tuple(int(signal.value) for signal in (self.dut.PUMP_EN, self.dut.PFD_EN, self.dut.HOLD))
            self.enables.setdefault(state, set()).add(enables)
            if self.visits and self.visits[-1][0] == state:
                self.visits[-1][1] += 1
            else:
                self.visits.append([state, 1])


async def write(dut, address, data):
    await FallingEdge(dut.REF)
    dut.ADDR.value = address
    dut.WDATA.value = data
    dut.WE.value = 1
    await FallingEdge(dut.REF)
    dut.WE.value = 0


async def read(dut, address):
    await FallingEdge(dut.REF)
    dut.ADDR.value = address
    await Timer(1, unit="ns")
    return int(dut.RDATA.value)


async def begin(dut, plant, control=0x0001, registers=()):
    dut.RST_N.value = 0
    dut.EN.value = 0
    dut.WE.value = 0
    dut.ADDR.value = 0
    dut.WDATA.value = 0
    dut.LOCKWIN.value = 0
    dut.source.period_ns.value = 0.0
    cocotb.start_soon(Clock(dut.REF, 10, unit="ns").start())
    await ClockCycles(dut.REF, 4)
    dut.RST_N.value = 1
    await ClockCycles(dut.REF, 3)
    for address, data in registers:
        await write(dut, address, data)
    await write(dut, CTRL, control)
    cocotb.start_soon(plant.run())
    steps = Steps(dut)
    cocotb.start_soon(steps.run())
    dut.EN.value = 1
    return steps


async def wait_state(dut, state, cycles):
    for _ in range(cycles):
        await RisingEdge(dut.REF)
        if int(dut.dut.state.value) == state:
            return
    raise AssertionError(f"state {state} not reached in {cycles} cycles")


def trials(plant):
    """The search's four codes as the model's rule tries them."""
    low, high, codes = 0, 15, []
    while low < high:
        middle = (low + high + 1) // 2
        codes.append(middle)
        if calibration.count(plant.hertz(middle, 0), 32) >= 384:
            low = middle
        else:
            high = middle - 1
    return codes


async def calibrate(dut, centres, half_span, pair=True):
    plant = Plant(dut, centres, half_span)
    steps = await begin(dut, plant)
    await wait_state(dut, LOCKED, 2000)
    await ClockCycles(dut.REF, 1)

    expected = calibration.band_search([plant.hertz(band, 0) for band in range(16)])
    assert int(dut.BAND.value) == expected
    codes = trials(plant)
    assert await read(dut, SEARCH_REGISTER) == sum(code << (4 * index) for index, code in enumerate(codes))

    delta = await read(dut, DELTA)
    assert abs(delta - 2 * half_span) <= 1
    code, saturated = pll.trim_code(delta, calibration.SCALE[expected >> 2], calibration.TRIM_WEIGHTS, 63)
    assert int(dut.TRIM.value) == code
    assert bool((await read(dut, STATUS)) & 0x4) == saturated
    assert await read(dut, STATUS) == (LOCKED << 8) | 0x1 | (0x4 if saturated else 0)

    durations = [START, 100, SEARCH, 176] + ([PAIR, 280] if pair else []) + [TRIM, 580, RELEASE, 350]
    visited = [value for visit in steps.visits[1:-2] for value in visit]
    assert visited == durations
    assert steps.visits[-2][0] == ACQUIRE and 64 < steps.visits[-2][1] < 140
    assert int(dut.PUMP_EN.value) == 1 and int(dut.PFD_EN.value) == 1 and int(dut.HOLD.value) == 0

    # pump on through release with the detector off under the hold, detector on at acquire
    assert steps.enables[TRIM] == {(0, 0, 1)}
    assert steps.enables[RELEASE] == {(1, 0, 1)}
    assert steps.enables[ACQUIRE] == {(1, 1, 0)}
    return plant


@cocotb.test(timeout_time=40, timeout_unit="us")
async def register_reset_values(dut):
    await begin(dut, Plant(dut, bank(8, 10), 19), control=0x0000)
    values = [await read(dut, address) for address in range(16)]
    assert values == [0x0000, 0, 8, 3, 0, 0, 0, 63, 0, 0] + [0] * 6
    outputs = (dut.LOCK, dut.CAL_FAIL, dut.OSC_EN, dut.START, dut.PFD_EN, dut.PUMP_EN, dut.SEL, dut.HOLD)
    assert [int(signal.value) for signal in outputs] == [0] * 8
    assert (int(dut.BAND.value), int(dut.TRIM.value)) == (8, 3)

    await write(dut, TARGET, 0xFF5A)
    await write(dut, TABLE_INDEX, 0x0037)
    await write(dut, BAND, 5)
    await write(dut, CTRL, 0x000C)
    assert await read(dut, TARGET) == 0x5A
    assert await read(dut, TABLE_INDEX) == 7
    assert await read(dut, BAND) == 8
    assert await read(dut, CTRL) == 0x0008


@cocotb.test(timeout_time=40, timeout_unit="us")
async def pair_keeps_the_nearer_lower_code(dut):
    await calibrate(dut, bank(9, 10), 19)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def pair_keeps_the_nearer_upper_code(dut):
    await calibrate(dut, bank(9, 22), 25)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def pair_tie_keeps_the_lower_code(dut):
    await calibrate(dut, bank(9, 16), 19)
    assert int(dut.BAND.value) == 9


@cocotb.test(timeout_time=40, timeout_unit="us")
async def search_up_and_down(dut):
    await calibrate(dut, bank(5, 10), 16)
    assert await read(dut, SEARCH_REGISTER) == 0x5648


@cocotb.test(timeout_time=40, timeout_unit="us")
async def top_code_without_pair(dut):
    await calibrate(dut, bank(15, 10), 19, pair=False)
    assert int(dut.BAND.value) == 15


@cocotb.test(timeout_time=40, timeout_unit="us")
async def bottom_code_below_goal(dut):
    await calibrate(dut, bank(-1, 22), 19)
    assert int(dut.BAND.value) == 0


@cocotb.test(timeout_time=40, timeout_unit="us")
async def bottom_pair_takes_code_one(dut):
    await calibrate(dut, bank(0, 22), 19)
    assert int(dut.BAND.value) == 1


async def fails_out_of_reach(dut, centres, band):
    await begin(dut, Plant(dut, centres, 19))
    await wait_state(dut, FAILED, 2000)
    await ClockCycles(dut.REF, 3)
    assert int(dut.BAND.value) == band
    assert int(dut.CAL_FAIL.value) == 1 and int(dut.LOCK.value) == 0
    assert (int(dut.PUMP_EN.value), int(dut.PFD_EN.value), int(dut.HOLD.value), int(dut.SEL.value)) == (0, 0, 1, 0)
    assert await read(dut, STATUS) == (FAILED << 8) | 0x2

    await write(dut, CTRL, 0x0005)
    await ClockCycles(dut.REF, 2)
    assert int(dut.CAL_FAIL.value) == 0 and int(dut.dut.state.value) == SEARCH
    await wait_state(dut, FAILED, 1800)
    dut.EN.value = 0
    await ClockCycles(dut.REF, 4)
    assert int(dut.CAL_FAIL.value) == 0 and int(dut.OSC_EN.value) == 0


@cocotb.test(timeout_time=80, timeout_unit="us")
async def target_above_the_bank(dut):
    await fails_out_of_reach(dut, bank(-1, 0), 0)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def target_below_the_bank(dut):
    await fails_out_of_reach(dut, bank(15, 40), 15)


async def pulses(dut, count, spacing):
    for _ in range(count):
        await FallingEdge(dut.REF)
        dut.LOCKWIN.value = 1
        await FallingEdge(dut.REF)
        dut.LOCKWIN.value = 0
        await ClockCycles(dut.REF, spacing)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def loss_of_lock(dut):
    plant = await calibrate(dut, bank(9, 10), 19)

    # three flags in 64 cycles and a count two off keep the lock
    await pulses(dut, 3, 15)
    plant.released = GOAL + 16
    await ClockCycles(dut.REF, 150)
    assert int(dut.LOCK.value) == 1
    await ClockCycles(dut.REF, 60)
    await pulses(dut, 2, 30)
    assert int(dut.LOCK.value) == 1

    # a fourth flag within 64 cycles
    await pulses(dut, 4, 15)
    await ClockCycles(dut.REF, 4)
    assert int(dut.LOCK.value) == 0 and int(dut.dut.state.value) == SEARCH
    assert (int(dut.PUMP_EN.value), int(dut.PFD_EN.value), int(dut.HOLD.value), int(dut.SEL.value)) == (0, 0, 1, 0)

    # a count three off
    plant.released = GOAL
    await wait_state(dut, LOCKED, 2000)
    plant.released = GOAL + 24
    await wait_state(dut, SEARCH, 80)
    assert int(dut.LOCK.value) == 0


@cocotb.test(timeout_time=100, timeout_unit="us")
async def acquisition_times_out_twice(dut):
    plant = Plant(dut, bank(9, 10), 19, released=GOAL + 40)
    steps = await begin(dut, plant)
    await wait_state(dut, FAILED, 4000)
    await ClockCycles(dut.REF, 2)
    visited = [state for state, _ in steps.visits]
    assert visited == [IDLE, START, SEARCH, PAIR, TRIM, RELEASE, ACQUIRE,
                       SEARCH, PAIR, TRIM, RELEASE, ACQUIRE, FAILED]
    assert [cycles for state, cycles in steps.visits if state == ACQUIRE] == [500, 500]
    assert await read(dut, STATUS) == (FAILED << 8) | 0x10 | 0x2
    assert (int(dut.PUMP_EN.value), int(dut.PFD_EN.value), int(dut.HOLD.value), int(dut.SEL.value)) == (0, 0, 1, 0)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def band_table(dut):
    plant = Plant(dut, bank(9, 10), 19)
    await begin(dut, plant, control=0x0003)
    await wait_state(dut, TABLE, 200)
    await ClockCycles(dut.REF, 16 * 268)
    assert await read(dut, STATUS) == (TABLE << 8) | 0x8
    assert (int(dut.PUMP_EN.value), int(dut.HOLD.value), int(dut.SEL.value)) == (0, 1, 0)
    for band in range(16):
        await write(dut, TABLE_INDEX, band)
        assert abs(await read(dut, TABLE_DATA) - plant.centres[band]) <= 1

    await write(dut, CTRL, 0x0001)
    await wait_state(dut, SEARCH, 4)
    await wait_state(dut, LOCKED, 2000)
    assert await read(dut, STATUS) == (LOCKED << 8) | 0x8 | 0x1


@cocotb.test(timeout_time=40, timeout_unit="us")
async def manual_band_and_trim(dut):
    plant = Plant(dut, bank(9, 10), 19)
    steps = await begin(dut, plant, control=0x0009, registers=((BAND, 5), (TRIM_REGISTER, 6)))
    await wait_state(dut, LOCKED, 600)
    await ClockCycles(dut.REF, 1)
    assert [state for state, _ in steps.visits] == [IDLE, START, RELEASE, ACQUIRE, LOCKED]
    assert (int(dut.BAND.value), int(dut.TRIM.value)) == (5, 6)
    assert await read(dut, SEARCH_REGISTER) == 0

    await write(dut, TRIM_REGISTER, 2)
    await ClockCycles(dut.REF, 2)
    assert int(dut.TRIM.value) == 2
