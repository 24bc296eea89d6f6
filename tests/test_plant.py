import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import corner, stage_pump
from benches.logic import coldstart
from model import pll
from model import plant as plant_model

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "logic_tt_27C_1v80.json"
VOLTS = np.linspace(0.35, 1.35, 11)


@pytest.fixture(scope="module")
def case():
    return plant_model.load_case(TT)


def linear(**changes):
    values = dict(v_table=VOLTS, f_table=2.4e9 + 55e6 * (VOLTS - 0.85), icp_up_a=0.58e-3, icp_dn_a=0.58e-3,
                  r1_ohm=11e3, c1_f=30e-12, c2_f=1.5e-12)
    values.update(changes)
    return pll.LoopParams(**values)


# simulate() on EdgeLoop against the numbers it gave before

STORED = {
    "plain": (lambda: linear(), 0.85, 0.85, 20e-12, 300, None),
    "leak": (lambda: linear(icp_up_a=0.6e-3, icp_dn_a=0.57e-3, leak_a=0.2e-6), 0.85, 0.85, 0.0, 300, None),
    "skew": (lambda: linear(dn_extra_s=40e-12), 0.85, 0.85, -40e-12, 30, None),
    "memory": (lambda: linear(pulse_slope_f=0.05e-12, pulse_lag_s=20e-9, pulse_highpass_s=50e-9),
               0.85, 0.85, 20e-12, 80, None),
    "falling": (lambda: linear(f_table=2.4e9 - 55e6 * (VOLTS - 0.7), kvco_sign=-1, leak_a=0.2e-6),
                0.7, 0.7, 0.0, 300, None),
    "shift": (lambda: linear(), 0.85, 0.85, 0.0, 60, np.where(np.arange(60) >= 10, 5e-12, 0.0)),
    "far": (lambda: linear(icp_up_a=np.linspace(0.5e-3, 0.7e-3, 11), icp_dn_a=np.linspace(0.6e-3, 0.55e-3, 11)),
            0.95, 0.80, 2e-9, 500, None),
}


@pytest.mark.parametrize("name", sorted(STORED))
def test_simulate_keeps_its_stored_numbers(name):
    stored = json.loads((CASES / "simulate_runs.json").read_text())[name]
    build, v0, zero, error, cycles, shift = STORED[name]
    run = pll.simulate(build(), v0, zero, error, cycles, reference_shift_s=shift)
    count = len(stored["error_s"])
    assert run["error_s"][:count] == pytest.approx(stored["error_s"], rel=0, abs=1e-18)
    assert run["vctrl"][:count] == pytest.approx(stored["vctrl"], rel=0, abs=1e-12)


# the plant with the pump on throughout against simulate()

def test_plant_matches_simulate_with_the_pump_on(case):
    controls = plant_model.Controls(osc_en=True, pump_en=True, pfd_en=True, band=7, trim=5)
    params = plant_model.params_for(case, 7, 5)
    start = 0.80
    plant = plant_model.Plant(case)
    plant.preset(controls, start, start + 0.02, 300e-12)
    for _ in range(120):
        plant.step(controls)
    run = pll.simulate(params, start, start + 0.02, 300e-12, 120)
    assert np.array(plant.error[:119]) == pytest.approx(run["error_s"][:119], rel=0, abs=1e-21)
    assert np.array(plant.vctrl[:120]) == pytest.approx(run["vctrl"], rel=0, abs=1e-15)
    assert abs(plant.error[0]) > 250e-12 and abs(plant.error[118]) < 0.5 * abs(plant.error[0])


def test_cycles_taken_together_change_nothing_when_settled(case):
    held = plant_model.Controls(osc_en=True, hold=True, band=7, trim=5)
    one, many = plant_model.Plant(case), plant_model.Plant(case)
    for plant in (one, many):
        plant.step(held, 60)
    assert many.settled()
    for _ in range(200):
        one.step(held)
    many.step(held, 200)
    assert one.frequency[-1] == pytest.approx(many.frequency[-1], rel=1e-12)
    assert one.loop.remaining == pytest.approx(many.loop.remaining, abs=1e-6)


