import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402


def sweep_log(scale_up=1.0, drop=None, garble=None):
    volts = np.round(np.arange(0.30, 1.4001, 0.05), 4)
    lines = []
    for high in range(4):
        for trim in range(8):
            current = 1e-4 * (1 + high) * (1 + 0.1 * trim)
            for side, sign, scale in (("up", 1, scale_up), ("dn", -1, 1.0)):
                if (side, high, trim) == drop:
                    continue
                amps = sign * scale * current * (1 + 0.02 * (volts - 0.85))
                lines.append(f'"code {side} {high} {trim} volts ' + " ".join(f"{v:g}" for v in volts) + '"')
                text = " ".join(f"{a:g}" for a in amps)
                if (side, high, trim) == garble:
                    text = text.replace(" ", " x", 1)
                lines.append(f'"code {side} {high} {trim} amps {text}"')
    return "\n".join(lines)


def test_code_sweeps_known_currents_and_sign():
    sweeps = stage_pump.code_sweeps(sweep_log())
    volts, amps = sweeps[("dn", 2, 3)]
    assert stage_pump.current_at(volts, amps, 0.85) == pytest.approx(3e-4 * 1.3, rel=1e-6)
    volts, amps = sweeps[("up", 0, 0)]
    assert stage_pump.current_at(volts, amps, 1.35) == pytest.approx(1e-4 * 1.01, rel=1e-6)


def test_code_sweeps_missing_or_garbled_raise():
    with pytest.raises(MeasureError):
        stage_pump.code_sweeps(sweep_log(drop=("dn", 3, 7)))
    with pytest.raises(MeasureError):
        stage_pump.code_sweeps(sweep_log(garble=("up", 1, 2)))
    with pytest.raises(MeasureError):
        stage_pump.code_sweeps("")


def test_current_at_refuses_points_outside_the_sweep():
    with pytest.raises(MeasureError):
        stage_pump.current_at([0.35, 0.85, 1.35], [1, 2, 3], 1.5)
    assert stage_pump.current_at([0.35, 0.85, 1.35], [1, 2, 3], 0.6) == pytest.approx(1.5)


def test_window_figures_known_mismatch_and_slope():
    mismatch, flatness = stage_pump.window_figures(stage_pump.code_sweeps(sweep_log(scale_up=1.03)))
    # up is 3 % above dn everywhere; each side moves 1 % over half the window
    assert mismatch == pytest.approx(100 * 0.03 / 1.015, rel=1e-3)
    assert flatness == pytest.approx(1.0, rel=1e-2)


def test_window_figures_worst_either_side():
    low = stage_pump.window_figures(stage_pump.code_sweeps(sweep_log(scale_up=0.96)))[0]
    high = stage_pump.window_figures(stage_pump.code_sweeps(sweep_log(scale_up=1.04)))[0]
    assert low == pytest.approx(100 * 0.04 / 0.98, rel=1e-3)
    assert high == pytest.approx(100 * 0.04 / 1.02, rel=1e-3)


def test_trim_steps_known_weights():
    codes = np.arange(8)
    currents = (25 + codes) / (32 - codes)
    step, span, monotonic = stage_pump.trim_steps(currents)
    assert span == pytest.approx(1.28 / 0.78125)
    assert step == pytest.approx(100 * (26 / 31 / (25 / 32) - 1), rel=1e-6)
    assert monotonic
    assert not stage_pump.trim_steps(currents[::-1])[2]
    with pytest.raises(MeasureError):
        stage_pump.trim_steps(currents[:7])


def square(time, starts, width, high=1.8):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = high
    return value


