import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cpu_table, ngrun  # noqa: E402


def test_own_cells_leaves_out_a_netlist_s_blocks():
    every = ngrun.subckt_names(ngrun.own_cells())
    assert {"osc_core", "coil", "bias", "div12", "div12_flop"} <= every
    fewer = ngrun.subckt_names(ngrun.own_cells(["OSC_CORE"]))
    assert "osc_core" not in fewer
    assert {"coil", "bias", "div12"} <= fewer
    assert "pll" not in every


def test_a_block_file_leaves_whole():
    fewer = ngrun.subckt_names(ngrun.own_cells(["div12"]))
    assert not {"div12", "div12_flop", "div12_phase"} & fewer


def test_printed_reads_the_last_value_and_skips_prose():
    text = "gain = 2\nnote: gain of 3\ngain = 4.5e-3\n"
    assert ngrun.printed(text) == {"gain": 4.5e-3}


def test_printed_refuses_a_garbled_number():
    with pytest.raises(ValueError):
        ngrun.printed("gain = 1.2.3\n")


def test_with_temperature_sets_the_one_temp_line():
    header = "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n"
    changed = ngrun.with_temperature(header, -40)
    assert ".temp -40" in changed and ".temp 27" not in changed
    assert ".param vdd=1.8" in changed


def test_with_temperature_refuses_a_header_without_one():
    with pytest.raises(ngrun.SimulationError):
        ngrun.with_temperature("* tt\n.param vdd=1.8\n", 125)
    with pytest.raises(ngrun.SimulationError):
        ngrun.with_temperature(".temp 27\n.temp 30\n", 125)


def test_klu_for_transients_and_not_for_noise(tmp_path):
    corner = ngrun.Corner("tt_27C_1v80", tmp_path)
    transient = corner.compose("title\nv1 a 0 1\n.tran 1p 1n\n.end\n")
    assert ".options klu" in transient
    noise = corner.compose("title\nv1 a 0 dc 0 ac 1\n.noise v(a) v1 dec 10 1 1e6\n.end\n")
    assert ".options klu" not in noise
    control = corner.compose("title\n.control\nnoise v(a) v1 dec 10 1 1e6\n.endc\n.end\n")
    assert ".options klu" not in control


def test_report_cpu_prints_one_parsable_line_a_deck(capsys):
    class Runs:
        cpu_seconds = {"osc_band00": 12.5, "fit_pump_lo": 80.0}

    ngrun.Corner.report_cpu(Runs(), "t125_")
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["cpu t125_osc_band00 12.5 s", "cpu t125_fit_pump_lo 80.0 s"]
    assert cpu_table.bench_seconds("\n".join(lines)) == pytest.approx(92.5)


def test_nominal_corner_takes_the_kits_typical_res_and_cap_files():
    header = ngrun.corner_header("tt_27C_1v80")
    assert "rescap/res_typical__cap_typical.spice" in header
    assert "rescap/res_typical__cap_typical__lin.spice" in header
    assert "rescap/res_high__cap_high.spice" in ngrun.corner_header("ss_125C_1v71")


def test_a_missing_res_and_cap_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngrun, "COMBINED", tmp_path)
    with pytest.raises(ngrun.SimulationError, match="no such file"):
        ngrun.corner_header("tt_27C_1v80")


def test_with_core_puts_the_extracted_core_in_place_of_the_schematic(tmp_path):
    corner = ngrun.Corner("tt_27C_1v80", tmp_path / "run")
    core = tmp_path / "core.spice"
    core.write_text(".subckt osc_core TP TN\nc1 TP TN 1f\n.ends\n")
    ngrun.with_core(corner, core)
    text = Path(corner.netlist).read_text()
    assert text.lower().count(".subckt osc_core") == 1
    assert "c1 TP TN 1f" in text
    assert "coil" in ngrun.subckt_names(text)


def test_with_core_refuses_a_netlist_without_the_core(tmp_path):
    corner = ngrun.Corner("tt_27C_1v80", tmp_path / "run")
    other = tmp_path / "other.spice"
    other.write_text("* osc_core named only in a comment\n.subckt coil A B\n.ends\n")
    with pytest.raises(ngrun.SimulationError):
        ngrun.with_core(corner, other)
    with pytest.raises(FileNotFoundError):
        ngrun.with_core(corner, tmp_path / "missing.spice")
