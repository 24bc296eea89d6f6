import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_bias  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402

TIME = np.linspace(0, 3e-6, 3001)
LEVELS = {"vb_var0": 1.0194, "vb_var1": 1.4518, "vb_var2": 1.7689, "vb_temp": 0.8902, "nbias": 0.9485}
TAUS = {"vb_var0": 120e-9, "vb_var1": 90e-9, "vb_var2": 60e-9, "vb_temp": 150e-9, "nbias": 10e-9}


def rising(final, tau, start=0.0):
    """From zero towards final with one time constant; within 5 mV from tau*ln(final/5 mV)."""
    return final * (1 - np.exp(-(TIME - start).clip(min=0) / tau))


def expected(final, tau):
    return tau * np.log(final / stage_bias.BAND_V)


def test_settle_time_of_a_known_exponential():
    for final, tau in ((1.0194, 120e-9), (0.73, 80e-9)):
        assert stage_bias.settle_time(TIME, rising(final, tau), final) == pytest.approx(expected(final, tau), rel=1e-4)
    # from above, with an overshoot that decays
    value = 0.89 + 0.5 * np.exp(-TIME / 100e-9)
    assert stage_bias.settle_time(TIME, value, 0.89) == pytest.approx(100e-9 * np.log(0.5 / 5e-3), rel=1e-4)


def test_settle_time_takes_the_last_excursion():
    value = rising(1.0, 50e-9)
    value[(TIME > 1.5e-6) & (TIME < 1.6e-6)] += 0.02
    settled = stage_bias.settle_time(TIME, value, 1.0)
    assert 1.6e-6 - 1e-9 <= settled <= 1.6e-6 + 1e-9


def test_a_wave_inside_the_band_throughout_settles_at_the_start():
    assert stage_bias.settle_time(TIME, np.full(TIME.size, 0.9481), 0.9485) == 0.0


def test_a_wave_that_never_settles_fails():
    with pytest.raises(MeasureError, match="end of the run"):
        stage_bias.settle_time(TIME, rising(1.0194, 3e-6), 1.0194)
    # settled, then off by 6 mV at the end
    value = rising(1.0, 50e-9)
    value[-1] += 6e-3
    with pytest.raises(MeasureError, match="end of the run"):
        stage_bias.settle_time(TIME, value, 1.0)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        stage_bias.settle_time(TIME, rising(1.0, 50e-9)[:-1], 1.0)
    bad = rising(1.0, 50e-9)
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        stage_bias.settle_time(TIME, bad, 1.0)
    with pytest.raises(MeasureError, match="non-finite"):
        stage_bias.settle_time(TIME, rising(1.0, 50e-9), float("nan"))
    with pytest.raises(MeasureError, match="monotonic"):
        stage_bias.settle_time(TIME[::-1], rising(1.0, 50e-9), 1.0)
    with pytest.raises(MeasureError):
        stage_bias.settle_time([0.0], [1.0], 1.0)


def test_slowest_picks_the_worst_in_either_order():
    fast = {"vb_var0": 0.6e-6, "vb_var1": 0.4e-6, "vb_var2": 0.3e-6, "vb_temp": 0.9e-6, "nbias": 2e-6}
    for order in (list(fast.items()), list(reversed(fast.items()))):
        # nbias is slower still, but information only
        assert stage_bias.slowest(dict(order)) == ("vb_temp", 0.9e-6)
    swapped = dict(fast, vb_var0=0.95e-6)
    for order in (list(swapped.items()), list(reversed(swapped.items()))):
        assert stage_bias.slowest(dict(order)) == ("vb_var0", 0.95e-6)
    with pytest.raises(MeasureError, match="vb_temp"):
        stage_bias.slowest({"vb_var0": 1e-7, "vb_var1": 1e-7, "vb_var2": 1e-7})


def test_levels_and_corner_need_their_lines():
    log = "".join(f"op_{node} = {value:.6e}\n" for node, value in LEVELS.items()) + "vb_temp_corner_hz = 2.2e4\n"
    assert stage_bias.levels(log) == pytest.approx(LEVELS)
    assert stage_bias.filter_corner(log) == pytest.approx(2.2e4)
    with pytest.raises(MeasureError, match="vb_temp"):
        stage_bias.levels(log.replace("op_vb_temp", "op_other"))
    with pytest.raises(MeasureError, match="corner"):
        stage_bias.filter_corner(log.replace("vb_temp_corner_hz", "other"))


