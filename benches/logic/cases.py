"""The logic bench's cases, in cocotb around the plant of each case file.

benches/logic/runner.py sets LOGIC_CASES (case files), LOGIC_SELECT (case names, or
"all") and LOGIC_RESULTS (a file that takes one JSON line a case).
"""

import json
import math
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge
from cocotb.utils import get_sim_time

from benches.logic import coldstart
from benches.logic.runner import END
from benches.logic.driver import (ACQUIRE, BAND, COUNT, CTRL, DELTA, FAILED, IDLE, MANUAL, PAIR, RECAL,
                                  RELEASE, RUN, SEARCH, SEARCH_COUNTS, SEARCHING, START, STATUS, TABLE,
                                  TABLE_DATA, TABLE_INDEX, TARGET, TEST, TRIM, TRIMMING, LogicError, Pins, Watch)
from model import calibration, pll
from model import plant as plant_model

GOAL_HZ = 2.4e9
SEARCH_WINDOW_S = 32 * 10e-9 / 2
PAIR_WINDOW_S = 128 * 10e-9 / 2
TRIM_WINDOW_S = 256 * 10e-9 / 2

# the pair's two readings may each be a count off, so a band may lie two counts further than the nearest
BAND_TOLERANCE_HZ = 2 / PAIR_WINDOW_S
SWEEP_HZ = (-5e6, -3e6, -1e6, 1e6, 3e6, 5e6)
C1_TOLERANCE_V = 5e-3
DRIFT_HZ = -10e6
DRIFT_CYCLES = 5000
REACH_HZ = 400e6
ACQUIRE_CYCLES = 500
CALIBRATION_CYCLES = 100 + 4 * 44 + 2 * 140 + 2 * 290 + 350
LOCK_LIMIT = CALIBRATION_CYCLES + ACQUIRE_CYCLES + 200
COLD_LIMIT = 4000
TABLE_CYCLES = 100 + 16 * 268
BANDWIDTH_HZ = (1.5e6, 3e6)

RESET_READS = {CTRL: 0x0001, STATUS: 0, BAND: 8, TRIM: 3, COUNT: 0, TABLE_INDEX: 0, TABLE_DATA: 0,
               TARGET: 63, DELTA: 0, SEARCH: 0}


class Outcome:
    def __init__(self):
        self.problems = []
        self.notes = []
        self.figures = {}

    def check(self, condition, problem):
        if not condition:
            self.problems.append(problem)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)


# expected values from the plant's own tables

def tap_frequency(case, band, tap, offset_hz=0.0):
    params = plant_model.params_for(case, band, 3)
    return float(pll.Tuning(params).frequency(case["hold_v"][tap])) + offset_hz


def mid_frequencies(case, offset_hz=0.0):
    return [tap_frequency(case, band, "mid", offset_hz) for band in range(plant_model.BANDS)]


def nearest_band(frequencies):
    return int(np.argmin([abs(frequency - GOAL_HZ) for frequency in frequencies]))


def band_within(frequencies, band):
    best = nearest_band(frequencies)
    return abs(frequencies[band] - GOAL_HZ) - abs(frequencies[best] - GOAL_HZ) <= BAND_TOLERANCE_HZ


def trim_rule(delta, band, target):
    """The model's trim rule on the logic's own dN."""
    if delta <= 0:
        return 7, True
    return pll.trim_code(delta, calibration.SCALE[band >> 2], calibration.TRIM_WEIGHTS, target)


def search_consistent(codes, frequencies):
    """Each of the four trials is the midpoint that the decisions before it leave, and every
    decision that the 32-cycle count can make without doubt went the right way."""
    low, high = 0, plant_model.BANDS - 1
    trials = [(codes >> (4 * trial)) & 15 for trial in range(4)]
    for trial, code in enumerate(trials):
        middle = (low + high + 1) // 2
        if code != middle:
            return False
        if trial == 3:
            return True
        above = trials[trial + 1] > middle
        reading = frequencies[middle] * SEARCH_WINDOW_S
        if abs(reading - 384) >= 1 and above != (reading >= 384):
            return False
        if above:
            low = middle
        else:
            high = middle - 1
    return True


