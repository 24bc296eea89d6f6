import pytest

from model import calibration


def table(first=2.62e9, step=-30e6):
    return {band: first + band * step for band in range(16)}


def test_count_known_answer():
    assert calibration.count(2.4e9, 32) == 384
    assert calibration.count(2.4e9, 256) == 3072
    with pytest.raises(ValueError):
        calibration.count(float("nan"), 32)
    with pytest.raises(ValueError):
        calibration.count(-1.0, 32)


@pytest.mark.parametrize("target_band", range(16))
def test_band_search_finds_each_band(target_band):
    freqs = table()
    assert calibration.band_search(freqs, freqs[target_band] + 1e6) == target_band
    assert calibration.band_search(freqs, freqs[target_band] - 1e6) == target_band


def test_band_search_picks_the_nearer_of_the_pair():
    freqs = table()
    between = 0.5 * (freqs[8] + freqs[9])
    assert calibration.band_search(freqs, between + 5e6) == 8
    assert calibration.band_search(freqs, between - 5e6) == 9


def test_band_search_ends():
    freqs = table()
    assert calibration.band_search(freqs, 3.0e9) == 0
    assert calibration.band_search(freqs, 1.0e9) == 15


def test_band_search_visits_few_bands():
    freqs = table()
    asked = set()

    class Watch(dict):
        def __missing__(self, band):
            asked.add(band)
            return freqs[band]
    calibration.band_search(Watch(), 2.401e9)
    assert len(asked) <= 6


def test_trim_moves_the_right_way():
    code_steep, _ = calibration.trim(2.38e9, 2.44e9, 8)
    code_flat, _ = calibration.trim(2.39e9, 2.43e9, 8)
    assert code_flat > code_steep


def test_trim_saturates_at_both_ends():
    assert calibration.trim(2.30e9, 2.50e9, 8) == (0, True)
    assert calibration.trim(2.399e9, 2.401e9, 8)[1] is True
    assert calibration.trim(2.399e9, 2.401e9, 8)[0] == 7
