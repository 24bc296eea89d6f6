import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_start  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402

STEP = 1 / (2.4e9 * 50)
FREQ = np.linspace(1.6e9, 3.2e9, 561)
DECK = "title\nR1 a 0 1\n.control\nop\n.endc\n.end\n"
CORE = (Path(__file__).resolve().parent.parent / "spice" / "osc_core.sp").read_text()


def admittance(rp, gm, inductance=2e-9, capacitance=2.2e-12):
    omega = 2 * np.pi * FREQ
    return 1 / rp - gm / 2 + 1j * (omega * capacitance - 1 / (omega * inductance))


def envelope_wave(tau, final=0.9, start=1e-3, stop=16e-9):
    time = np.arange(0, stop, STEP)
    envelope = final / (1 + (final / start - 1) * np.exp(-time / tau))
    diff = envelope * np.cos(2 * np.pi * 2.4e9 * time)
    expected = tau * np.log((final / start - 1) / (1 / 0.9 - 1))
    return time, 1.8 + diff / 2, 1.8 - diff / 2, expected


class FakeCorner:
    """Writes the files a run of the start-up deck would leave, one block a point."""

    def __init__(self, workdir, points, vdd=1.8, fail=None):
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.points = points
        self.fail = fail
        self.cpu_seconds = {}
        self.decks = []
        self.netlist = Path(__file__).resolve().parent.parent / "spice" / "osc_core.sp"

    report_cpu = Corner.report_cpu

    def run(self, deck, name, params=None):
        self.decks.append(deck)
        if self.fail == "simulation":
            raise SimulationError(f"{name}: ngspice failed (exit 1)")
        ac_rows, wave_rows, log = [], [], []
        for rp, gm, tau in self.points:
            value = admittance(rp, gm)
            ac_rows.append(np.column_stack([FREQ, value.real, FREQ, value.imag]))
            time, positive, negative, _ = envelope_wave(tau)
            wave_rows.append(np.column_stack([time, positive, time, negative]))
            log += [f"gm_pairp = {gm:.6e}", f"gm_pairn = {gm:.6e}"]
        if self.fail != "no_ac":
            np.savetxt(self.workdir / stage_start.AC_FILE, np.vstack(ac_rows))
        if self.fail == "garbled":
            (self.workdir / stage_start.WAVE_FILE).write_text("0 1.8 0 oops\n")
        elif self.fail == "no_kick":
            time, positive, negative, _ = envelope_wave(self.points[0][2])
            rows = [np.column_stack([time, positive, time, negative]) for _ in self.points]
            rows[0][0, 1] = rows[0][0, 3] = 1.8
            np.savetxt(self.workdir / stage_start.WAVE_FILE, np.vstack(rows))
        elif self.fail == "short":
            np.savetxt(self.workdir / stage_start.WAVE_FILE, wave_rows[0])
        else:
            np.savetxt(self.workdir / stage_start.WAVE_FILE, np.vstack(wave_rows))
        self.cpu_seconds[name] = 1.0
        return "\n".join(log) + "\n"


def test_control_steps_every_band_and_level_from_its_own_operating_point():
    block = stage_start.control([3, 9], [0.5004, 1.2006], CORE, tstop=15e-9)
    lines = block.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "foreach code 3 9" in lines
    assert "  foreach level 0.5004 1.2006" in lines
    order = [lines.index(line) for line in ("  alterparam band = $code", "    alterparam vctrlset = $level",
                                            "    reset", "    op", "    tran 2p 15n 0 8.3p")]
    assert order == sorted(order)
    assert "    let gm_pairp = gm_pairp + @m.xosc.xmpairp.msky130_fd_pr__nfet_01v8[gm]" in lines
    assert "    let gm_pairn = gm_pairn + @m.xosc.xmpairn.msky130_fd_pr__nfet_01v8[gm]" in lines
    with pytest.raises(MeasureError):
        stage_start.control([], [0.5], CORE)


def test_with_control_needs_exactly_one_block():
    swapped = stage_start.with_control(DECK, ".control\nrun\n.endc")
    assert "run" in swapped and "\nop\n" not in swapped and swapped.endswith(".end\n")
    with pytest.raises(MeasureError, match="0 control blocks"):
        stage_start.with_control("title\n.end\n", ".control\n.endc")
    with pytest.raises(MeasureError, match="2 control blocks"):
        stage_start.with_control(DECK + DECK, ".control\n.endc")


