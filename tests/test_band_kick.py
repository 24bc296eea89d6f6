import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import band_kick  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

STEP = band_kick.STEP_AT


def run(kick_v, tau_s, ripple_v=0.01, drift_v_per_s=2e3, stop=STEP + 500e-9):
    """VB_TEMP with the tank's ripple and a start-up drift, plus a kick at the step that
    decays with tau_s; zero kick gives the held run."""
    time = np.arange(0.0, stop, 5e-12)
    value = 1.1 + drift_v_per_s * time + ripple_v * np.sin(2 * np.pi * 2.4e9 * time)
    after = time >= STEP
    value[after] += kick_v * np.exp(-(time[after] - STEP) / tau_s)
    return {"time": time, "vb_temp": value}


def test_a_known_kick_reads_at_both_delays():
    moves = band_kick.moves(run(0.02, 7e-6), run(0.0, 7e-6), STEP)
    assert moves[0] == pytest.approx(0.02 * np.exp(-80e-9 / 7e-6), abs=2e-5)
    assert moves[1] == pytest.approx(0.02 * np.exp(-400e-9 / 7e-6), abs=2e-5)


def test_sign_and_order_of_the_runs():
    down = band_kick.moves(run(-0.005, 1e-6), run(0.0, 1e-6), STEP)
    assert down[0] < down[1] < 0
    swapped = band_kick.moves(run(0.0, 1e-6), run(-0.005, 1e-6), STEP)
    assert swapped[0] == pytest.approx(-down[0], abs=1e-6)


def test_runs_apart_before_the_step_fail():
    held = run(0.0, 1e-6)
    other = dict(held, vb_temp=held["vb_temp"] + 1e-3)
    with pytest.raises(MeasureError):
        band_kick.moves(other, held, STEP)


def test_a_short_or_garbled_run_fails():
    with pytest.raises(MeasureError):
        band_kick.moves(run(0.01, 1e-6, stop=STEP + 200e-9), run(0.0, 1e-6), STEP)
    with pytest.raises(MeasureError):
        band_kick.moves({"time": np.arange(10) * 1e-9}, run(0.0, 1e-6), STEP)


def test_band_sources_follow_the_codes():
    text = band_kick.band_sources([(0, 8), (1e-6, 4), (2e-6, 5)])
    lines = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith("Vb"))
    assert lines["Vb3"].endswith("pwl(0 {vdd} 1.00006e-06 {vdd} 1.00016e-06 0)")
    assert lines["Vb2"].endswith("pwl(0 0 1.00004e-06 0 1.00014e-06 {vdd})")
    assert lines["Vb0"].endswith("pwl(0 0 2e-06 0 2.0001e-06 {vdd})")
    assert lines["Vb1"].endswith("pwl(0 0)")
    with pytest.raises(MeasureError):
        band_kick.band_sources([(1e-6, 8)])
    with pytest.raises(MeasureError):
        band_kick.band_sources([(0, 16)])


def test_schedule_follows_the_logic():
    codes, counts, end = band_kick.schedule()
    assert codes[0] == (0, 8)
    assert codes[1] == (pytest.approx(1.44e-6), 4)
    assert [code for _, code in codes] == [8, 4, 2, 3, 4]
    assert counts[0] == (pytest.approx(5.86e-6), pytest.approx(8.42e-6))
    assert counts[1][0] - counts[0][0] == pytest.approx(2.9e-6)
    assert end == pytest.approx(11.36e-6)


def test_count_readings_see_a_drifting_tone():
    time = np.arange(0.0, 2e-6, 2e-12)
    # 2.4 GHz rising by 1 MHz a microsecond
    phase = 2 * np.pi * (2.4e9 * time + 0.5e12 * time ** 2)
    wave = {"time": time, "tp": 0.5 * np.sin(phase), "tn": -0.5 * np.sin(phase),
            "vb_temp": 1.1 + 1e3 * time}
    reading = band_kick.count_readings(wave, [(0.5e-6, 1.5e-6)])[0]
    assert reading["f"] == pytest.approx(2.4e9 + 1e6, abs=2e4)
    assert reading["f_last"] - reading["f_first"] == pytest.approx(1e6 * (1.0 - 0.32), rel=0.05)
    assert reading["vb_temp_stop"] - reading["vb_temp_start"] == pytest.approx(1e-3, rel=1e-3)
    dead = dict(wave, tp=wave["tp"] * 0.1, tn=wave["tn"] * 0.1)
    with pytest.raises(MeasureError):
        band_kick.count_readings(dead, [(0.5e-6, 1.5e-6)])