# the hold

def test_hold_settles_to_one_percent_in_its_settling_time():
    hold = plant_model.Hold(tap=0.5, settle_s=80e-9, r1_ohm=8e3, c1_f=75e-12)
    volts, _ = hold.advance(0.85, 0.85, 0.0, 80e-9)
    assert (volts - 0.5) / 0.35 == pytest.approx(0.01, rel=1e-9)
    volts, _ = hold.advance(0.85, 0.85, 0.0, 40e-9)
    assert (volts - 0.5) / 0.35 == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("settle", [80e-9, 600e-9 * math.log(100.0)])
def test_hold_c1_node_follows_through_r1(settle):
    # dz/dt = (v - z) / (R1 C1) with v settling exponentially, against small Euler steps
    hold = plant_model.Hold(tap=0.5, settle_s=settle, r1_ohm=8e3, c1_f=75e-12)
    volts, zero, step = 1.2, 0.9, 1e-10
    for _ in range(10000):
        drive = 0.5 + (volts - 0.5) * math.exp(-_ * step / hold.drive)
        zero += step * (drive - zero) / hold.charge
    _, predicted = hold.advance(1.2, 0.9, 0.0, 10000 * step)
    assert predicted == pytest.approx(zero, abs=2e-4)


def test_hold_leaves_c1_behind_after_a_microsecond():
    # a fast drive and R1 C1 = 0.6 us leave the node about e^(-1/0.6) of its step away
    hold = plant_model.Hold(tap=0.5, settle_s=80e-9, r1_ohm=8e3, c1_f=75e-12)
    _, zero = hold.advance(0.9, 0.9, 0.0, 1e-6)
    assert (zero - 0.5) / 0.4 == pytest.approx(math.exp(-1e-6 / 0.6e-6), rel=0.08)


def test_plant_hold_reaches_its_tap(case):
    plant = plant_model.Plant(case)
    taps = case["hold_v"]
    plant.step(plant_model.Controls(osc_en=True, hold=True, sel=2), 100)
    assert plant.loop.volts == pytest.approx(taps["hi"], abs=1e-6)
    cycles = 8
    plant.step(plant_model.Controls(osc_en=True, hold=True, sel=1), cycles)
    left = 0.01 ** (cycles * plant.period / case["hold_settle_s"])
    assert (plant.loop.volts - taps["lo"]) / (taps["hi"] - taps["lo"]) == pytest.approx(left, rel=1e-6)


# the plant's hooks

def test_offset_and_count_error_move_the_frequency(case):
    held = plant_model.Controls(osc_en=True, hold=True, sel=2, band=7, trim=5)
    plain, moved = plant_model.Plant(case), plant_model.Plant(case, offset_hz=3e6, hi_count_hz=-1.5e6)
    for plant in (plain, moved):
        plant.step(held, 200)
    assert moved.frequency[-1] - plain.frequency[-1] == pytest.approx(3e6, rel=1e-6)
    assert moved.report()[0] - plain.report()[0] == pytest.approx(1.5e6, rel=1e-6)
    assert plain.frequency[-1] == pytest.approx(pll.Tuning(plant_model.params_for(case, 7, 5))
                                                .frequency(case["hold_v"]["hi"]), rel=1e-9)
    mid = plant_model.Controls(osc_en=True, hold=True, sel=0, band=7, trim=5)
    for plant in (plain, moved):
        plant.step(mid, 200)
    assert moved.report()[0] - plain.report()[0] == pytest.approx(3e6, rel=1e-6)


def test_oscillator_off_reports_nothing(case):
    plant = plant_model.Plant(case)
    plant.step(plant_model.Controls(hold=True), 20)
    assert plant.report() == (0.0, 0)
    assert plant.frequency[-1] == 0.0