def test_transconductances_average_the_pair_and_count_the_points():
    log = "gm_pairp = 2.0e-02\ngm_pairn = 3.0e-02\ngm_pairp = 1.0e-02\ngm_pairn = 1.0e-02\n"
    assert stage_start.transconductances(log, 2) == pytest.approx([0.025, 0.01])
    with pytest.raises(MeasureError, match="expected 3"):
        stage_start.transconductances(log, 3)
    with pytest.raises(MeasureError, match="negative"):
        stage_start.transconductances("gm_pairp = 0\ngm_pairn = -1e-3\n", 1)


def test_slowest_and_weakest_in_either_order():
    fast = {"band": 2, "start_s": 3e-9, "gm_rp_half": 2.1}
    slow = {"band": 7, "start_s": 6e-9, "gm_rp_half": 3.4}
    for points in ([fast, slow], [slow, fast]):
        assert stage_start.slowest(points)["band"] == 7
        assert stage_start.weakest(points)["band"] == 2
    with pytest.raises(MeasureError):
        stage_start.slowest([])
    with pytest.raises(MeasureError):
        stage_start.weakest([])


def test_run_finds_the_slowest_start_and_the_least_loop_gain(tmp_path):
    points = [(300.0, 0.020, 0.6e-9), (250.0, 0.021, 0.9e-9),
              (200.0, 0.022, 0.5e-9), (280.0, 0.020, 0.7e-9)]
    corner = FakeCorner(tmp_path, points)
    result = stage_start.run(corner, bands=[3, 9])
    assert "alterparam vctrlset" in corner.decks[0] and "tran 2p 16n" in corner.decks[0]

    slow, weak = result["slowest"], result["weakest"]
    assert (slow["band"], slow["level"]) == (3, "hi")
    assert slow["vctrl_v"] == pytest.approx(0.667 * 1.8)
    assert slow["start_s"] == pytest.approx(envelope_wave(0.9e-9)[3], abs=1 / 2.4e9)
    assert (weak["band"], weak["level"]) == (9, "lo")
    assert weak["gm_rp_half"] == pytest.approx(200.0 * 0.022 / 2, rel=1e-6)
    assert weak["rp_ohm"] == pytest.approx(200.0, rel=1e-6)

    names = dict(stage_start.summary(result))
    assert names["start_ns"] == pytest.approx(slow["start_s"] * 1e9)
    assert names["gm_rp_half_min"] == pytest.approx(2.2, rel=1e-6)
    assert names["gm_rp_half_band"] == 9
    assert names["start_band3_hi_ns"] == pytest.approx(slow["start_s"] * 1e9)


def test_run_refuses_missing_or_garbled_files(tmp_path):
    points = [(300.0, 0.02, 0.6e-9), (250.0, 0.02, 0.9e-9)]
    with pytest.raises(MeasureError, match="no such"):
        stage_start.run(FakeCorner(tmp_path, points, fail="no_ac"), bands=[0])
    with pytest.raises(MeasureError, match="unreadable|columns"):
        stage_start.run(FakeCorner(tmp_path, points, fail="garbled"), bands=[0])
    with pytest.raises(MeasureError, match="1 runs in the file, expected 2"):
        stage_start.run(FakeCorner(tmp_path, points, fail="short"), bands=[0])
    with pytest.raises(MeasureError, match="expected 4"):
        stage_start.run(FakeCorner(tmp_path, points), bands=[0, 1])


def test_check_kick_wants_the_set_offset():
    time, positive, negative, _ = envelope_wave(0.6e-9)
    stage_start.check_kick({"tp": positive, "tn": negative}, 1e-3, "here")
    with pytest.raises(MeasureError, match="0.000 mV off balance"):
        stage_start.check_kick({"tp": positive * 0 + 1.8, "tn": negative * 0 + 1.8}, 1e-3, "here")
    with pytest.raises(MeasureError, match="-1.000 mV"):
        stage_start.check_kick({"tp": negative, "tn": positive}, 1e-3, "here")


def test_run_refuses_a_run_without_its_kick(tmp_path):
    points = [(300.0, 0.02, 0.6e-9), (250.0, 0.02, 0.9e-9)]
    with pytest.raises(MeasureError, match="band 0 lo"):
        stage_start.run(FakeCorner(tmp_path, points, fail="no_kick"), bands=[0])


def test_run_refuses_a_tank_that_does_not_start(tmp_path):
    points = [(300.0, 0.02, 0.6e-9), (250.0, 0.02, 40e-9)]
    with pytest.raises(MeasureError, match="did not start|too few cycles"):
        stage_start.run(FakeCorner(tmp_path, points), bands=[0])


def test_main_exits_non_zero_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    corner = FakeCorner(tmp_path, [], fail="simulation")
    monkeypatch.setattr(stage_start, "Corner", lambda name, workdir: corner)
    assert stage_start.main(["--bands", "0-1", "--dir", str(tmp_path)]) == 1
    assert "ngspice failed" in capsys.readouterr().err