def test_cycle_charges_and_fit_sign():
    time = np.linspace(0, 100e-9, 100001)
    edges = np.array([10e-9, 30e-9, 50e-9, 70e-9])
    errors = np.array([100e-12, -100e-12, 50e-12, -20e-12])
    current = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        start, stop = sorted((edge, edge + error))
        current[(time >= start) & (time < stop)] = 0.6e-3 * np.sign(error)
        current[(time >= edge + 1e-9) & (time < edge + 1.2e-9)] -= 0.05e-3
    charges = stage_pump.cycle_charges(time, current, edges)
    assert charges[0] == pytest.approx(0.6e-3 * 100e-12 - 0.05e-3 * 0.2e-9, rel=2e-2)
    assert charges[1] < 0
    slope, offset = stage_pump.charge_fit(errors, charges, 101e-12)
    assert slope == pytest.approx(0.6e-3, rel=2e-2)
    assert offset == pytest.approx(-0.05e-3 * 0.2e-9, rel=5e-2)
    with pytest.raises(MeasureError):
        stage_pump.cycle_charges(time, current, [99e-9])
    with pytest.raises(MeasureError):
        stage_pump.charge_fit([0.0, 0.0, 0.0], [1.0, 2.0, 3.0], 1e-10)


def test_settle_time_exponential():
    time = np.linspace(0, 4e-6, 40001)
    tau = 20e-9
    value = np.where(time < 1e-6, 0.5, 1.2 - 0.7 * np.exp(-(time - 1e-6) / tau))
    settled = stage_pump.settle_time(time, value, 1e-6, 4e-6)
    assert settled == pytest.approx(tau * np.log(100), rel=1e-2)
    falling = 1.7 - value
    assert stage_pump.settle_time(time, falling, 1e-6, 4e-6) == pytest.approx(settled, rel=1e-3)
    with pytest.raises(MeasureError):
        stage_pump.settle_time(time, value, 0.0, 4e-6)


def test_filter_values_recovers_components():
    frequency = 10.0 ** np.arange(3, 10)
    omega = 2 * np.pi * frequency
    r1, c1, c2 = 11e3, 30e-12, 1.5e-12
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)
    found = stage_pump.filter_values(frequency, admittance.real, admittance.imag)
    assert found == pytest.approx((r1, c1, c2), rel=1e-3)
    with pytest.raises(MeasureError):
        stage_pump.filter_values(frequency[:2], admittance.real[:2], admittance.imag[:2])


def test_lockwin_flags_read_after_each_edge():
    time = np.linspace(0, 60e-9, 6001)
    lockwin = square(time, [12e-9], 12e-9)
    edges = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    flags = stage_pump.lockwin_flags(time, lockwin, edges, {"a": 0, "b": 1, "c": 2}, 0.9)
    assert flags == {"a": 1, "b": 1, "c": 0}
    with pytest.raises(MeasureError):
        stage_pump.lockwin_flags(time, lockwin, edges, {"d": 9}, 0.9)


def test_meas_values_and_missing_name():
    values = stage_pump.meas_values("leak_lo             =  2.39e-12\nhold_supply_a = -1.2e-04 from= 7e-06 to= 8e-06\n")
    assert values["leak_lo"] == pytest.approx(2.39e-12)
    assert values["hold_supply_a"] == pytest.approx(-1.2e-4)
    with pytest.raises(MeasureError):
        stage_pump.need(values, "leak_hi")


def test_labelled_sweep_garbled_raises():
    volts, amps = stage_pump.labelled_sweep('"idle volts 0.35 0.85"\n"idle amps 1e-12 -2e-12"', "idle")
    assert amps[1] == pytest.approx(-2e-12)
    with pytest.raises(MeasureError):
        stage_pump.labelled_sweep('"idle volts 0.35 0.85"\n"idle amps 1e-12"', "idle")
    with pytest.raises(MeasureError):
        stage_pump.labelled_sweep('"idle volts 0.35 0.85"\n"idle amps 1e-12 x2e-12"', "idle")