def test_lockwin_flags_only_a_wide_error(case):
    window = case["lockwin_s"]
    for error, flagged in ((1.5 * window, 1), (-1.5 * window, 1), (0.4 * window, 0), (-0.4 * window, 0)):
        plant = plant_model.Plant(case, dead_pump=True)
        controls = plant_model.Controls(osc_en=True, pump_en=True, pfd_en=True, band=7, trim=5)
        v_lock = pll.locked_state(plant_model.params_for(case, 7, 5)).vctrl
        plant.preset(controls, v_lock, v_lock, error)
        plant.step(controls, 3)
        assert plant.error[1] == pytest.approx(error, abs=5e-12)
        assert plant.lockwin[1] == flagged


def test_drift_moves_the_tank_at_its_rate(case):
    held = plant_model.Controls(osc_en=True, hold=True, band=7, trim=5)
    plant = plant_model.Plant(case)
    plant.step(held, 100)
    base = plant.frequency[-1]
    plant.start_drift(-2e11, 1000)
    plant.step(held, 500)
    assert plant.frequency[-1] - base == pytest.approx(-2e11 * 499 * plant.period, rel=1e-6)
    plant.step(held, 1000)
    assert plant.frequency[-1] - base == pytest.approx(-2e11 * 1000 * plant.period, rel=1e-6)


def test_release_takes_the_case_levels_after_v_hi(case):
    plant = plant_model.Plant(case, release_levels=True)
    for sel, cycles, pump in ((0, 100, False), (1, 290, False), (2, 290, False), (0, 100, True)):
        plant.step(plant_model.Controls(osc_en=True, hold=True, sel=sel, pump_en=pump, band=7, trim=5), cycles)
    plant.step(plant_model.Controls(osc_en=True, pump_en=True, pfd_en=True, band=7, trim=5))
    own = plant.released
    assert own["from"] == "hi" and own["cycles_at_tap"] == 100 and own["from_case"]
    assert own["zero"] - own["vctrl"] == pytest.approx((case["hold_v"]["hi"] - case["hold_v"]["mid"])
                                                       * math.exp(-1e-6 / (case["r1_ohm"] * case["c1_f"])), rel=0.02)
    assert plant.vctrl[-1] == pytest.approx(case["release"]["vctrl"], abs=1e-12)
    assert plant.zero[-1] == pytest.approx(case["release"]["zero"], abs=1e-12)


def test_pump_on_under_the_hold_with_the_detector_off_moves_nothing(case):
    traces = []
    for pump in (False, True):
        plant = plant_model.Plant(case)
        plant.step(plant_model.Controls(osc_en=True, hold=True, sel=2, band=7, trim=5), 290)
        plant.step(plant_model.Controls(osc_en=True, hold=True, sel=0, pump_en=pump, band=7, trim=5), 350)
        traces.append((plant.vctrl, plant.zero, plant.error))
    assert traces[1][0] == traces[0][0] and traces[1][1] == traces[0][1]
    assert all(math.isnan(error) for error in traces[1][2])


# parameters against the model bench's own

def bench_inputs(case):
    taps = case["hold_v"]
    osc = {"bands": {int(band): table for band, table in case["bands"].items()},
           "cnode_f": {f"v{name}": value for name, value in case["cnode_f"].items()}}
    div = {"delay_ck_p0_s": case["feedback_delay_s"]}
    pump = {"hold_v": taps, "r1_ohm": case["r1_ohm"], "c1_f": case["c1_f"], "c2_f": case["c2_f"],
            "icp_up_a": {tuple(int(x) for x in code.split(",")): values
                         for code, values in case["pump"]["icp_up_a"].items()},
            "icp_dn_a": {tuple(int(x) for x in code.split(",")): values
                         for code, values in case["pump"]["icp_dn_a"].items()},
            "reset_pulse_up_s": case["reset_s"], "charge_offset_c": 0.0}
    return osc, div, pump