def counts_consistent(codes, counts, frequencies):
    """Each kept trial count lies within a count of its band's reading over 32 cycles."""
    trials = [(codes >> (4 * trial)) & 15 for trial in range(4)]
    return all(abs(count - frequencies[code] * SEARCH_WINDOW_S) < 1 for code, count in zip(trials, counts))


def boundaries(frequencies):
    return [0.5 * (frequencies[band] + frequencies[band + 1]) for band in range(plant_model.BANDS - 1)]


# runs

async def calibrate(pins, case, registers=(), limit=LOCK_LIMIT, stop=None, **hooks):
    """Reset, write registers, close the plant, raise EN and wait for stop (LOCK or CAL_FAIL)."""
    dut = pins.dut
    await pins.open()
    dut.EN.value = 0
    await pins.reset()
    for address, value in registers:
        await pins.write(address, value)
    plant = plant_model.Plant(case, **hooks)
    driver = await pins.close(plant)
    await FallingEdge(dut.REF)
    dut.EN.value = 1
    enable = driver.cycle_now() + 1
    watch = await pins.until(stop or (lambda seen: seen.lock or seen.cal_fail), limit)
    return plant, driver, enable, watch


def trailing_inside(errors, bound):
    count = 0
    for value in reversed(errors):
        if not abs(value) < bound:
            break
        count += 1
    return count


async def run_on(pins, driver, enable, limit):
    """Keep running until the error has stayed under 20 ps for the tail that decides, or the limit."""
    plant = driver.plant
    while driver.cycle_now() < enable + limit:
        await pins.cycles(50)
        if trailing_inside(plant.error[:plant.cycle], coldstart.BOUND_S) >= coldstart.TAIL_CYCLES + 20:
            break


async def check_calibration(pins, case, outcome, offset_hz=0.0, target=63, hi_count_hz=0.0):
    """Band, trim, dN, search trials and the latest count against the plant's own numbers."""
    frequencies = mid_frequencies(case, offset_hz)
    band = await pins.read(BAND)
    trim = await pins.read(TRIM)
    delta = await pins.read(DELTA)
    codes = await pins.read(SEARCH)
    counts = [await pins.read(address) for address in SEARCH_COUNTS]
    status = await pins.read(STATUS)
    watch = pins.watch()
    outcome.figures.update(band=band, trim=trim, delta=delta, search=codes)

    outcome.check(watch.band == band and watch.trim == trim,
                  f"BAND/TRIM registers {band}/{trim} against pins {watch.band}/{watch.trim}")
    outcome.check(band_within(frequencies, band),
                  f"band {band} at {frequencies[band] / 1e6:.2f} MHz, nearest {nearest_band(frequencies)} "
                  f"at {frequencies[nearest_band(frequencies)] / 1e6:.2f} MHz")
    outcome.check(search_consistent(codes, frequencies), f"search trials {codes:#06x} do not follow the counts")
    outcome.check(counts_consistent(codes, counts, frequencies), f"kept trial counts {counts} against the plant")

    low = tap_frequency(case, band, "lo", offset_hz) * TRIM_WINDOW_S
    high = (tap_frequency(case, band, "hi", offset_hz) + hi_count_hz) * TRIM_WINDOW_S
    outcome.figures["delta_expected"] = round(high - low, 2)
    # each of the two readings lies within a count of its true value
    outcome.check(abs(delta - (high - low)) < 2, f"DELTA {delta} against {high - low:.2f} from the plant")
    code, saturated = trim_rule(delta, band, target)
    outcome.check(trim == code, f"TRIM {trim}, the rule gives {code} for dN {delta}")
    outcome.check(bool(status >> 2 & 1) == saturated,
                  f"TRIM_SAT {status >> 2 & 1}, the rule gives {int(saturated)} for dN {delta}")
    return band, trim, delta


