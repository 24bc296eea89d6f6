import dataclasses
import re

import numpy as np
import pytest

from benches import corner, measure, stage_loop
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
    divider = np.array([90.05e-9, 100.05e-9, 110.05e-9])
    # the divider edge less its delay comes first, and the ramp starts after the window
    vctrl, zero = corner.start_state(wave, np.array([100.0e-9]), divider, 0.6e-9)
    assert vctrl == pytest.approx(0.8, abs=0.2e-3) and zero == pytest.approx(0.79)
    # the reference comes first at 120 ns: the window 110.5 to 119.5 ns sits on the 1 mV/ns ramp
    vctrl, _ = corner.start_state(wave, np.array([120.0e-9]), divider + 30.2e-9, 0.0)
    assert vctrl == pytest.approx(0.815, abs=0.2e-3)
    with pytest.raises(MeasureError):
        stage_loop.mean_before({"time": time[:3], "vctrl": time[:3], "zero": time[:3]}, 100e-9)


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


def test_fb_sharpness_gives_the_rise_time_it_was_asked_for():
    for rise in (90e-12, 190e-12):
        sharpness = stage_loop.fb_sharpness(rise)
        time = np.arange(0, 30e-9, 0.5e-12)
        wave = 0.9 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * stage_loop.FREF * time)))
        assert measure.rise_time(time, wave, 0.18, 1.62) == pytest.approx(rise, rel=0.01)
    assert stage_loop.fb_sharpness(90e-12) == pytest.approx(2 * stage_loop.fb_sharpness(180e-12))


def test_fb_sharpness_refuses_a_rise_out_of_range():
    for rise in (0.0, -1e-12, 2e-9, float("nan")):
        with pytest.raises(MeasureError):
            stage_loop.fb_sharpness(rise)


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


def pulse_train(time, edges, width=2e-9, vdd=1.8, ramp=20e-12):
    """Square pulses rising at the given mid-points."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - width) / ramp + 0.5, 0, 1)
    return vdd * wave


def detector_wave(dn_delay, up_delay, error=15e-12, cycles=6):
    time = np.arange(0, cycles * 10e-9 + 5e-9, 1e-12)
    feedback = 2e-9 + np.arange(cycles) * 10e-9
    reference = feedback + error
    return {"time": time, "p0": pulse_train(time, feedback, 5e-9), "ref": pulse_train(time, reference, 5e-9),
            "dn": pulse_train(time, feedback + dn_delay, 0.3e-9),
            "up": pulse_train(time, reference + up_delay, 0.3e-9)}


@pytest.mark.parametrize("dn_delay, up_delay", [(480e-12, 520e-12), (520e-12, 480e-12)])
def test_detector_delays_known_answer(dn_delay, up_delay):
    dn, up = stage_loop.detector_delays(detector_wave(dn_delay, up_delay), "p0", 1.8)
    assert dn == pytest.approx(dn_delay, abs=0.2e-12)
    assert up == pytest.approx(up_delay, abs=0.2e-12)


def test_detector_delays_skip_edges_without_an_answer():
    wave = detector_wave(480e-12, 520e-12)
    # the detector held off for the first two edges: no pulse there
    wave["dn"][wave["time"] < 21e-9] = 0.0
    wave["up"][wave["time"] < 21e-9] = 0.0
    dn, up = stage_loop.detector_delays(wave, "p0", 1.8)
    assert (dn, up) == (pytest.approx(480e-12, abs=0.2e-12), pytest.approx(520e-12, abs=0.2e-12))


def test_detector_delays_refuse_a_silent_output():
    wave = detector_wave(480e-12, 520e-12)
    wave["up"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        stage_loop.detector_delays(wave, "p0", 1.8)
    with pytest.raises(KeyError):
        stage_loop.detector_delays({key: value for key, value in wave.items() if key != "dn"}, "p0", 1.8)