@pytest.mark.parametrize("band, trim", [(0, 0), (7, 5), (15, 7), (10, 2)])
def test_params_for_matches_the_model_bench(case, band, trim):
    changed = copy.deepcopy(case)
    # loop_params takes the skew from the detector bench's currents at the design code
    up, down = (changed["pump"][side]["2,4"][1] for side in ("icp_up_a", "icp_dn_a"))
    changed["dn_extra_s"] = (up - down) * changed["reset_s"] / down
    osc, div, pump = bench_inputs(changed)
    taps = [changed["hold_v"][name] for name in ("lo", "mid", "hi")]
    expected = stage_pump.with_charge_gain(corner.loop_params(osc, div, pump, band, trim), taps,
                                           changed["charge_gain_ratios"])
    built = plant_model.params_for(changed, band, trim)
    for field in ("fref_hz", "n", "r1_ohm", "c1_f", "c2_f", "reset_s", "dn_extra_s", "feedback_delay_s", "leak_a"):
        assert getattr(built, field) == pytest.approx(getattr(expected, field), rel=1e-12), field
    for field in ("v_table", "f_table", "icp_up_a", "icp_dn_a"):
        assert np.asarray(getattr(built, field)) == pytest.approx(np.asarray(getattr(expected, field)), rel=1e-12)
    assert pll.open_loop(built, 0.85) == pytest.approx(pll.open_loop(expected, 0.85), rel=1e-9)


def test_params_for_scales_with_band_and_trim(case):
    # a higher coarse scale or trim gives more current, band 15 a lower frequency
    low = plant_model.params_for(case, 0, 0)
    high = plant_model.params_for(case, 15, 7)
    assert np.all(np.asarray(high.icp_up_a) > np.asarray(low.icp_up_a))
    assert np.all(high.f_table < low.f_table)


# the case file

def test_case_file_garbled_or_missing_raises(tmp_path, case):
    with pytest.raises(plant_model.CaseError):
        plant_model.load_case(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text(TT.read_text()[:-40])
    with pytest.raises(plant_model.CaseError):
        plant_model.load_case(path)

    def broken(change):
        changed = copy.deepcopy(case)
        change(changed)
        path.write_text(json.dumps(changed))
        with pytest.raises(plant_model.CaseError):
            plant_model.load_case(path)

    broken(lambda changed: changed["bands"].pop("15"))
    broken(lambda changed: changed.pop("lockwin_s"))
    broken(lambda changed: changed["bands"]["3"]["v"].reverse())
    broken(lambda changed: changed["pump"]["icp_up_a"].pop("3,7"))
    broken(lambda changed: changed["hold_v"].update(lo=2.0))
    broken(lambda changed: changed.update(r1_ohm="7.8k"))
    broken(lambda changed: changed.update(charge_gain_ratios=[0.8, 0.9]))
    broken(lambda changed: changed["release"].pop("zero"))
    broken(lambda changed: changed.update(n=24.0))


# the cold-start decision

def test_cold_start_decision_on_made_up_traces():
    settles = [5e-9] * 30 + [100e-12, 30e-12] + [10e-12] * 150
    assert coldstart.settled_cycle(settles) == 32
    assert coldstart.cold_start_us(settles, 2) == pytest.approx(0.30)

    with pytest.raises(coldstart.Undecided):
        coldstart.settled_cycle([5e-9] * 20 + [50e-12] * 200)

    # settles, leaves for one cycle and the run ends too soon after
    leaves = [10e-12] * 150 + [25e-12] + [10e-12] * 60
    with pytest.raises(coldstart.Undecided):
        coldstart.settled_cycle(leaves)
    assert coldstart.settled_cycle(leaves + [10e-12] * 40) == 151

    # a missing error counts as outside, a negative error by its size
    assert coldstart.settled_cycle([None] * 5 + [-15e-12] * 100) == 5
    assert coldstart.settled_cycle([math.nan] * 5 + [-25e-12] + [5e-12] * 100) == 6
    with pytest.raises(coldstart.Undecided):
        coldstart.settled_cycle([])
    with pytest.raises(coldstart.Undecided):
        coldstart.cold_start_us(settles, len(settles))
