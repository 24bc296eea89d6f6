import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bank_steps  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

UNIT = 45e-15
BASE = 2.0e-12


def bank(weights, base=BASE, unit=UNIT, inductance=1.9e-9):
    """Frequencies and capacitances of a bank whose bits weigh the given units."""
    codes = np.arange(16)
    added = np.array([sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes])
    caps = base + added * unit
    return 1 / (2 * np.pi * np.sqrt(inductance * caps)), caps


def test_a_binary_bank_has_ratio_one_and_no_departure():
    freqs, caps = bank([1, 2, 4, 8])
    steps, ideal, ratios = bank_steps.step_table(freqs)
    assert np.allclose(ratios, 1.0, atol=1e-9)
    departures, unit = bank_steps.unit_departures(caps)
    assert np.allclose(departures, 0.0, atol=1e-9) and unit == pytest.approx(UNIT)
    assert steps[0] > steps[-1] > 0


def test_a_heavy_top_bit_shows_at_the_mid_code_and_in_units():
    freqs, caps = bank([1, 2, 4, 8.8])
    table, summary = bank_steps.report(freqs, caps)
    _, _, ratios = bank_steps.step_table(freqs)
    assert int(np.argmax(ratios)) + 1 == 8
    departures, unit = bank_steps.unit_departures(caps)
    # 15.8 units in all, so a unit is 15.8/15 of the true one and code 8 reads 8.8 * 15 / 15.8
    assert departures[8] == pytest.approx(8.8 * 15 / 15.8 - 8, rel=1e-6)
    assert summary["departure_max_units"] == pytest.approx(abs(departures).max())
    assert "| 8 |" in table


def test_a_light_bit_reads_below_its_code_either_way_round():
    _, light = bank([0.9, 2, 4, 8])
    _, heavy = bank([1.1, 2, 4, 8])
    low, _ = bank_steps.unit_departures(light)
    high, _ = bank_steps.unit_departures(heavy)
    assert low[1] < 0 < high[1]


def test_garbled_or_short_inputs_fail():
    freqs, caps = bank([1, 2, 4, 8])
    with pytest.raises(MeasureError):
        bank_steps.step_table(freqs[:15])
    with pytest.raises(MeasureError):
        bank_steps.step_table(freqs[::-1])
    with pytest.raises(MeasureError):
        bank_steps.unit_departures(np.where(np.arange(16) == 3, np.nan, caps))
    with pytest.raises(MeasureError):
        bank_steps.unit_departures(caps[::-1])