def test_density_reads_a_log_interpolated_spectrum(tmp_path):
    freq = np.logspace(4, 7, 61)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([freq, 1e-6 * (1e4 / freq) ** 0.5]))
    assert stage_bias.density_at(path, 1e5) == pytest.approx(1e-6 * 0.1 ** 0.5, rel=1e-6)
    assert stage_bias.density_at(path, 3.3e5) == pytest.approx(1e-6 * (1e4 / 3.3e5) ** 0.5, rel=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        stage_bias.density_at(path, 2e7)
    with pytest.raises(MeasureError, match="no such"):
        stage_bias.density_at(tmp_path / "missing.txt", 1e5)
    path.write_text("1e4 oops\n1e5 2\n")
    with pytest.raises(MeasureError):
        stage_bias.density_at(path, 5e4)


class FakeCorner:
    """Writes what a run of the bias deck would leave: the operating point in the log, the waves,
    and for the noise deck a spectrum a node."""

    def __init__(self, workdir, name="tt_27C_1v80", fail=None, taus=TAUS):
        self.workdir = Path(workdir)
        self.name = name
        self.fail = fail
        self.taus = taus
        self.cpu_seconds = {}
        self.decks = []

    report_cpu = Corner.report_cpu

    def run(self, deck, name, params=None, extra=""):
        self.decks.append((name, deck, extra))
        self.cpu_seconds[name] = 1.0
        if self.fail == "simulation":
            raise SimulationError(f"{name}: ngspice failed (exit 1)")
        if name == "bias_noise":
            freq = np.logspace(4, 7, 61)
            for node in stage_bias.JUDGED:
                np.savetxt(self.workdir / f"noise_{node}.txt", np.column_stack([freq, 1e-7 * 1e5 / freq]))
            return ""
        rows = np.column_stack([column for node in stage_bias.NODES
                                for column in (TIME, rising(LEVELS[node], self.taus[node]))])
        if self.fail == "no_wave":
            pass
        elif self.fail == "garbled":
            (self.workdir / stage_bias.WAVE_FILE).write_text("0 1 0 oops\n")
        else:
            np.savetxt(self.workdir / stage_bias.WAVE_FILE, rows)
        log = "".join(f"op_{node} = {value:.6e}\n" for node, value in LEVELS.items())
        return log + "vb_temp_corner_hz = 2.236e4\n"


def test_run_takes_the_slowest_tap_or_vb_temp(tmp_path):
    corner = FakeCorner(tmp_path)
    result = stage_bias.run(corner)
    assert [name for name, _, _ in corner.decks] == ["bias", "bias_noise"]
    assert "Inoisein" in corner.decks[1][2] and "noise v(vb_temp)" in corner.decks[1][1]
    assert result["worst"] == "vb_temp"
    assert result["worst_s"] == pytest.approx(expected(LEVELS["vb_temp"], TAUS["vb_temp"]), rel=1e-3)
    names = dict(stage_bias.summary(result))
    assert names["bias_settle_us"] == pytest.approx(result["worst_s"] * 1e6)
    assert names["settle_nbias_us"] == pytest.approx(expected(LEVELS["nbias"], TAUS["nbias"]) * 1e6, rel=1e-3)
    assert names["vb_temp_noise_100k_nv"] == pytest.approx(100.0, rel=1e-6)
    assert names["vb_var0_noise_1m_nv"] == pytest.approx(10.0, rel=1e-6)
    assert names["vb_temp_corner_khz"] == pytest.approx(22.36)


def test_run_elsewhere_than_tt_skips_the_noise(tmp_path):
    corner = FakeCorner(tmp_path, name="ss_125C_1v71", taus=dict(TAUS, vb_var1=200e-9))
    result = stage_bias.run(corner)
    assert [name for name, _, _ in corner.decks] == ["bias"]
    assert result["worst"] == "vb_var1" and not result["noise"]
    assert not any("noise" in name for name, _ in stage_bias.summary(result))


@pytest.mark.parametrize("fail", ["no_wave", "garbled"])
def test_run_fails_on_a_missing_or_garbled_wave(tmp_path, fail):
    with pytest.raises(MeasureError):
        stage_bias.run(FakeCorner(tmp_path, fail=fail))


def test_main_exits_non_zero_when_a_node_never_settles(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stage_bias, "Corner", lambda name, workdir: FakeCorner(
        tmp_path, name="ss_125C_1v71", taus=dict(TAUS, vb_var0=3e-6)))
    assert stage_bias.main(["--corner", "ss_125C_1v71"]) == 1
    captured = capsys.readouterr()
    assert "end of the run" in captured.err and "cpu bias 1.0 s" in captured.err
    assert "bias_settle_us" not in captured.out


def test_main_prints_name_number_lines(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stage_bias, "Corner", lambda name, workdir: FakeCorner(tmp_path, name="ff_125C_1v71"))
    assert stage_bias.main(["--corner", "ff_125C_1v71"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(" = " in line for line in lines)
    assert any(line.startswith("bias_settle_us = ") for line in lines)