async def cold_start_case(pins, case, path, run_dir):
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, limit=COLD_LIMIT, release_levels=True)
    locked = outcome.check(watch is not None and watch.lock, "no LOCK")
    outcome.check(watch is None or not watch.cal_fail, "CAL_FAIL rose")
    if not locked:
        return outcome
    lock_cycle = driver.cycle_now()
    await run_on(pins, driver, enable, COLD_LIMIT)
    outcome.figures["lock_us"] = round((lock_cycle - enable) * 0.01, 3)
    await check_calibration(pins, case, outcome)
    count = await pins.read(COUNT)
    outcome.check(abs(count - 384) <= 1, f"COUNT {count} after lock")
    try:
        outcome.figures["cold_start_us"] = round(coldstart.cold_start_us(plant.error[:plant.cycle], enable), 3)
    except coldstart.Undecided as error:
        outcome.check(False, f"cold start undecided: {error}")

    outcome.figures["driver_cpu_s"] = round(driver.cpu_s, 3)
    outcome.figures["driver_wakes"] = driver.wakes
    trace = driver.trace()
    trace = {key: values[enable:] for key, values in trace.items()}
    trace["enable_cycle"] = 0
    name = f"cold_start_{case['corner']}.json"
    (Path(run_dir) / name).write_text(json.dumps(trace))
    outcome.figures["trace_file"] = name
    release = plant.released or {}
    outcome.figures["release_c1_mv"] = round((release.get("zero", math.nan) - release.get("vctrl", math.nan)) * 1e3, 2)
    return outcome


async def release_case(pins, case, path, run_dir):
    """R11: at the end of the release the C1 node must sit within a few mV of VCTRL."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, release_levels=True)
    outcome.check(plant.released is not None, "the hold never released VCTRL")
    if plant.released is None:
        return outcome
    release = plant.released
    enables = {(seen.state, seen.pump_en, seen.pfd_en, seen.hold)
               for seen in (Watch(raw) for _, raw in driver.changes)
               if seen.state in (RELEASE, ACQUIRE)}
    outcome.check(enables == {(RELEASE, True, False, True), (ACQUIRE, True, True, False)},
                  f"release and acquire enables (state, PUMP_EN, PFD_EN, HOLD) {sorted(enables)}")
    own = release["zero"] - release["vctrl"]
    outcome.figures["c1_minus_vctrl_mv"] = round(own * 1e3, 2)
    outcome.figures["release_cycles_at_mid"] = release["cycles_at_tap"]
    levels = case["release"]
    transistor = levels["zero"] - levels["vctrl"]
    outcome.figures["case_c1_minus_vctrl_mv"] = round(transistor * 1e3, 2)
    outcome.check(abs(own) <= C1_TOLERANCE_V,
                  f"C1 node {own * 1e3:.1f} mV from VCTRL at the detector's start, limit {C1_TOLERANCE_V * 1e3:.0f} mV")
    outcome.check(abs(transistor) <= C1_TOLERANCE_V,
                  f"the case's release levels leave C1 {transistor * 1e3:.1f} mV from VCTRL")
    return outcome


async def sweep_point(pins, case, offset_hz):
    plant, driver, enable, watch = await calibrate(pins, case, offset_hz=offset_hz)
    band = await pins.read(BAND)
    return watch, band


async def band_sweep_cases(pins, case, path, run_dir):
    """R1: the target moved across each band boundary; nearest band, CAL_FAIL low and LOCK."""
    frequencies = mid_frequencies(case)
    for index, boundary in enumerate(boundaries(frequencies)):
        outcome = Outcome()
        points = []
        for distance in SWEEP_HZ:
            offset = GOAL_HZ - distance - boundary
            watch, band = await sweep_point(pins, case, offset)
            moved = [frequency + offset for frequency in frequencies]
            fine = outcome.check(watch is not None and watch.lock and not watch.cal_fail and band_within(moved, band),
                                 f"{distance / 1e6:+.0f} MHz: band {band}, nearest {nearest_band(moved)}, "
                                 f"LOCK {int(bool(watch and watch.lock))}, "
                                 f"CAL_FAIL {int(bool(watch and watch.cal_fail))}")
            points.append(f"{distance / 1e6:+.0f}:{band}{'' if fine else '!'}")
        outcome.note(" ".join(points))
        yield f"band_sweep_{case['corner']}_{index}_{index + 1}", outcome


async def trim_end_case(pins, case, target, code, run_dir):
    """R3: a target beyond an end code takes that code and sets TRIM_SAT."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, registers=[(TARGET, target)])
    outcome.check(watch is not None and not watch.cal_fail, "CAL_FAIL rose")
    band, trim, delta = await check_calibration(pins, case, outcome, target=target)
    status = await pins.read(STATUS)
    outcome.check(trim == code, f"TRIM {trim}, end code {code} expected")
    outcome.check(status >> 2 & 1, "TRIM_SAT low")
    outcome.check(watch is not None and watch.lock, "no LOCK")
    outcome.figures["target"] = target
    return outcome


