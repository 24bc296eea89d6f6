import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cpu_table  # noqa: E402


def test_sums_the_cpu_lines():
    text = "band = 3\ncpu div 41.3 s\ncpu pump 60.4 s\nnoise\ncpu hold 8 s\n"
    assert cpu_table.bench_seconds(text) == pytest.approx(109.7)


@pytest.mark.parametrize("text", ["band = 3\n", "cpu div 4x s\n", "cpu div 41.3\n"])
def test_missing_or_garbled_cpu_lines_fail(text):
    with pytest.raises(ValueError):
        cpu_table.bench_seconds(text)


def test_table_per_bench_and_corner(tmp_path):
    for bench, corner, seconds in (("loop", "tt_27C_1v80", 100), ("loop", "ss_125C_1v71", 300),
                                   ("osc", "tt_27C_1v80", 20)):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cpu run {seconds} s\n")
    table = cpu_table.collect([tmp_path])
    assert table["loop"] == {"tt_27C_1v80": 100, "ss_125C_1v71": 300}
    text = cpu_table.markdown(table)
    assert "| `loop` | 100 | 300 |" in text and "| 400 |" in text
    assert "420 (7 CPU-minutes)" in text


@pytest.mark.parametrize("name", ["xx_0C_0v00", "xx_0C_0v00_vdd_1.71"])
def test_unknown_corner_fails(tmp_path, name):
    folder = tmp_path / "loop" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu run 1 s\n")
    with pytest.raises(ValueError):
        cpu_table.collect([tmp_path])


def test_samples_summed_in_their_own_row(tmp_path):
    for corner, seconds in (("tt_27C_1v80", 90), ("tt_27C_1v80_sample_1", 25),
                            ("tt_27C_1v80_sample_2", 27), ("ss_125C_1v71_sample_1", 30)):
        folder = tmp_path / "spec" / "monitor" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cpu div {seconds} s\n")
    table = cpu_table.collect([tmp_path])
    assert table["monitor"] == {"tt_27C_1v80": 90}
    assert table["monitor samples"] == {"tt_27C_1v80": 52, "ss_125C_1v71": 30}


def test_unknown_corner_of_a_sample_fails(tmp_path):
    folder = tmp_path / "monitor" / "xx_0C_0v00_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu run 1 s\n")
    with pytest.raises(ValueError):
        cpu_table.collect([tmp_path])


def test_runs_with_a_setting_in_their_own_row(tmp_path):
    for corner, seconds in (("ss_m40C_1v89", 500), ("ss_m40C_1v89_vdd_1.71", 700),
                            ("tt_27C_1v80_temp_-40_vdd_1.71", 40)):
        folder = tmp_path / "spec" / "gain" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cpu osc {seconds} s\n")
    table = cpu_table.collect([tmp_path])
    assert table["gain"] == {"ss_m40C_1v89": 500}
    assert table["gain at vdd 1.71"] == {"ss_m40C_1v89": 700}
    assert table["gain at temp -40, vdd 1.71"] == {"tt_27C_1v80": 40}