def test_labelled_sweep_kinds_in_the_order_asked():
    log = '"idle volts 0.35 0.85"\n"idle dump 0.36 0.84"\n"idle amps 1e-12 -2e-12"'
    dump, volts = stage_pump.labelled_sweep(log, "idle", ("dump", "volts"))
    assert dump[0] == pytest.approx(0.36) and volts[1] == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        stage_pump.labelled_sweep(log.replace("dump", "damp"), "idle", ("volts", "amps", "dump"))


def test_dump_offset_worst_end_either_side():
    volts = np.round(np.arange(0.30, 1.4001, 0.05), 4)
    # the 0.30 V point lies outside the window, and its 50 mV must not count
    low_worst = volts + np.where(volts < 0.32, -50e-3, np.where(volts < 0.37, -3e-3, 1e-3))
    high_worst = volts + np.where(volts < 0.32, -50e-3, np.where(volts > 1.33, 3e-3, -1e-3))
    assert stage_pump.dump_offset(volts, low_worst) == pytest.approx(3e-3, rel=1e-6)
    assert stage_pump.dump_offset(volts, high_worst) == pytest.approx(3e-3, rel=1e-6)
    assert stage_pump.dump_offset(volts, volts + 2e-3) == pytest.approx(2e-3, rel=1e-6)


def test_dump_offset_short_or_mismatched_sweep_raises():
    volts = np.round(np.arange(0.30, 1.4001, 0.05), 4)
    with pytest.raises(MeasureError):
        stage_pump.dump_offset(volts[:2], volts[:2])
    with pytest.raises(MeasureError):
        stage_pump.dump_offset(volts, volts[:-1])
    with pytest.raises(MeasureError):
        stage_pump.dump_offset(volts, np.full(volts.size, np.nan))


def line_charges(errors, current, offset):
    return current * (np.asarray(errors) - offset)


def test_static_offset_known_zero_both_signs():
    errors = np.array([0, 0, 0, 100, -100, 50, -50, 20, -20, 10, -10, 5, -5]) * 1e-12
    for offset in (7e-12, -4e-12):
        found, slope = stage_pump.static_offset(errors, line_charges(errors, 1.0e-3, offset))
        assert found == pytest.approx(offset, abs=1e-15)
        assert slope == pytest.approx(1.0e-3, rel=1e-9)
    # the 100 ps cycles lie outside the span and must not pull the fit
    bent = line_charges(errors, 1.0e-3, 0.0) + np.where(np.abs(errors) > 60e-12, 30e-15, 0.0)
    assert stage_pump.static_offset(errors, bent)[0] == pytest.approx(0.0, abs=1e-15)


def test_static_offset_wrong_sign_or_far_zero_raise():
    errors = np.array([-50, -20, 0, 20, 50]) * 1e-12
    with pytest.raises(MeasureError):
        stage_pump.static_offset(errors, -line_charges(errors, 1.0e-3, 0.0))
    with pytest.raises(MeasureError):
        stage_pump.static_offset(errors, line_charges(errors, 1.0e-3, 150e-12))


