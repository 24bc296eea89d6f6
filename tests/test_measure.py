import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError


def square(freq, stop, step=1e-12, delay=0.0, high=1.8):
    time = np.arange(0, stop, step)
    return time, high * (np.sin(2 * np.pi * freq * (time - delay)) > 0)


def test_crossings_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 10e-9, 10001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e8 * (time - 1e-9))
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([1e-9], abs=1e-13)
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([6e-9], abs=1e-13)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.9, "both")


def test_crossings_interpolate_inside_a_step():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([1.25])


def test_frequency_known_answer():
    time, value = square(2.4e9, 20e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(2.4e9, rel=1e-4)
    assert measure.frequency(edges, 5e-9, 15e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_differential_crossings_sign():
    time = np.linspace(0, 2e-9, 20001)
    positive = 1.8 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    negative = 1.8 - 0.5 * np.sin(2 * np.pi * 1e9 * time)
    rises = measure.differential_crossings(time, positive, negative)
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    falls = measure.differential_crossings(time, negative, positive)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_pair_edges_sign_and_size():
    feedback = np.arange(10) * 10e-9
    late = feedback + 20e-12
    early = feedback - 7e-12
    assert measure.pair_edges(late, feedback) == pytest.approx(np.full(10, 20e-12))
    assert measure.pair_edges(early, feedback) == pytest.approx(np.full(10, -7e-12))


def test_settled_error_uses_the_tail():
    errors = np.concatenate([np.linspace(20, 1, 50), np.full(19, 0.2), [1.1]]) * 1e-12
    assert measure.settled_error(errors, 20) == pytest.approx(0.9e-12)
    with pytest.raises(MeasureError):
        measure.settled_error(errors[:10], 20)


def test_band_overlap_worst_in_either_order():
    spans = [(2.30, 2.36), (2.33, 2.39), (2.38, 2.44)]
    # overlaps 0.03 / 0.06 = 50 % and 0.01 / 0.06 = 16.7 %
    assert measure.band_overlap(spans) == pytest.approx(100 / 6, rel=1e-6)
    assert measure.band_overlap(spans[::-1]) == pytest.approx(100 / 6, rel=1e-6)
    assert measure.band_overlap([(2.30, 2.36), (2.37, 2.43)]) == pytest.approx(-100 / 6, rel=1e-6)


def test_band_overlap_narrower_span():
    assert measure.band_overlap([(0.0, 10.0), (8.0, 12.0)]) == pytest.approx(50.0)
    assert measure.band_overlap([(8.0, 12.0), (0.0, 10.0)]) == pytest.approx(50.0)


def test_mean_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert measure.mean_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(5.4e-3)
    assert measure.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(3.6e-3, rel=1e-2)


def test_read_wrdata_both_layouts(tmp_path):
    paired = tmp_path / "paired.txt"
    paired.write_text("0 1 0 2\n1 3 1 4\n")
    single = tmp_path / "single.txt"
    single.write_text("0 1 2\n1 3 4\n")
    for path in (paired, single):
        data = measure.read_wrdata(path, ["a", "b"])
        assert list(data["a"]) == [1, 3]
        assert list(data["b"]) == [2, 4]


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(bad, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 2 3 4\n1 1 2 3 4\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, ["a", "b"])


def test_crossings_reject_nan():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)


def test_rise_time_known_ramp_and_not_the_fall():
    # 100 ps rising ramps and 300 ps falling ramps, 0 to 1 V, every 2 ns
    time, value = [0.0], [0.0]
    for start in np.arange(0.5e-9, 8e-9, 2e-9):
        time += [start, start + 100e-12, start + 1e-9, start + 1.3e-9]
        value += [0.0, 1.0, 1.0, 0.0]
    time, value = np.array(time), np.array(value)
    assert measure.rise_time(time, value, 0.1, 0.9) == pytest.approx(80e-12, rel=1e-6)
    assert measure.rise_time(time, 1.0 - value, 0.1, 0.9) == pytest.approx(240e-12, rel=1e-6)


def test_rise_time_needs_a_whole_edge():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.rise_time(time, np.linspace(0, 0.5, 11), 0.1, 0.9)
    with pytest.raises(MeasureError):
        measure.rise_time(time, np.linspace(0, 1, 11), 0.9, 0.1)


def test_thinned_keeps_the_corners_of_a_polyline():
    corners_x = np.array([0.0, 1.0, 1.2, 3.0, 3.5, 5.0])
    corners_y = np.array([0.0, 0.0, 1.8, 1.8, 0.2, 0.2])
    x = np.linspace(0.0, 5.0, 5001)
    y = np.interp(x, corners_x, corners_y)
    kept = measure.thinned(x, y, 1e-6)
    assert x[kept] == pytest.approx(corners_x, abs=1e-12)
    forced = measure.thinned(x, y, 1e-6, keep=[2500])
    assert sorted(set(x[forced])) == pytest.approx(sorted(set(corners_x) | {2.5}), abs=1e-12)


def test_thinned_stays_within_its_tolerance():
    x = np.linspace(0.0, 1.0, 2001)
    y = np.sin(7 * x) + 0.01 * np.sin(300 * x)
    for tolerance in (1e-2, 1e-3):
        kept = measure.thinned(x, y, tolerance)
        assert np.max(np.abs(np.interp(x, x[kept], y[kept]) - y)) <= tolerance
    assert measure.thinned(x, y, 1e-3).size > measure.thinned(x, y, 1e-2).size


@pytest.mark.parametrize("x, y, tolerance", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 0.0], 1e-3),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 1e-3),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1e-3),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.0),
])
def test_thinned_refuses_garbled_input(x, y, tolerance):
    with pytest.raises(MeasureError):
        measure.thinned(x, y, tolerance)