async def count_error_case(pins, case, path, run_dir):
    """R3: dN read two counts low at V_hi; the rule's code for dN - 2, and the bandwidth still 1.5 to 3 MHz."""
    outcome = Outcome()
    shift = -2 / TRIM_WINDOW_S
    plant, driver, enable, watch = await calibrate(pins, case, hi_count_hz=shift)
    outcome.check(watch is not None and watch.lock, "no LOCK")
    band, trim, delta = await check_calibration(pins, case, outcome, hi_count_hz=shift)
    params = plant_model.params_for(case, band, trim)
    sweep = pll.sweep_open_loop(params, case["hold_v"]["lo"], case["hold_v"]["hi"])
    outcome.figures["fc_min_mhz"] = round(sweep["fc_min"] / 1e6, 3)
    outcome.figures["fc_max_mhz"] = round(sweep["fc_max"] / 1e6, 3)
    outcome.check(BANDWIDTH_HZ[0] <= sweep["fc_min"] and sweep["fc_max"] <= BANDWIDTH_HZ[1],
                  f"bandwidth {sweep['fc_min'] / 1e6:.2f} to {sweep['fc_max'] / 1e6:.2f} MHz with trim {trim}")
    return outcome


async def out_of_reach_case(pins, case, offset_hz):
    """A target outside the bank: CAL_FAIL with the pump and detector off and VCTRL held at V_mid;
    RECAL then clears CAL_FAIL and calibrates again."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, offset_hz=offset_hz)
    failed = outcome.check(watch is not None and watch.cal_fail, "no CAL_FAIL")
    if failed:
        await pins.cycles(20)
        watch = pins.watch()
        status = await pins.read(STATUS)
        outcome.check(not (watch.pump_en or watch.pfd_en), "PUMP_EN or PFD_EN high after CAL_FAIL")
        outcome.check(watch.hold and watch.sel == 0, "VCTRL not held at V_mid after CAL_FAIL")
        outcome.check((status >> 8) & 15 == FAILED and not status & 1, f"STATUS {status:#06x} after CAL_FAIL")
        outcome.figures["band"] = watch.band
        await pins.write(CTRL, RUN | RECAL)
        await pins.cycles(4)
        watch = pins.watch()
        outcome.check(not watch.cal_fail and watch.state == SEARCHING,
                      f"RECAL left CAL_FAIL {int(watch.cal_fail)} in state {watch.state}")
        ctrl = await pins.read(CTRL)
        outcome.check(ctrl == RUN, f"CTRL reads {ctrl:#06x} after RECAL")
    outcome.figures["cal_fail"] = int(failed)
    return outcome


async def drift_case(pins, case, path, run_dir):
    """R8: after lock the tank drifts 10 MHz over 50 us with VCTRL clamped at the window edge;
    LOCK must fall before the second cycle slip, and the logic calibrate and lock again."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case)
    if not outcome.check(watch is not None and watch.lock, "no LOCK before the drift"):
        return outcome
    await pins.cycles(100)
    start = plant.cycle
    volts = plant.loop.volts
    plant.clamp = (-math.inf, volts) if DRIFT_HZ < 0 else (volts, math.inf)
    plant.start_drift(DRIFT_HZ / (DRIFT_CYCLES * plant.period), DRIFT_CYCLES)

    watch = await pins.until(lambda seen: not seen.lock, 3000)
    if not outcome.check(watch is not None, "LOCK stayed high"):
        return outcome
    fall = driver.cycle_now()
    await pins.cycles(2)
    slipped = abs(plant.slipped(start - 1, fall - 1))
    outcome.figures["lock_fell_us"] = round((fall - start) * 0.01, 2)
    outcome.figures["slipped_periods"] = round(slipped, 3)
    outcome.check(slipped < 2, f"LOCK fell after {slipped:.2f} reference periods of slip")
    watch = await pins.until(lambda seen: seen.lock or seen.cal_fail, LOCK_LIMIT + 500)
    outcome.check(watch is not None and watch.lock, "no LOCK after the recalibration")
    if watch is not None:
        outcome.figures["relock_us"] = round((driver.cycle_now() - start) * 0.01, 2)
    return outcome


