import numpy as np
import pytest

from benches import corner, stage_loop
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