def test_charge_points_named_errors():
    errors = np.array([0, 0, 50, -50, 20, -20, 10, -10, 5, -5]) * 1e-12 + 0.4e-12
    charges = line_charges(errors, 1.0e-3, 0.0)
    found = stage_pump.charge_points(errors, charges)
    assert found["p50ps"] == pytest.approx(50.4e-15, rel=1e-9)
    assert found["m20ps"] == pytest.approx(-19.6e-15, rel=1e-9)
    assert found["0ps"] == pytest.approx(0.4e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        stage_pump.charge_points(errors[:-1], charges[:-1])


def step(time, start, stop, rising=True, high=1.8):
    """High between start and stop (rising) or low there (not rising), 20 ps edges."""
    inside = np.clip((time - start) / 20e-12, 0, 1) * np.clip((stop - time) / 20e-12, 0, 1)
    return high * inside if rising else high * (1 - inside)


def test_switch_windows_known_widths_and_skew():
    time = np.linspace(0, 3e-9, 30001)
    edge = 0.2e-9
    up = step(time, 0.45e-9, 0.70e-9)
    upb = step(time, 0.42e-9, 0.73e-9, rising=False)
    dn = step(time, 0.40e-9, 0.68e-9)
    dnb = step(time, 0.44e-9, 0.65e-9, rising=False)
    up_width, dn_width, skew = stage_pump.switch_windows(time, up, upb, dn, dnb, edge, 0.9)
    # mid-level crossings 10 ps into each edge: UP rises at 0.46 ns and UPB at 0.72 ns,
    # DNB falls at 0.45 ns and DN at 0.67 ns
    assert up_width == pytest.approx(0.26e-9, abs=0.5e-12)
    assert dn_width == pytest.approx(0.22e-9, abs=0.5e-12)
    assert skew == pytest.approx(0.01e-9, abs=0.5e-12)
    with pytest.raises(MeasureError):
        stage_pump.switch_windows(time, np.zeros_like(time), upb, dn, dnb, edge, 0.9)


def test_turn_on_time_exponential_both_sides():
    time = np.linspace(0, 3e-9, 30001)
    start, tau = 0.5e-9, 20e-12
    rise = np.where(time < start, 0.0, 1.0e-3 * (1 - np.exp(-(time - start) / tau)))
    assert stage_pump.turn_on_time(time, rise, start, +1) == pytest.approx(tau * np.log(10), rel=1e-2)
    assert stage_pump.turn_on_time(time, -0.5 * rise, start, -1) == pytest.approx(tau * np.log(10), rel=1e-2)
    with pytest.raises(MeasureError):
        stage_pump.turn_on_time(time, rise, start, -1)
    with pytest.raises(MeasureError):
        stage_pump.turn_on_time(time, rise, 2.5e-9, +1)


def test_load_capacitance_interpolates_and_refuses_outside():
    frequency = 10.0 ** np.arange(3, 10)
    susceptance = 2 * np.pi * frequency * np.where(frequency < 5e6, 0.8e-12, 0.1e-12)
    assert stage_pump.load_capacitance(frequency, susceptance, 10e6) == pytest.approx(0.1e-12)
    assert stage_pump.load_capacitance(frequency, susceptance, 1e6) == pytest.approx(0.8e-12)
    with pytest.raises(MeasureError):
        stage_pump.load_capacitance(frequency, susceptance, 1e10)


def detector_waves(late=(2.30e-9, 0.62e-9), early=(2.31e-9, 0.63e-9)):
    """Two one-sided cycles: feedback 3 ns late at 10 ns, then 3 ns early against the edge at 30 ns.

    Each side gives its sampling delay after the earlier edge and the error node's clearing delay
    after the later one.
    """
    time = np.linspace(0, 40e-9, 40001)
    refs = np.array([10e-9, 30e-9])
    feedbacks = np.array([13e-9, 27e-9])
    ref_sample = square(time, refs + late[0], 1e-9)
    fb_sample = square(time, feedbacks + early[0], 1e-9)
    error = square(time, [10.4e-9], feedbacks[0] + late[1] - 10.4e-9) + \
        square(time, [27.4e-9], refs[1] + early[1] - 27.4e-9)
    return time, ref_sample, fb_sample, error, refs, feedbacks


def test_lockwin_window_sample_less_clear_either_side():
    cycles = {"up": 0, "dn": 1}
    window, sides = stage_pump.lockwin_window(*detector_waves(), cycles=cycles)
    assert sides["up"] == pytest.approx(1.68e-9, abs=2e-12)
    assert sides["dn"] == pytest.approx(1.68e-9, abs=2e-12)
    window, sides = stage_pump.lockwin_window(*detector_waves(late=(2.30e-9, 0.50e-9)), cycles=cycles)
    assert window == pytest.approx(1.68e-9, abs=2e-12) and sides["up"] == pytest.approx(1.80e-9, abs=2e-12)
    window, sides = stage_pump.lockwin_window(*detector_waves(early=(2.31e-9, 0.41e-9)), cycles=cycles)
    assert window == pytest.approx(1.68e-9, abs=2e-12) and sides["dn"] == pytest.approx(1.90e-9, abs=2e-12)


def test_lockwin_window_refuses_swapped_or_missing_edges():
    time, ref_sample, fb_sample, error, refs, feedbacks = detector_waves()
    with pytest.raises(MeasureError):
        stage_pump.lockwin_window(time, ref_sample, fb_sample, error, feedbacks, refs, cycles={"up": 0, "dn": 1})
    with pytest.raises(MeasureError):
        stage_pump.lockwin_window(time, ref_sample, fb_sample, np.zeros_like(time), refs, feedbacks,
                                  cycles={"up": 0, "dn": 1})
    with pytest.raises(MeasureError):
        stage_pump.lockwin_window(time, ref_sample, fb_sample, error, refs, feedbacks, cycles={"up": 0, "dn": 2})


def test_release_levels_read_at_the_release():
    time = np.linspace(0, 15e-6, 1501)
    wave = {"time": time, "vctrl": np.full_like(time, 0.85), "zero": 0.85 + 0.1 * time / 15e-6,
            "vctrl_slow": 0.9 + 0.2 * time / 15e-6}
    levels = stage_pump.release_levels(wave, at=7.5e-6)
    assert levels == pytest.approx({"vctrl": 0.85, "zero": 0.9, "vctrl_slow": 1.0})
    with pytest.raises(MeasureError):
        stage_pump.release_levels(wave, at=16e-6)
    with pytest.raises(MeasureError):
        stage_pump.release_levels({**wave, "zero": wave["zero"][:-1]}, at=7.5e-6)
    with pytest.raises(KeyError):
        stage_pump.release_levels({"time": time, "vctrl": wave["vctrl"]}, at=7.5e-6)


def test_acquire_kick_beyond_the_steady_drift():
    time = np.linspace(14e-6, 16.5e-6, 25001)
    after = np.clip(time - 14.87e-6, 0, None)
    drift = 0.85 + 3e-3 * after / 1e-6
    kicked = drift - 0.012 * (1 - np.exp(-after / 100e-9))
    result = stage_pump.acquire_kick({"time": time, "zero": kicked}, 14.87e-6)
    assert result["kick_v"] == pytest.approx(-0.012, abs=2e-5)
    assert result["drift_v"] == pytest.approx(3e-3, abs=2e-5)
    assert result["first_v"] == pytest.approx(3e-3 - 0.012, abs=2e-5)
    mirrored = stage_pump.acquire_kick({"time": time, "zero": 2 * 0.85 - kicked}, 14.87e-6)
    assert mirrored["kick_v"] == pytest.approx(0.012, abs=2e-5)
    assert stage_pump.acquire_kick({"time": time, "zero": drift}, 14.87e-6)["kick_v"] == pytest.approx(0.0, abs=1e-9)


def test_acquire_kick_needs_the_c1_node_past_both_spans():
    time = np.linspace(14e-6, 16.0e-6, 2001)
    with pytest.raises(MeasureError):
        stage_pump.acquire_kick({"time": time, "zero": np.full_like(time, 0.85)}, 14.87e-6)
    time = np.linspace(14e-6, 16.5e-6, 2501)
    with pytest.raises(MeasureError):
        stage_pump.acquire_kick({"time": time, "zero": np.full(time.size - 1, 0.85)}, 14.87e-6)
    with pytest.raises(MeasureError):
        stage_pump.acquire_kick({"time": time, "zero": np.where(time > 15e-6, np.nan, 0.85)}, 14.87e-6)
    with pytest.raises(KeyError):
        stage_pump.acquire_kick({"time": time}, 14.87e-6)


def test_release_timing_follows_the_logic():
    new, old = stage_pump.release_timing(), stage_pump.release_timing(old=True)
    assert new["t_release"] == pytest.approx(11.37e-6) and new["t_acquire"] == pytest.approx(14.87e-6)
    assert new["t_hi"] - new["t_lo"] == pytest.approx(2.9e-6)
    assert new["t_pump"] == new["t_release"] and old["t_pump"] == old["t_acquire"]
    assert new["t_stop"] > new["t_acquire"] + 1.2e-6


def design_currents(unit=1e-4, points=3):
    return {(high, trim): [unit * stage_pump.calibration.SCALE[high] * stage_pump.calibration.TRIM_WEIGHTS[trim]]
            * points for high in range(4) for trim in range(8)}


def test_code_error_zero_when_every_code_follows_its_design_gain():
    assert stage_pump.code_error(design_currents()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_code_error_one_code_off_by_ten_percent(factor):
    currents = design_currents()
    currents[(3, 7)] = [value * factor for value in currents[(3, 7)]]
    mean = (31 + factor) / 32
    assert stage_pump.code_error(currents) == pytest.approx(100 * abs(factor / mean - 1), rel=1e-9)


@pytest.mark.parametrize("codes", [((3, 7), (0, 0)), ((0, 0), (3, 7))])
def test_code_error_takes_the_worst_code_in_either_order(codes):
    currents = design_currents()
    (high_code, low_code) = codes
    currents[high_code] = [value * 1.04 for value in currents[high_code]]
    currents[low_code] = [value * 0.88 for value in currents[low_code]]
    mean = (30 + 1.04 + 0.88) / 32
    assert stage_pump.code_error(currents) == pytest.approx(100 * (1 - 0.88 / mean), rel=1e-9)


def test_code_error_sees_a_scale_that_stops_following_its_code():
    # band scale 3 carrying scale 1's current, as a mirror out of headroom would
    currents = design_currents()
    for trim in range(8):
        currents[(3, trim)] = [value * 19 / 25 for value in currents[(3, trim)]]
    per_gain = [1.0] * 24 + [19 / 25] * 8
    mean = sum(per_gain) / 32
    assert stage_pump.code_error(currents) == pytest.approx(100 * (1 - 0.76 / mean), rel=1e-9)
    # a factor of two in one code's current reads far above the bar
    doubled = design_currents()
    doubled[(1, 2)] = [2 * value for value in doubled[(1, 2)]]
    assert stage_pump.code_error(doubled) > 90


def test_code_error_worst_point_of_the_three():
    currents = design_currents()
    currents[(2, 4)] = [currents[(2, 4)][0], currents[(2, 4)][1] * 1.2, currents[(2, 4)][2]]
    mean = (31 + 1.2) / 32
    assert stage_pump.code_error(currents) == pytest.approx(100 * (1.2 / mean - 1), rel=1e-9)


@pytest.mark.parametrize("damage", ["empty", "one", "negative", "nan", "code", "bool", "lengths", "shape"])
def test_code_error_missing_or_garbled_fails(damage):
    currents = design_currents()
    if damage == "empty":
        currents = {}
    elif damage == "one":
        currents = {(0, 0): currents[(0, 0)]}
    elif damage == "negative":
        currents[(1, 1)] = [-value for value in currents[(1, 1)]]
    elif damage == "nan":
        currents[(1, 1)] = [float("nan")] * 3
    elif damage == "code":
        currents[(4, 0)] = currents.pop((3, 0))
    elif damage == "bool":
        currents[(True, 0)] = currents.pop((1, 0))
    elif damage == "lengths":
        currents[(2, 2)] = currents[(2, 2)][:2]
    elif damage == "shape":
        currents[(2, 2)] = [[value] for value in currents[(2, 2)]]
    with pytest.raises(MeasureError):
        stage_pump.code_error(currents)