async def never_acquires_case(pins, case, path, run_dir):
    """R8: a pump without charge and a leak to ground; one retry, then CAL_FAIL with the pump off."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, limit=2 * LOCK_LIMIT + 200, dead_pump=True,
                                                   leak_a=-20e-6)
    outcome.check(watch is not None and watch.cal_fail and not watch.lock, "no CAL_FAIL")
    await pins.cycles(10)
    watch = pins.watch()
    status = await pins.read(STATUS)
    outcome.check(not (watch.pump_en or watch.pfd_en), "PUMP_EN or PFD_EN high after CAL_FAIL")
    outcome.check(status >> 4 & 1, "STATUS.RETRIED low")
    states = driver.trace()["state"]
    searches = sum(1 for before, after in zip(states, states[1:]) if after == SEARCHING and before != SEARCHING)
    outcome.figures["searches"] = searches
    outcome.check(searches == 2, f"{searches} band searches, expected the first and one retry")
    return outcome


async def band_table_case(pins, case, path, run_dir):
    """R9: test mode's table against the plant's V_mid frequencies; clearing TEST then calibrates and locks."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, registers=[(CTRL, RUN | TEST)],
                                                   limit=TABLE_CYCLES + 100, stop=lambda seen: False)
    status = await pins.read(STATUS)
    outcome.check(status >> 3 & 1 and (status >> 8) & 15 == TABLE, f"STATUS {status:#06x} after the table")
    watch = pins.watch()
    outcome.check(watch.hold and watch.sel == 0 and not (watch.pump_en or watch.pfd_en),
                  "not held at V_mid with the pump off after the table")
    worst = 0.0
    for band, frequency in enumerate(mid_frequencies(case)):
        await pins.write(TABLE_INDEX, band)
        entry = await pins.read(TABLE_DATA)
        expected = frequency * TRIM_WINDOW_S
        worst = max(worst, abs(entry - expected))
        outcome.check(abs(entry - expected) <= 1, f"TABLE[{band}] {entry} against {expected:.2f}")
    outcome.figures["worst_counts"] = round(worst, 2)
    await pins.write(CTRL, RUN)
    watch = await pins.until(lambda seen: seen.lock or seen.cal_fail, LOCK_LIMIT)
    outcome.check(watch is not None and watch.lock, "no LOCK after TEST cleared")
    return outcome


async def register_case(pins, case, path, run_dir):
    """Reset values, writes and reads of every register, read-only bits and unlisted addresses."""
    outcome = Outcome()
    dut = pins.dut
    await pins.open()
    dut.EN.value = 0
    await pins.reset()
    watch = pins.watch()
    outcome.check(watch.raw & ((1 << 15) - 1) == (8 << 3) | 3 and not int(dut.START.value),
                  f"outputs after reset {watch.raw & 0x7fff:#06x}, START {dut.START.value}")
    for address in range(16):
        value = await pins.read(address)
        outcome.check(value == RESET_READS.get(address, 0), f"address {address} reads {value:#06x} after reset")

    writes = [(CTRL, 0xFFFF, RUN | TEST | MANUAL), (CTRL, RUN | RECAL, RUN), (TARGET, 0x12A5, 0xA5),
              (TABLE_INDEX, 0xFFF3, 3), (BAND, 5, 8), (TRIM, 6, 3)]
    for address, data, expected in writes:
        await pins.write(address, data)
        value = await pins.read(address)
        outcome.check(value == expected, f"address {address} reads {value:#06x} after writing {data:#06x}")
    for address in [STATUS, COUNT, TABLE_DATA, DELTA, SEARCH] + list(range(10, 16)):
        await pins.write(address, 0xFFFF)
        value = await pins.read(address)
        outcome.check(value == RESET_READS.get(address, 0), f"read-only address {address} reads {value:#06x}")
    watch = pins.watch()
    outcome.check(watch.state == IDLE and not watch.osc_en, "a register write started the sequence")
    await pins.reset()
    return outcome


