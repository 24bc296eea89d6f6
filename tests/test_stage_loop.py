import dataclasses
import re

import numpy as np
import pytest

from benches import corner, measure, stage_div, stage_loop
from benches.measure import MeasureError


def test_code_bits():
    bits = stage_loop.code_bits(6, 5)
    assert [bits[f"b{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    assert [bits[f"t{bit}"] for bit in range(3)] == [1, 0, 1]


def test_cycle_counts_known_answer():
    tank = np.arange(0, 1000) / 2.4e9
    divider = np.arange(1, 40) * 24 / 2.4e9 + 0.1 / 2.4e9
    assert np.all(stage_loop.cycle_counts(tank, divider) == 24)
    assert stage_loop.count_error(tank, divider) == 0


def test_count_error_sees_a_slipped_cycle():
    tank = np.arange(0, 1000) / 2.4e9
    divider = np.array([24.5, 48.5, 73.5, 97.5, 121.5]) / 2.4e9
    assert stage_loop.count_error(tank, divider) == 1
    with pytest.raises(MeasureError):
        stage_loop.count_error(tank, divider[:1])
    with pytest.raises(MeasureError):
        stage_loop.count_error(tank[50:], divider)


def test_corrects_sign_both_ways():
    cycles = np.arange(10)
    settling = 20e-12 * np.cos(0.15 * cycles)
    assert stage_loop.corrects(settling, 0.80, 0.79)
    assert not stage_loop.corrects(settling, 0.80, 0.81)
    assert stage_loop.corrects(-settling, 0.80, 0.81)
    assert not stage_loop.corrects(-settling, 0.80, 0.79)
    running_away = 20e-12 * np.cosh(0.15 * cycles)
    assert not stage_loop.corrects(running_away, 0.80, 0.79)


def test_corrects_after_a_reversal():
    # the error still grows for two cycles but bends back toward zero
    reversal = np.array([-30.62, -32.15, -32.64, -32.21, -30.92]) * 1e-12
    assert stage_loop.corrects(reversal, 0.8014, 0.8057, 5)
    assert not stage_loop.corrects(reversal, 0.8057, 0.8014, 5)
    bending_away = np.array([-30.0, -31.0, -33.0, -36.0, -40.0]) * 1e-12
    assert not stage_loop.corrects(bending_away, 0.8014, 0.8057, 5)


def test_corrects_needs_cycles():
    with pytest.raises(MeasureError):
        stage_loop.corrects([20e-12, 10e-12], 0.8, 0.7)
    with pytest.raises(MeasureError):
        stage_loop.corrects(np.zeros(10), 0.8, 0.7)


def test_step_error_pct_known_answer():
    predicted = 20e-12 * 0.9 ** np.arange(60)
    measured = predicted.copy()
    measured[5] += 2e-12
    assert stage_loop.step_error_pct(measured, predicted, 20e-12) == pytest.approx(10.0)
    assert stage_loop.step_error_pct(predicted, measured, 20e-12) == pytest.approx(10.0)


def test_step_error_pct_removes_each_locked_value():
    predicted = 20e-12 * 0.9 ** np.arange(60)
    assert stage_loop.step_error_pct(predicted + 3e-12, predicted, 20e-12) == pytest.approx(0, abs=1e-9)


def test_reference_edges_and_steps():
    edges = stage_loop.reference_edges(100e-9, {3: -20e-12}, 6)
    expected = 100e-9 + np.arange(6) * 10e-9 + np.array([0, 0, 0, -20e-12, -20e-12, -20e-12])
    assert edges == pytest.approx(expected, abs=1e-18)


def test_reference_source_has_every_edge():
    text = stage_loop.reference_source([100e-9, 110e-9])
    rows = [line for line in text.splitlines() if line.startswith("+ ") and "vdd" in line]
    assert len(rows) == 1 + 2 * 4
    assert "9.997500e-08 {0.0*vdd}" in text and "1.000250e-07 {1.0*vdd}" in text
    assert stage_loop.reference_source([]) == "vref refs 0 0\n"
    with pytest.raises(MeasureError):
        stage_loop.reference_source([100e-9, 102e-9])


def test_fit_polynomial_and_lock_voltage():
    volts = np.linspace(0.35, 1.35, 11)
    freqs = 2.4e9 + 55e6 * (volts - 0.8) + 4e6 * (volts - 0.8) ** 2
    poly = stage_loop.fit_polynomial(volts, freqs, 0.8)
    assert poly[0] == pytest.approx(2.4e9)
    assert poly[1] == pytest.approx(55e6)
    assert corner.fit_lock(poly, 0.8) == pytest.approx(0.8, abs=1e-9)
    assert corner.fit_lock(poly, 0.8, target=2.4e9 + 5.5e6) == pytest.approx(0.8993, abs=1e-3)
    assert corner.fit_lock(poly, 0.8, target=2.4e9 - 5.5e6) == pytest.approx(0.6993, abs=1e-3)
    with pytest.raises(MeasureError):
        stage_loop.fit_polynomial(volts[:3], freqs[:3], 0.8)


@pytest.mark.parametrize("error", [-54e-12, 12e-12])
def test_with_locked_error_sets_the_model_static_error(error):
    from model import pll
    params = pll.typical_params()
    v_lock, _ = pll.locked_state(params)
    moved = corner.with_locked_error(params, error, v_lock)
    assert pll.locked_state(moved).error_s == pytest.approx(error, rel=1e-6)


def test_counts_and_corrections_refuse_garbled_input():
    tank = np.arange(0, 1000) / 2.4e9
    divider = np.arange(1, 40) * 24 / 2.4e9 + 0.1 / 2.4e9
    with pytest.raises(MeasureError):
        stage_loop.count_error(tank, np.where(np.arange(39) == 4, np.nan, divider))
    with pytest.raises(MeasureError):
        stage_loop.count_error(tank, divider[::-1])
    settling = 20e-12 * np.cos(0.15 * np.arange(10))
    with pytest.raises(MeasureError):
        stage_loop.corrects(np.where(np.arange(10) == 3, np.nan, settling), 0.80, 0.79)
    with pytest.raises(MeasureError):
        stage_loop.corrects(settling, 0.80, float("nan"))


def test_cycle_charges_known_answer():
    time = np.linspace(0, 40e-9, 40001)
    edges = np.array([10e-9, 20e-9, 30e-9])
    # a 50 ps pulse of 0.5 mA after each edge, 25 fC, the second one twice as long
    current = np.zeros_like(time)
    for edge, width in zip(edges, (50e-12, 100e-12, 50e-12)):
        current[(time >= edge) & (time < edge + width)] = 0.5e-3
    charges = stage_loop.cycle_charges(time, current, edges)
    assert charges == pytest.approx([25e-15, 50e-15, 25e-15], rel=0.03)
    with pytest.raises(MeasureError):
        stage_loop.cycle_charges(time, current, [35e-9])
    with pytest.raises(MeasureError):
        stage_loop.cycle_charges(time, np.where(time > 12e-9, np.nan, current), edges)


@pytest.mark.parametrize("locked", [-53e-12, 12e-12])
def test_zero_charge_finds_the_locked_error(locked):
    errors = locked + np.array([-35, -15, 5, 25, 45, -35, 5, 45]) * 1e-12
    charges = -0.6e-3 * (errors - locked) + 2e-3 * (errors - locked) ** 2 / 1e-9
    # past zero error the other side of the pump takes over and the charge bends away
    charges = charges - 0.3e-3 * np.where(errors * locked < 0, errors, 0.0)
    crossing, gain, spread = stage_loop.zero_charge(errors, charges)
    assert crossing == pytest.approx(locked, abs=0.01e-12)
    assert gain == pytest.approx(0.6e-3, rel=1e-3)
    assert spread < 1e-18

    # a charge that rises with the error is the wrong sign, and a zero outside the probe is refused
    with pytest.raises(MeasureError):
        stage_loop.zero_charge(errors, -charges)
    with pytest.raises(MeasureError):
        stage_loop.zero_charge(errors, charges + 0.6e-3 * 60e-12)
    with pytest.raises(MeasureError):
        stage_loop.zero_charge(errors[:2], charges[:2])
    with pytest.raises(MeasureError):
        stage_loop.zero_charge(errors, np.where(np.arange(8) == 2, np.nan, charges))


@pytest.mark.parametrize("locked", [16e-12, -16e-12])
def test_zero_charge_near_zero_error_uses_both_sides(locked):
    # the probe's grid about a guess near zero leaves two errors on the lock's side
    errors = np.array([-40, -20, 0, 20, 40]) * 1e-12 + 0.4e-12 * np.sign(locked)
    charges = -0.8e-3 * (errors - locked)
    crossing, gain, spread = stage_loop.zero_charge(errors, charges)
    assert crossing == pytest.approx(locked, abs=0.01e-12)
    assert gain == pytest.approx(0.8e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        stage_loop.zero_charge(errors, -charges)
    with pytest.raises(MeasureError):
        stage_loop.zero_charge(errors, charges + 0.8e-3 * 60e-12)


def test_pump_memory_known_answer():
    # a 1 mV step of VCTRL after cycle 2: no lag, so the memory jumps a cycle later and
    # drains by exp(-1/highpass) a cycle; with a lag it rises first
    samples = 0.8 + np.where(np.arange(12) >= 2, 1e-3, 0.0)
    plain = stage_loop.pump_memory(samples, 0.0, 5.0)
    assert plain[:3] == pytest.approx([0, 0, 0], abs=1e-15)
    assert plain[3] == pytest.approx(1e-3, rel=1e-9)
    assert plain[4] == pytest.approx(1e-3 * np.exp(-0.2), rel=1e-9)
    lagged = stage_loop.pump_memory(samples, 2.0, np.inf)
    assert lagged[3] == pytest.approx(1e-3 * (1 - np.exp(-0.5)), rel=1e-9)
    assert lagged[-1] == pytest.approx(1e-3, rel=0.02)


@pytest.mark.parametrize("locked, slope", [(-53e-12, 0.8e-12), (12e-12, -0.4e-12)])
def test_pump_response_recovers_a_known_pump(locked, slope):
    steps = np.array(stage_loop.PUMP_PROBE)
    errors = locked + 3e-12 + steps
    # VCTRL follows the charges on 31 pF, and the charge follows VCTRL through the memory
    samples, charges = [0.8], []
    for cycle, error in enumerate(errors):
        memory = stage_loop.pump_memory(np.array(samples + [samples[-1]]), 2.0, 5.0)[cycle]
        charges.append(-0.5e-3 * (error - locked) + slope * memory)
        samples.append(samples[-1] + charges[-1] / 31e-12)
    result = stage_loop.pump_response(errors, np.array(charges), np.array(samples[:-1]))
    assert result["error_s"] == pytest.approx(locked, abs=0.01e-12)
    assert result["gain_a"] == pytest.approx(0.5e-3, rel=1e-3)
    assert result["slope_f"] == pytest.approx(slope, rel=1e-3)
    assert (result["lag_s"], result["highpass_s"]) == (20e-9, 50e-9)
    assert result["spread_c"] < 1e-19

    with pytest.raises(MeasureError):
        stage_loop.pump_response(errors, -np.array(charges), np.array(samples[:-1]))
    with pytest.raises(MeasureError):
        stage_loop.pump_response(errors[:5], np.array(charges[:5]), np.array(samples[:5]))
    with pytest.raises(MeasureError):
        stage_loop.pump_response(errors, np.where(np.arange(errors.size) == 4, np.nan, charges),
                                 np.array(samples[:-1]))


def test_reference_delay_known_answer_and_sign():
    programmed = 30e-9 + np.arange(26) * 10e-9 + np.array(stage_loop.PUMP_PROBE)
    measured = programmed + 1.25e-12 + 0.01e-12 * np.sin(np.arange(26))
    assert stage_loop.reference_delay(measured, programmed) == pytest.approx(1.25e-12, abs=0.01e-12)
    assert stage_loop.reference_delay(programmed, measured) == pytest.approx(-1.25e-12, abs=0.01e-12)


def test_reference_delay_refuses_garbled_edges():
    programmed = 30e-9 + np.arange(10) * 10e-9
    for measured, against in ((programmed[:9] + 1e-12, programmed),
                              (programmed + np.where(np.arange(10) == 3, 20e-12, 1e-12), programmed),
                              (np.where(np.arange(10) == 3, np.nan, programmed), programmed),
                              (np.array([]), np.array([]))):
        with pytest.raises(MeasureError):
            stage_loop.reference_delay(measured, against)


def test_held_edge():
    assert stage_loop.held_edge([95e-9, 99e-9, 109e-9, 119e-9], 100e-9) == pytest.approx(109e-9)
    with pytest.raises(MeasureError):
        stage_loop.held_edge([95e-9, 99e-9], 100e-9)


def test_next_setting_from_one_and_two_runs():
    kvco = 50e6
    # 500 kHz slow at 0.8 V moves up 10 mV, 500 kHz fast down
    assert stage_loop.next_setting([(0.8, 2.4e9 - 500e3)], kvco) == pytest.approx(0.81)
    assert stage_loop.next_setting([(0.8, 2.4e9 + 500e3)], kvco) == pytest.approx(0.79)
    # two runs give the deck's own slope, 60 MHz/V rather than kvco, in either order
    history = [(0.80, 2.4e9 - 400e3), (0.81, 2.4e9 + 200e3)]
    assert stage_loop.next_setting(history, kvco) == pytest.approx(0.81 - 0.01 / 3)
    assert stage_loop.next_setting(history[::-1], kvco) == pytest.approx(0.81 - 0.01 / 3)
    with pytest.raises(MeasureError):
        stage_loop.next_setting([], kvco)
    with pytest.raises(MeasureError):
        stage_loop.next_setting([(0.80, 2.4e9), (0.81, 2.4e9 - 1e6)], kvco)


@pytest.mark.parametrize("error", [-53e-12, 12e-12])
def test_with_pump_scales_the_side_that_moves(error):
    from model import pll
    params = dataclasses.replace(pll.typical_params(), icp_up_a=0.5e-3, icp_dn_a=0.55e-3)
    probe = {"error_s": error, "gain_a": 0.6e-3, "slope_f": 0.7e-12, "lag_s": 20e-9,
             "highpass_s": 50e-9}
    moved, scale = corner.with_pump(params, probe, 0.85)
    carried = moved.icp_up_a if error < 0 else moved.icp_dn_a
    assert carried == pytest.approx(0.6e-3)
    assert scale == pytest.approx(1.2 if error < 0 else 0.6 / 0.55)
    assert moved.icp_up_a / moved.icp_dn_a == pytest.approx(0.5 / 0.55)
    assert (moved.pulse_slope_f, moved.pulse_lag_s, moved.pulse_highpass_s) == (0.7e-12, 20e-9, 50e-9)


def test_fitted_and_held_oscillators():
    from model import pll
    params = pll.typical_params()
    poly = (2.4e9, 50e6, 4e6, -2e6)
    fitted = corner.fitted_oscillator(params, poly, 0.85)
    assert fitted.feedback_delay_s == 0.0
    tuning = pll.Tuning(fitted)
    for volts in (0.6, 0.85, 1.1):
        offset = volts - 0.85
        assert float(tuning.frequency(volts)) == pytest.approx(
            2.4e9 + 50e6 * offset + 4e6 * offset**2 - 2e6 * offset**3, rel=1e-12)
    held = corner.held_oscillator(params, 0.9, 2.4e9 + 1e6)
    assert float(pll.Tuning(held).frequency(0.9)) == pytest.approx(2.4e9 + 1e6, rel=1e-12)
    assert pll.kvco_at(held, 0.9) == pytest.approx(pll.kvco_at(params, 0.9))


def test_start_state_averages_the_cycle_before_the_earlier_edge():
    time = np.linspace(0, 200e-9, 200001)
    # VCTRL with a 10 mV ripple at 2.4 GHz, which a single sample would catch anywhere
    ripple = 10e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    wave = {"time": time, "vctrl": 0.8 + ripple + 1e6 * np.maximum(time - 100e-9, 0),
            "zero": np.full_like(time, 0.79)}
    # the divider edge less its delay comes first, and the ramp starts after the window
    vctrl, zero = corner.start_state(wave, np.array([100.0e-9]), 100.05e-9, 0.6e-9)
    assert vctrl == pytest.approx(0.8, abs=0.2e-3) and zero == pytest.approx(0.79)
    # the reference comes first at 120 ns: the window 110.5 to 119.5 ns sits on the 1 mV/ns ramp
    vctrl, _ = corner.start_state(wave, np.array([120.0e-9]), 120.25e-9, 0.0)
    assert vctrl == pytest.approx(0.815, abs=0.2e-3)
    with pytest.raises(MeasureError):
        stage_loop.mean_before({"time": time[:3], "vctrl": time[:3], "zero": time[:3]}, 100e-9)


def test_start_state_refuses_a_prerun_that_ends_too_soon():
    time = np.linspace(0, 47e-9, 47001)
    wave = {"time": time, "vctrl": np.full_like(time, 0.8), "zero": np.full_like(time, 0.79)}
    assert corner.start_state(wave, np.array([45.0e-9]), 45.1e-9, 0.5e-9)[0] == pytest.approx(0.8)
    for first in (48.0e-9, 9.0e-9):
        with pytest.raises(MeasureError):
            corner.start_state(wave, np.array([first]), first + 0.1e-9, 0.0)


def test_loop_deck_operating_point_keeps_the_start_state():
    statements = []
    for line in (stage_loop.BENCHES / "loop.sp").read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    # a step count above 1 selects spice3's fixed stepping, which fails here and falls back to a
    # transient operating point without the .ic
    options = " ".join(s for s in statements if re.match(r"\.options?\b", s, re.I))
    for name in ("gminsteps", "srcsteps"):
        counts = re.findall(rf"\b{name}\s*=\s*(\d+)", options, re.I)
        assert counts and all(int(count) == 1 for count in counts), name

    initial = " ".join(s for s in statements if re.match(r"\.ic\b", s, re.I))
    nodes = re.findall(r"v\(([^)]+)\)\s*=", initial)
    assert len(nodes) == 7
    saved = " ".join(s for s in statements if re.match(r"\.save\b", s, re.I))
    control = "\n".join(statements[statements.index(".control"):])
    assert "echo Error:" in control
    for node in nodes:
        assert f"v({node})" in saved
        assert f"v({node})[0]" in control


def test_drift_shift_of_a_fast_tank():
    held = 2.4e9
    edges = np.arange(0, 200e-9, 1 / (held + 100e3))
    times = np.array([40e-9, 90e-9, 140e-9])
    shift = stage_loop.drift_shift(edges, held, times)
    assert shift[0] == 0.0
    assert shift[-1] == pytest.approx(100e3 * 100e-9 / 2.4e9, rel=2e-3)
    assert shift[1] == pytest.approx(shift[-1] / 2, rel=5e-3)
    slow = stage_loop.drift_shift(np.arange(0, 200e-9, 1 / (held - 100e3)), held, times)
    assert slow[-1] == pytest.approx(-shift[-1], rel=5e-3)


def test_drift_shift_of_a_creeping_tank_is_quadratic():
    held, rate = 2.4e9, 2e3 / 1e-9
    time = np.linspace(0, 200e-9, 400001)
    cycles = held * time + rate * time**2 / 2
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    shift = stage_loop.drift_shift(edges, held, np.array([0.5e-9, 100.5e-9]))
    expected = rate * (100.5e-9**2 - 0.5e-9**2) / 2 / 2.4e9
    assert shift[-1] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("edges, times, held", [
    (np.array([1e-9, 0.5e-9, 2e-9, 3e-9]), np.array([1.2e-9]), 2.4e9),
    (np.arange(0, 50e-9, 1 / 2.4e9), np.array([10e-9, 60e-9]), 2.4e9),
    (np.arange(0, 50e-9, 1 / 2.4e9), np.array([10e-9]), 0.0),
    (np.arange(0, 50e-9, 1 / 2.4e9), np.array([]), 2.4e9),
])
def test_drift_shift_refuses_garbled_input(edges, times, held):
    with pytest.raises(MeasureError):
        stage_loop.drift_shift(edges, held, times)


def trapezoid_period():
    """One period of a 24-cycle wave: high until 6, falling over 1 cycle at 11.5, low, rising
    over 1 cycle through half the supply at 0."""
    cycles = np.array([-18.0, -12.5, -11.5, -0.5, 0.0, 0.5, 6.0])
    volts = np.array([1.8, 1.8, 0.0, 0.0, 0.9, 1.8, 1.8])
    return stage_div.PeriodTable(cycles, volts, 10e-9, 30e-9, 0.8 / 2.4e9)


def source_function(text):
    """The generated B source as a function of the fitted phase, read back from its text."""
    joined = " ".join(line[1:] if line.startswith("+") else line for line in text.splitlines()
                      if not line.startswith("*"))
    match = re.fullmatch(r"bdiv fb 0 v=pwl\((.*) - 24\*floor\(\((.*) - \((\S+)\)\)/24\),(.*)\)\s*", joined)
    assert match and match.group(1) == match.group(2) == "(time*{f_nom} + v(dev))"
    start = float(match.group(3))
    numbers = np.array([float(item) for item in match.group(4).split(",")])
    cycles, volts = numbers[0::2], numbers[1::2]
    return lambda phase: np.interp(phase - 24 * np.floor((phase - start) / 24), cycles, volts)


def test_feedback_source_repeats_the_table_every_24_cycles():
    table = trapezoid_period()
    wave = source_function(stage_loop.feedback_source(table, per_line=2))
    phase = np.arange(-30.0, 80.0, 0.01)
    values = wave(phase)
    rises = measure.crossings(phase, values, 0.9, "rise")
    falls = measure.crossings(phase, values, 0.9, "fall")
    assert rises == pytest.approx([-24.0, 0.0, 24.0, 48.0, 72.0], abs=1e-9)
    assert falls == pytest.approx([-12.0, 12.0, 36.0, 60.0], abs=1e-9)
    assert wave(np.array([3.0, 27.0, -15.0])) == pytest.approx([1.8, 1.8, 1.8])
    assert wave(np.array([-6.0, 18.0, 0.25])) == pytest.approx([0.0, 0.0, 1.35])


@pytest.mark.parametrize("change", ["short", "not_a_period", "unequal_ends", "falling", "nan"])
def test_feedback_source_refuses_a_garbled_table(change):
    cycles, volts = trapezoid_period().cycles.copy(), trapezoid_period().volts.copy()
    if change == "short":
        cycles, volts = cycles[:3], volts[:3]
    elif change == "not_a_period":
        cycles[-1] = 5.0
    elif change == "unequal_ends":
        volts[-1] = 1.7
    elif change == "falling":
        cycles[[2, 3]] = cycles[[3, 2]]
    else:
        volts[3] = np.nan
    with pytest.raises(MeasureError):
        stage_loop.feedback_source(stage_div.PeriodTable(cycles, volts, 10e-9, 30e-9, 1e-10))


def test_fitted_deck_takes_the_source_and_no_output_stage():
    text = (stage_loop.BENCHES / "loop_fit.sp").read_text()
    assert ".include fb_source.inc" in text
    assert not re.search(r"^[rc]\w* fb\b", text, re.M | re.I) and "tanh" not in text


def test_settle_holds_tie_each_node_until_the_release():
    text = stage_loop.settle_holds(15e-9, "xpll.")
    lines = text.splitlines()
    ties = [line for line in lines if line.startswith("bsettle")]
    caps = [line for line in lines if line.startswith("csettle")]
    assert len(ties) == len(caps) == len(stage_loop.SETTLE_NODES)
    assert ties[1].startswith("bsettle1 xpll.vb_temp settle1 ")
    assert "(time < 1.500000e-08 ? 1 : (time > 1.600000e-08 ? 0 :" in ties[1]
    assert caps[0].split()[1:] == ["settle0", "0", "1.000e-08"]
    assert "v(xpll.xosc.gate_tail)" in ties[0]
    with pytest.raises(MeasureError):
        stage_loop.settle_holds(0.0)


def test_settled_decks_carry_the_holds(tmp_path):
    class Corner:
        workdir = tmp_path
        vdd = 1.8
    plain = stage_loop.LoopDeck(Corner(), 7, 5)
    settled = stage_loop.LoopDeck(Corner(), 7, 5, start=stage_loop.SETTLED)
    assert plain.extra == ""
    assert plain.start == (15e-9, (20e-9, 32e-9), 35e-9, 47e-9, False)
    assert "bsettle1 xpll.vb_temp" in settled.extra
    assert "time < 6.000000e-08" in settled.extra
    assert stage_loop.HeldTank(Corner(), 7).extra == ""
    assert "bsettle1 vb_temp" in stage_loop.HeldTank(Corner(), 7, start=stage_loop.SETTLED).extra


def test_settled_start_lets_go_before_its_window_and_enable():
    for start in (stage_loop.PLAIN, stage_loop.SETTLED):
        assert start.release + 1e-9 < start.freq_window[0] < start.freq_window[1] < start.enable_after
        assert start.prerun_stop > start.enable_after + 1 / stage_loop.FREF


def test_settle_holds_at_a_given_level():
    text = stage_loop.settle_holds(15e-9, levels={"vb_temp": 0.8887})
    assert "bsettle1 vb_temp 0 i={(v(vb_temp) - 0.888700) / 100.0" in text
    assert "csettle1" not in text and "csettle0" in text
    with pytest.raises(MeasureError):
        stage_loop.settle_holds(15e-9, levels={"vctrl": 0.8})


def test_null_level_known_answer():
    # a node at 0.8891 V behind 101.6 kOhm, tied at its operating point and 3 mV under it
    natural, resistance = 0.8891, 101.6e3
    levels = (0.8872, 0.8902)
    currents = tuple((natural - level) / resistance for level in levels)
    assert stage_loop.null_level(levels, currents) == pytest.approx(natural, abs=1e-9)
    assert stage_loop.null_level(levels[::-1], currents[::-1]) == pytest.approx(natural, abs=1e-9)


def test_null_level_refuses_bad_points():
    with pytest.raises(MeasureError):
        stage_loop.null_level((0.88, 0.88), (1e-9, 2e-9))
    with pytest.raises(MeasureError):
        stage_loop.null_level((0.887, 0.890), (-10e-9, 19e-9))
    with pytest.raises(MeasureError):
        stage_loop.null_level((0.887, float("nan")), (19e-9, -10e-9))


def edge_train(time, rises, width=5e-9, ramp=20e-12, vdd=1.8):
    """Pulses of the given width rising through vdd/2 at the given times."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1)
    return vdd * wave


class FakeTank:
    """The held oscillator of a LoopDeck run: on target at once, creeping 1 kHz a nanosecond."""

    def __init__(self, corner, band, start):
        self.start = start

    def hold_at(self, levels):
        pass

    def near_target(self, v_start, kvco, limit_hz, attempts):
        return v_start

    def edges(self, v_start, t_stop):
        time = np.linspace(0, t_stop, 200001)
        cycles = stage_loop.F_TARGET * time + 0.5e12 * time**2
        return measure.crossings(time, np.sin(2 * np.pi * cycles), 0.0)


def fake_loop_run(variant):
    """LoopDeck.run on synthetic waves. Every pre-run is the same; the compared run's P0, tank,
    VCTRL and C1 node after the detector's enable change with variant."""
    def run(self, name, v_start, v_zero, t_stop, t_en=None, edges=()):
        time = np.arange(0, t_stop, 2e-12)
        tank_hz = stage_loop.F_TARGET + 10e3
        p0 = 35.4e-9 + (np.arange(-4, 20) * 24 / tank_hz)
        p0 = p0[(p0 > 0) & (p0 < t_stop)]
        vctrl = np.full_like(time, v_start)
        zero = np.full_like(time, v_zero - 1e-3)
        if name.startswith("ten_cycles"):
            after = time > t_en
            late = p0 > t_en + 6e-9
            p0[late] += variant * 0.4e-12 * np.cumsum(late)[late]
            vctrl[after] += variant * 20e-3
            zero[after] -= variant * 5e-3
            tank_hz += variant * 2e6 * (time > t_en)
        cycles = np.cumsum(np.concatenate(([0.0], np.diff(time) * (tank_hz if np.isscalar(tank_hz)
                                                                   else tank_hz[1:]))))
        return {"time": time, "ref": edge_train(time, edges), "p0": edge_train(time, p0),
                "tp": 0.5 * np.sin(2 * np.pi * cycles), "tn": -0.5 * np.sin(2 * np.pi * cycles),
                "vctrl": vctrl, "zero": zero}
    return run


def test_transistor_model_reads_nothing_of_the_compared_run(monkeypatch):
    from model import pll
    params = dataclasses.replace(pll.typical_params(), feedback_delay_s=0.45e-9)
    v_lock = pll.locked_state(params).vctrl
    offset = 4e-12
    monkeypatch.setattr(stage_loop, "HeldTank", FakeTank)

    found = {}
    for variant in (0, 1, -2):
        monkeypatch.setattr(stage_loop.LoopDeck, "run", fake_loop_run(variant))
        deck = stage_loop.LoopDeck(type("Corner", (), {"vdd": 1.8})(), 6, 3)
        record, wave, errors, half = deck.ten_cycles(v_lock, 55e6, offset)
        assert all(value is not wave for value in record.values())
        predicted, creep = corner.transistor_model(params, offset, v_lock, record, 1.2e-12)
        found[variant] = errors, predicted, creep, record

    (errors, predicted, creep, record), others = found[0], [found[1], found[-2]]
    for other_errors, other_predicted, other_creep, _ in others:
        assert np.max(np.abs(other_errors - errors)) > 1e-12
        assert np.array_equal(other_predicted, predicted) and np.array_equal(other_creep, creep)

    # the first error and the step as programmed, about the fitted deck's locked error and with the
    # reference's own delay to the detector
    assert predicted[0] == pytest.approx(offset + stage_loop.START_ERROR + 1.2e-12, abs=1e-15)
    assert record["reference_s"][0] - record["t_edge_s"] == pytest.approx(offset + stage_loop.START_ERROR)
    assert np.diff(record["reference_s"])[half - 1] == pytest.approx(10e-9 - 2 * stage_loop.START_ERROR)
    assert creep[0] == 0.0 and creep[-1] > 0
    for moved_offset, delay in ((offset + 5e-12, 1.2e-12), (offset, 3.2e-12)):
        moved, _ = corner.transistor_model(params, moved_offset, v_lock, record, delay)
        assert np.max(np.abs(moved - predicted)) > 1e-12


def ripple_case(anchor_cycle=100.3, cycles=200, points=64):
    """A tank whose period creeps by 1 %, and VCTRL with a drift and three harmonics of it,
    each with its phase against the tank's count from anchor_cycle."""
    count = np.arange(cycles + 1, dtype=float)
    edges = np.cumsum(np.concatenate(([5e-9], (1 + 0.01 * count[1:] / cycles) / 2.4e9)))
    fine = np.arange(cycles * points + 1) / points
    time = np.interp(fine, count, edges)
    psi = fine - anchor_cycle
    vctrl = (0.6 + 2e4 * time + 14e-3 * np.cos(2 * np.pi * 2 * psi + 1.2)
             + 0.9e-3 * np.cos(2 * np.pi * 4 * psi - 2.0) + 0.1e-3 * np.cos(2 * np.pi * psi + 0.4))
    anchor = float(np.interp(anchor_cycle, count, edges))
    return time, vctrl, edges, anchor


def test_ripple_harmonics_known_answer():
    time, vctrl, edges, anchor = ripple_case()
    found = stage_loop.ripple_harmonics(time, vctrl, edges, anchor)
    assert sorted(found) == [1, 2, 3, 4]
    for order, amplitude, angle in ((1, 0.1e-3, 0.4), (2, 14e-3, 1.2), (4, 0.9e-3, -2.0)):
        assert found[order][0] == pytest.approx(amplitude, rel=0.02)
        assert np.angle(np.exp(1j * (found[order][1] - angle))) == pytest.approx(0.0, abs=0.02)
    assert found[3][0] < 5e-6


def test_ripple_harmonics_phase_follows_the_anchor():
    # a later anchor by an eighth of a cycle turns the second harmonic by a quarter turn forward
    early = stage_loop.ripple_harmonics(*ripple_case(100.3))
    time, vctrl, edges, _ = ripple_case(100.3)
    later = stage_loop.ripple_harmonics(time, vctrl, edges, float(np.interp(100.425, np.arange(edges.size), edges)))
    turn = np.angle(np.exp(1j * (later[2][1] - early[2][1])))
    assert turn == pytest.approx(np.pi / 2, abs=0.02)
    assert later[2][0] == pytest.approx(early[2][0], rel=0.01)


@pytest.mark.parametrize("change", ["nan", "early_anchor", "outside", "falling_edges", "short_wave"])
def test_ripple_harmonics_refuses_garbled_input(change):
    time, vctrl, edges, anchor = ripple_case()
    if change == "nan":
        vctrl[500] = np.nan
    elif change == "early_anchor":
        anchor = edges[10]
    elif change == "outside":
        anchor = edges[-1] + 1e-9
    elif change == "falling_edges":
        edges[[40, 41]] = edges[[41, 40]]
    else:
        time, vctrl = time[6000:], vctrl[6000:]
    with pytest.raises(MeasureError):
        stage_loop.ripple_harmonics(time, vctrl, edges, anchor)


def ripple_function(text):
    """The generated ripple source as a function of the fitted phase, read back from its text."""
    joined = " ".join(line[1:] if line.startswith("+") else line for line in text.splitlines())
    assert joined.startswith("bripple ripple vctrl v=")
    terms = re.findall(r"([-+0-9.e]+)\*cos\(([-+0-9.e]+)\*\(time\*\{f_nom\} \+ v\(dev\)\) \+ \(([-+0-9.e]+)\)\)",
                       joined)
    assert len(terms) == joined.count("cos(")
    values = [tuple(float(item) for item in term) for term in terms]
    return lambda phase: sum(a * np.cos(w * phase + p) for a, w, p in values)


def test_ripple_source_reads_back_as_measured():
    time, vctrl, edges, anchor = ripple_case()
    found = stage_loop.ripple_harmonics(time, vctrl, edges, anchor)
    wave = ripple_function(stage_loop.ripple_source(found))
    phase = np.linspace(-3.0, 3.0, 601)
    expected = 14e-3 * np.cos(4 * np.pi * phase + 1.2) + 0.9e-3 * np.cos(8 * np.pi * phase - 2.0)
    assert np.max(np.abs(wave(phase) - expected)) < 0.5e-3
    assert stage_loop.ripple_source(None) == "vripple ripple vctrl 0\n"
    assert stage_loop.ripple_source({}) == "vripple ripple vctrl 0\n"
    with pytest.raises(MeasureError):
        stage_loop.ripple_source({2: (np.nan, 0.0)})


def test_fitted_deck_puts_the_ripple_on_the_pump_output():
    text = (stage_loop.BENCHES / "loop_fit.sp").read_text()
    assert ".include ripple_source.inc" in text
    assert re.search(r"^vpump pump_out ripple 0$", text, re.M)
    assert re.search(r"^xcp .* pump_out pump_en vdd vss cp$", text, re.M)
