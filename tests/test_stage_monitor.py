import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import stage_monitor  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import SimulationError  # noqa: E402
from test_stage_div import SPACING, T_OUT, VDD, chain  # noqa: E402

LATE = {0: 35e-12, 4: -12e-12, 9: 20e-12}

READINGS = """reading point=band03 f_hz=2504100000.0 offset_ps=0 cycles=32 count=400 done_after=32
reading point=band03 f_hz=2504100000.0 offset_ps=6180 cycles=32 count=401 done_after=32
reading point=target f_hz=2400000000.0 offset_ps=0 cycles=32 count=384 done_after=32
reading point=target f_hz=2400000000.0 offset_ps=6180 cycles=32 count=384 done_after=32
"""

TABLE = "status value=2056 cycles=4390\n" + "".join(
    f"entry band={band} count={3300 - 30 * band}\n" for band in range(16))


def reading(f_hz, count, point="p", cycles=32):
    return {"point": point, "f_hz": f_hz, "offset_ps": 0, "cycles": cycles, "count": count,
            "done_after": cycles}


def test_skews_from_known_timing():
    offsets = [k * SPACING + LATE.get(k, 0.0) for k in range(12)]
    skews = stage_monitor.phase_skews(offsets, T_OUT)
    assert skews == pytest.approx([LATE.get(k, 0.0) for k in range(12)], abs=1e-15)


def test_skews_through_the_divider_measurement():
    skews, timing = stage_monitor.divider_skews(chain(errors=LATE), VDD)
    expected = np.array([LATE.get(k, 0.0) for k in range(12)])
    # offsets are taken against P0's own edge, so P0's lateness shows on every other phase
    assert skews == pytest.approx(expected - expected[0], abs=0.5e-12)
    assert timing["phase_error_max_s"] == pytest.approx(47e-12, abs=0.5e-12)


def test_skews_at_twice_the_period_refused():
    offsets = [k * SPACING for k in range(12)]
    with pytest.raises(MeasureError):
        stage_monitor.phase_skews(offsets, 2 * T_OUT)


def test_swapped_phases_refused():
    offsets = [k * SPACING for k in range(12)]
    offsets[3], offsets[4] = offsets[4], offsets[3]
    with pytest.raises(MeasureError):
        stage_monitor.phase_skews(offsets, T_OUT)


@pytest.mark.parametrize("offsets", [[], [k * SPACING for k in range(11)],
                                     [np.nan] + [k * SPACING for k in range(1, 12)]])
def test_missing_or_garbled_offsets_raise(offsets):
    with pytest.raises(MeasureError):
        stage_monitor.phase_skews(offsets, T_OUT)


def test_no_divider_edges_raise():
    data = chain()
    for k in range(12):
        data[f"p{k}"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        stage_monitor.divider_skews(data, VDD)


def test_source_delays_keep_the_differences():
    delays = stage_monitor.source_delays_ns([10e-12, -30e-12, 5e-12] + [0.0] * 9)
    assert min(delays) == 0.0
    assert delays[:3] == pytest.approx([0.040, 0.0, 0.035])


def test_count_lsb():
    assert stage_monitor.count_hz(384, 32) == pytest.approx(2.4e9)
    assert stage_monitor.count_hz(1, 32) == pytest.approx(6.25e6)
    assert stage_monitor.count_hz(3072, 256) == pytest.approx(2.4e9)
    with pytest.raises(MeasureError):
        stage_monitor.count_hz(384, 64)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reading_either_order(order):
    readings = [reading(2.40e9, 385), reading(2.45e9, 390), reading(2.41e9, 386)][::order]
    worst, error = stage_monitor.worst_reading(readings)
    assert worst["f_hz"] == 2.45e9
    assert error == pytest.approx(2.45e9 - 390 * 6.25e6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reading_takes_either_sign(order):
    readings = [reading(2.40e9, 385), reading(2.40e9, 382)][::order]
    assert stage_monitor.worst_reading(readings)[1] == pytest.approx(2 * 6.25e6)


def test_worst_reading_of_nothing_raises():
    with pytest.raises(MeasureError):
        stage_monitor.worst_reading([])


def test_parse_readings():
    readings = stage_monitor.parse_readings(READINGS)
    assert len(readings) == 4
    assert readings[1] == {"point": "band03", "f_hz": 2504.1e6, "offset_ps": 6180, "cycles": 32,
                           "count": 401, "done_after": 32}


@pytest.mark.parametrize("text", [
    "",
    "cocotb ran\n",
    READINGS.replace("count=401 done_after=32", "no done"),
    READINGS.replace("count=384 done_after=32\nreading point=target f_hz=2400000000.0 offset_ps=6180",
                     "count= done_after=32\nreading point=target f_hz=2400000000.0 offset_ps=6180"),
    READINGS.replace("count=400", "count=4x0"),
    READINGS.replace("count=401 done_after=32", "count=401 done_after=33"),
    READINGS.replace("count=400 done_after=32", "count=400 done_after=31"),
])
def test_missing_or_garbled_readings_raise(text):
    with pytest.raises(MeasureError):
        stage_monitor.parse_readings(text)


def test_every_point_at_every_offset():
    readings = stage_monitor.parse_readings(READINGS)
    stage_monitor.expected_points(readings, ["band03", "target"], [0, 6180])
    with pytest.raises(MeasureError):
        stage_monitor.expected_points(readings, ["band03", "target"], [0, 6180, 2361])
    with pytest.raises(MeasureError):
        stage_monitor.expected_points(readings, ["band03", "band04"], [0])


def test_parse_table():
    assert stage_monitor.parse_table(TABLE) == [3300 - 30 * band for band in range(16)]


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("entry band=15 count=2850\n", ""),
    TABLE.replace("entry band=15", "entry band=14"),
    TABLE.replace("count=3000", "count=30x0"),
    TABLE.replace("status value=2056 cycles=4390\n", ""),
    TABLE.replace("status value=2056", "status value=2048"),
    TABLE + "trouble HOLD=0 SEL=0 with the oscillator on\n",
])
def test_short_or_garbled_table_raises(text):
    with pytest.raises(MeasureError):
        stage_monitor.parse_table(text)