async def manual_case(pins, case, path, run_dir):
    """MANUAL: the band and trim registers go straight to release and acquire, with no search or trim."""
    outcome = Outcome()
    frequencies = mid_frequencies(case)
    band = nearest_band(frequencies)
    trim = 6
    plant, driver, enable, watch = await calibrate(pins, case,
                                                   registers=[(BAND, band), (TRIM, trim), (CTRL, RUN | MANUAL)])
    outcome.check(watch is not None and watch.lock, "no LOCK")
    states = set(driver.trace()["state"])
    outcome.check(not states & {SEARCHING, PAIR, TRIMMING}, f"states {sorted(states)} include a calibration step")
    outcome.check({START, RELEASE, ACQUIRE} <= states, f"states {sorted(states)} skip start, release or acquire")
    watch = pins.watch()
    outcome.check(watch.band == band and watch.trim == trim, f"BAND/TRIM {watch.band}/{watch.trim} in manual")
    reads = (await pins.read(BAND), await pins.read(TRIM))
    outcome.check(reads == (band, trim), f"BAND/TRIM registers read {reads} in manual")
    return outcome


async def recal_case(pins, case, path, run_dir):
    """RECAL after lock: calibration again from band search, LOCK low meanwhile, then LOCK."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case)
    if not outcome.check(watch is not None and watch.lock, "no LOCK"):
        return outcome
    await pins.write(CTRL, RUN | RECAL)
    await pins.cycles(3)
    watch = pins.watch()
    outcome.check(watch.state == SEARCHING and not watch.lock, f"state {watch.state}, LOCK {int(watch.lock)} after RECAL")
    outcome.check(await pins.read(CTRL) == RUN, "CTRL.RECAL reads 1")
    watch = await pins.until(lambda seen: seen.lock or seen.cal_fail, LOCK_LIMIT)
    outcome.check(watch is not None and watch.lock, "no LOCK after RECAL")

    await pins.write(CTRL, 0)
    await pins.cycles(3)
    watch = pins.watch()
    outcome.check(watch.state == IDLE and not (watch.osc_en or watch.hold or watch.pump_en or watch.lock),
                  "CTRL.RUN low leaves the logic running")
    await pins.write(CTRL, RUN | TEST)
    await pins.cycles(3)
    outcome.check(pins.watch().state == START, "RUN with TEST does not start the sequence")
    return outcome


async def reset_mid_case(pins, case, path, run_dir):
    """Reset in the middle of the trim, then lock after it."""
    outcome = Outcome()
    plant, driver, enable, watch = await calibrate(pins, case, stop=lambda seen: seen.state == TRIMMING)
    if not outcome.check(watch is not None, "the trim never started"):
        return outcome
    await pins.cycles(100)
    pins.dut.RST_N.value = 0
    await pins.cycles(2)
    watch = pins.watch()
    outcome.check(watch.raw & 0x7fff == (8 << 3) | 3, f"outputs in reset {watch.raw & 0x7fff:#06x}")
    pins.dut.RST_N.value = 1
    watch = await pins.until(lambda seen: seen.lock or seen.cal_fail, LOCK_LIMIT + 10)
    outcome.check(watch is not None and watch.lock, "no LOCK after the reset")
    return outcome


# the case list

def on_tt(paths):
    for path in paths:
        if Path(path).name.startswith("logic_tt"):
            return path
    return paths[0]


def plan(paths, select):
    """(name, case file, routine) for every selected case."""
    def wanted(name):
        return "all" in select or name in select

    tt = on_tt(paths)
    planned = []
    for path in paths:
        if wanted("cold_start"):
            planned.append(("cold_start", path, cold_start_case))
    if wanted("release"):
        planned.append(("release", tt, release_case))
    if wanted("band_sweep"):
        for path in paths:
            planned.append(("band_sweep", path, band_sweep_cases))
    if wanted("trim_ends"):
        planned.append(("trim_low", tt, lambda pins, case, path, run_dir: trim_end_case(pins, case, 20, 0, run_dir)))
        planned.append(("trim_high", tt, lambda pins, case, path, run_dir: trim_end_case(pins, case, 200, 7, run_dir)))
    if wanted("count_error"):
        planned.append(("count_error", tt, count_error_case))
    if wanted("out_of_reach"):
        planned.append(("out_of_reach_high", tt, lambda pins, case, path, run_dir: out_of_reach_case(pins, case, -REACH_HZ)))
        planned.append(("out_of_reach_low", tt, lambda pins, case, path, run_dir: out_of_reach_case(pins, case, REACH_HZ)))
    if wanted("drift"):
        planned.append(("drift", tt, drift_case))
    if wanted("never_acquires"):
        planned.append(("never_acquires", tt, never_acquires_case))
    if wanted("band_table"):
        for path in paths:
            planned.append(("band_table", path, band_table_case))
    if wanted("registers"):
        planned.append(("registers", tt, register_case))
    if wanted("manual"):
        planned.append(("manual", tt, manual_case))
    if wanted("recal"):
        planned.append(("recal", tt, recal_case))
    if wanted("reset_mid_calibration"):
        planned.append(("reset_mid_calibration", tt, reset_mid_case))
    return planned


def result(name, outcome, error, cpu_s, sim_us):
    return {"name": name, "passed": error is None and not outcome.problems, "error": error,
            "problems": outcome.problems, "notes": outcome.notes, "figures": outcome.figures,
            "cpu_s": round(cpu_s, 3), "sim_us": round(sim_us, 3)}


@cocotb.test()
async def bench(dut):
    paths = json.loads(os.environ["LOGIC_CASES"])
    select = json.loads(os.environ["LOGIC_SELECT"])
    output = Path(os.environ["LOGIC_RESULTS"])
    run_dir = Path(os.environ["LOGIC_RUN_DIR"])
    pins = Pins(dut)
    await pins.power_up()
    cases = {}

    with output.open("a") as handle:
        def write(entry):
            handle.write(json.dumps(entry) + "\n")
            handle.flush()

        for name, path, routine in plan(paths, select):
            started, simulated = time.process_time(), get_sim_time("us")
            try:
                if path not in cases:
                    cases[path] = plant_model.load_case(path)
                case = cases[path]
                label = f"{name}_{case['corner']}" if name in ("cold_start", "band_table") else name
                work = routine(pins, case, path, run_dir)
                if hasattr(work, "__aiter__"):
                    async for label, outcome in work:
                        if pins.driver is not None and pins.driver.failure is not None:
                            raise pins.driver.failure
                        write(result(label, outcome, None, time.process_time() - started,
                                     get_sim_time("us") - simulated))
                        started, simulated = time.process_time(), get_sim_time("us")
                    continue
                outcome = await work
                if pins.driver is not None and pins.driver.failure is not None:
                    raise pins.driver.failure
                write(result(label, outcome, None, time.process_time() - started, get_sim_time("us") - simulated))
            except LogicError as error:
                outcome = Outcome()
                outcome.check(False, str(error))
                write(result(name, outcome, None, time.process_time() - started, get_sim_time("us") - simulated))
            except Exception as error:
                write(result(name, Outcome(), f"{type(error).__name__}: {error}", time.process_time() - started,
                             get_sim_time("us") - simulated))
        await pins.open()
        write({"name": END})
