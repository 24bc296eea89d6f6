import numpy as np
import pytest

from benches import drift
from benches.measure import MeasureError


def test_lock_voltage_known_answer():
    volts = [0.35, 0.85, 1.35]
    freqs = [2.375e9, 2.4e9, 2.425e9]
    assert drift.lock_voltage(volts, freqs, 2.4e9) == pytest.approx(0.85)
    assert drift.lock_voltage(volts, freqs, 2.3875e9) == pytest.approx(0.60)


def test_lock_voltage_continues_past_the_ends():
    volts = [0.35, 0.85, 1.35]
    freqs = [2.375e9, 2.4e9, 2.43e9]
    assert drift.lock_voltage(volts, freqs, 2.37e9) == pytest.approx(0.25)
    assert drift.lock_voltage(volts, freqs, 2.436e9) == pytest.approx(1.45)


def test_lock_voltage_refuses_a_falling_or_garbled_curve():
    with pytest.raises(MeasureError):
        drift.lock_voltage([0.35, 0.85, 1.35], [2.425e9, 2.4e9, 2.375e9], 2.4e9)
    with pytest.raises(MeasureError):
        drift.lock_voltage([0.35], [2.4e9], 2.4e9)
    with pytest.raises(MeasureError):
        drift.band_step(2.4e9, 2.4e9)


def tuning(shift_hz):
    volts = np.linspace(0.4, 1.3, 7)
    return {"v": volts, "f_hz": 2.4e9 + shift_hz + 50e6 * (volts - 0.85)}


def test_cases_follow_the_drift_in_both_directions():
    # the hot curve sits 10 MHz below the cold one, so a part calibrated cold runs 0.2 V higher
    # hot, and one calibrated hot runs 0.2 V lower cold; half a 30 MHz step adds 0.3 V either way
    tables = {-40: {band: tuning(0.0) for band in drift.BANDS},
              125: {band: tuning(-10e6) for band in drift.BANDS}}
    steps = {temp: {band: 30e6 for band in drift.BANDS} for temp in drift.TEMPS}
    found = drift.cases(tables, steps, 0.85)
    assert len(found) == 2 * 2 * len(drift.BANDS)
    for band, cold, hot, sign, target, v_cal, v_run in found:
        assert v_cal == pytest.approx(0.85 + sign * 0.3)
        assert v_run - v_cal == pytest.approx(0.2 if cold < 0 else -0.2)
    offsets = [abs(v_run - 0.85) for *_, v_run in found]
    assert max(offsets) == pytest.approx(0.5)
