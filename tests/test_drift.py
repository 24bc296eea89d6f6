import math

import pytest

from benches import drift


def test_lock_voltage_known_answer():
    volts = [0.35, 0.85, 1.35]
    freqs = [2.375e9, 2.4e9, 2.425e9]
    assert drift.lock_voltage(volts, freqs) == pytest.approx(0.85)
    assert drift.lock_voltage(volts, freqs, 2.3875e9) == pytest.approx(0.60)


def test_lock_voltage_falling_curve_and_outside():
    volts = [0.35, 0.85, 1.35]
    assert drift.lock_voltage(volts, [2.425e9, 2.4e9, 2.375e9], 2.4125e9) == pytest.approx(0.60)
    assert math.isnan(drift.lock_voltage(volts, [2.30e9, 2.32e9, 2.34e9]))