@pytest.mark.parametrize("order", [1, -1])
def test_table_error_either_order(order):
    bands = np.linspace(2.6e9, 2.2e9, 16)
    table = [round(f * 256 / 2e8) for f in bands]
    table[5] += 3
    table[11] -= 2
    errors = stage_monitor.table_errors(table[::order], list(bands[::order]))
    assert max(errors) == pytest.approx(abs(table[5] * 2e8 / 256 - bands[5]))
    assert int(np.argmax(errors)) == (5 if order == 1 else 10)


def test_table_error_lsb():
    errors = stage_monitor.table_errors([3072] * 16, [2.4e9 + 781.25e3] + [2.4e9] * 15)
    assert errors[0] == pytest.approx(781.25e3)
    assert max(errors[1:]) == 0.0


@pytest.mark.parametrize("table, bands", [([3072] * 15, [2.4e9] * 16), ([3072] * 16, [2.4e9] * 15)])
def test_short_table_raises(table, bands):
    with pytest.raises(MeasureError):
        stage_monitor.table_errors(table, bands)


HEADER = "* tt_27C_1v80\n.param MC_MM_SWITCH={}\n.param MC_PR_SWITCH=0\n"


def test_sample_from_seed_and_header():
    assert stage_monitor.is_sample({"SIGNOFF_SEED": "3"}, HEADER.format(1))
    assert not stage_monitor.is_sample({"SIGNOFF_SEED": ""}, HEADER.format(0))
    assert not stage_monitor.is_sample({}, HEADER.format(0))


@pytest.mark.parametrize("environ, header", [({"SIGNOFF_SEED": "3"}, HEADER.format(0)),
                                             ({"SIGNOFF_SEED": ""}, HEADER.format(1)),
                                             ({"SIGNOFF_SEED": "3"}, "* tt_27C_1v80\n")])
def test_sample_disagreement_raises(environ, header):
    with pytest.raises(MeasureError):
        stage_monitor.is_sample(environ, header)


def test_grid_spans_the_bank_at_quarter_counts():
    counts = np.array(stage_monitor.GRID_HZ) * 32 / 2e8
    assert counts[0] * 6.25e6 < 2.09e9 and counts[-1] * 6.25e6 > 2.74e9
    assert sorted(set(np.round(counts % 1, 6))) == [0.0, 0.25, 0.5, 0.75]


def test_monitor_reads_known_frequencies(tmp_path):
    corner = SimpleNamespace(workdir=tmp_path, cpu_seconds={})
    points = [("target", 2.4e9), ("high", 2.5e9), ("low", 2.25e9)]
    readings = stage_monitor.read_monitor(corner, points, np.zeros(12), offsets=(1234, 4170))
    counts = {(item["point"], item["offset_ps"]): item["count"] for item in readings}
    assert counts == {("target", 1234): 384, ("target", 4170): 384, ("high", 1234): 400,
                      ("high", 4170): 400, ("low", 1234): 360, ("low", 4170): 360}
    assert {item["done_after"] for item in readings} == {32}


def test_skews_reach_the_phase_source(tmp_path):
    corner = SimpleNamespace(workdir=tmp_path, cpu_seconds={})
    points = [("even", 2.45e9)]
    even = stage_monitor.read_monitor(corner, points, np.zeros(12))
    skewed = stage_monitor.read_monitor(corner, points, np.r_[np.zeros(6), np.full(6, 400e-12)])
    assert {item["count"] for item in even} == {392}
    assert {item["count"] for item in skewed} == {391, 392, 393}


def test_broken_rtl_raises(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    for path in (ROOT / "rtl").glob("*.sv"):
        (tmp_path / "rtl" / path.name).write_text(path.read_text())
    monitor = tmp_path / "rtl" / "monitor.sv"
    monitor.write_text(monitor.read_text().replace("endmodule", "endmodul"))
    monkeypatch.setattr(stage_monitor, "ROOT", tmp_path)
    corner = SimpleNamespace(workdir=tmp_path / "run", cpu_seconds={})
    corner.workdir.mkdir()
    with pytest.raises(SimulationError):
        stage_monitor.read_monitor(corner, [("target", 2.4e9)], np.zeros(12), offsets=(1234,))
