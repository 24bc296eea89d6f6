import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

STEP = 1 / (2.4e9 * 50)


def tank(freq, amplitude=0.4, duration=10e-9, vctrl=0.85, common=1.8):
    time = np.arange(0, duration, STEP)
    phase = 2 * np.pi * freq * time
    return {"time": time,
            "tp": common + amplitude * np.sin(phase),
            "tn": common - amplitude * np.sin(phase),
            "vctrl": np.full_like(time, vctrl)}


def write_blocks(path, blocks, names):
    rows = []
    for block in blocks:
        columns = []
        for name in names:
            columns += [block["time"], block[name]]
        rows.append(np.column_stack(columns))
    np.savetxt(path, np.vstack(rows))


def test_point_frequency_recovers_a_known_tone():
    volts, freq = stage_osc.point_frequency(tank(2.4e9), 4.5e-9, 10e-9)
    assert freq == pytest.approx(2.4e9, rel=1e-4)
    assert volts == pytest.approx(0.85)


def test_point_frequency_refuses_a_dead_tank():
    with pytest.raises(MeasureError, match="dead"):
        stage_osc.point_frequency(tank(2.4e9, amplitude=1e-3), 4.5e-9, 10e-9)


def test_staircase_gives_slope_and_sign(tmp_path):
    names = ["tp", "tn", "vctrl"]
    volts = np.linspace(0.35, 1.35, 11)
    freqs = 2.40e9 + 55e6 * (volts - 0.85)
    path = tmp_path / "points.txt"
    write_blocks(path, [tank(f, vctrl=v) for v, f in zip(volts, freqs)], names)
    blocks = stage_osc.read_blocks(path, names, 11)
    pairs = [stage_osc.point_frequency(block, 4.5e-9, 10e-9) for block in blocks]
    measured = [f for _, f in pairs]
    assert measured == pytest.approx(freqs.tolist(), rel=1e-4)
    slopes = stage_osc.local_slopes([v for v, _ in pairs], measured)
    assert np.allclose(slopes, 55e6, rtol=0.02)

    falling = stage_osc.local_slopes(volts, freqs[::-1])
    assert np.allclose(falling, -55e6, rtol=1e-6)


def test_read_blocks_counts_runs(tmp_path):
    names = ["tp", "tn", "vctrl"]
    path = tmp_path / "points.txt"
    write_blocks(path, [tank(2.3e9), tank(2.4e9)], names)
    assert len(stage_osc.read_blocks(path, names, 2)) == 2
    with pytest.raises(MeasureError, match="2 runs"):
        stage_osc.read_blocks(path, names, 3)


def test_read_blocks_missing_or_garbled(tmp_path):
    names = ["tp", "tn", "vctrl"]
    with pytest.raises(MeasureError, match="no such"):
        stage_osc.read_blocks(tmp_path / "absent.txt", names, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8 0 1.8 0 oops\n1e-12 1.8 1e-12 1.8 1e-12 0.8\n")
    with pytest.raises(MeasureError, match="unreadable"):
        stage_osc.read_blocks(garbled, names, 1)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1.8 0 1.8\n1e-12 1.8 1e-12 1.8\n")
    with pytest.raises(MeasureError, match="columns"):
        stage_osc.read_blocks(narrow, names, 1)


def test_local_slopes_rejects_unordered_points():
    with pytest.raises(MeasureError):
        stage_osc.local_slopes([0.35, 0.55, 0.45], [1.0, 2.0, 3.0])


def test_flatness_picks_both_extremes_in_either_order():
    volts = [0.45, 0.55, 0.65, 0.75]
    for slopes in ([40.0, 50.0, 60.0, 50.0], [60.0, 50.0, 40.0, 50.0]):
        low, high, mean = stage_osc.flatness(volts, slopes, 0.6, 0.4)
        assert mean == pytest.approx(50.0)
        assert low == pytest.approx(-0.2)
        assert high == pytest.approx(0.2)


def test_flatness_uses_only_the_window():
    volts, slopes = [0.35, 0.75, 0.95, 1.35], [10.0, 40.0, 60.0, 90.0]
    low, high, mean = stage_osc.flatness(volts, slopes, 0.85, 0.4)
    assert (low, high, mean) == pytest.approx((-0.2, 0.2, 50.0))
    with pytest.raises(MeasureError):
        stage_osc.flatness(volts, slopes, 0.35, 0.1)


def test_band_summary_in_either_band_order():
    rising = {0: {"f_hz": [2.20e9, 2.26e9]}, 1: {"f_hz": [2.24e9, 2.30e9]},
              2: {"f_hz": [2.29e9, 2.35e9]}}
    falling = {code: {"f_hz": table["f_hz"][::-1]} for code, table in
               zip(sorted(rising, reverse=True), rising.values())}
    for tables in (rising, falling):
        low, high, overlap = stage_osc.band_summary(tables)
        assert low == pytest.approx(2.20e9)
        assert high == pytest.approx(2.35e9)
        assert overlap == pytest.approx(100 * 0.01 / 0.06)


def test_band_summary_skips_missing_neighbours():
    tables = {0: {"f_hz": [2.20e9, 2.26e9]}, 5: {"f_hz": [2.50e9, 2.56e9]}}
    assert stage_osc.band_summary(tables)[2] is None


def test_worst_stress_in_either_order():
    first, second = {"pair_vds": 1.2, "switch0_vgd": 2.1}, {"pair_vds": 1.5, "switch0_vgd": 1.9}
    for points in ([first, second], [second, first]):
        assert stage_osc.worst_stress(points) == {"pair_vds": 1.5, "switch0_vgd": 2.1}
    with pytest.raises(MeasureError):
        stage_osc.worst_stress([])


def test_device_stress_reads_the_right_nodes():
    wave = tank(2.4e9, amplitude=0.5)
    wave["tail"] = np.full_like(wave["time"], 0.9)
    wave["varp0"] = 1.0 + 0.4 * np.sin(2 * np.pi * 2.4e9 * wave["time"])
    wave["varp2"] = np.full_like(wave["time"], 1.7)
    for bit in (0, 3):
        wave[f"bankp{bit}"] = wave["tp"].copy()
        wave[f"bankn{bit}"] = wave["tn"].copy()
    stress = stage_osc.device_stress(wave, [0, 0, 0, 1], 1.8)
    assert stress["pair_vds"] == pytest.approx(2.3 - 0.9, abs=5e-3)
    assert stress["pair_vgd"] == pytest.approx(1.0, abs=5e-3)
    assert stress["varactor_vgd"] == pytest.approx(1.7 - 0.85)
    assert stress["switch0_vgd"] == pytest.approx(2.3, abs=5e-3)
    assert stress["switch3_vgd"] == pytest.approx(0.5, abs=5e-3)
    assert stress["switch0_vds"] == pytest.approx(1.0, abs=5e-3)


def capacitor_runs(cap=0.5e-12, step=0.1, drift=True, shift=2e-3):
    """A known capacitor behind 1 kohm with the tank's ripple and a start-up drift: a held run
    and one stepped at 20 ns, whose tank runs shift faster after the step."""
    time = np.linspace(0, 70e-9, 140001)
    t_step, resistance = 20e-9, 1e3
    settle = np.where(time >= t_step, 1 - np.exp(-(time - t_step) / (resistance * cap)), 0.0)
    common = 3e-7 * np.exp(-time / 150e-9) if drift else np.zeros_like(time)
    runs = []
    for size, speed in ((0.0, 1.0), (step, 1.0 + shift)):
        phase = 2 * np.pi * 2.4e9 * (time + (speed - 1) * np.maximum(time - t_step, 0))
        volts = 0.5 + size * settle
        current = size * cap * np.gradient(settle, time) + common + 0.13e-3 * np.cos(phase + 0.3)
        runs.append({"time": time, "i_sense": current,
                     "vctrl": volts + 0.05 * np.sin(2 * phase), "tp": 1.8 + 0.4 * np.sin(phase),
                     "tn": 1.8 - 0.4 * np.sin(phase)})
    return runs


def test_paired_capacitance_recovers_a_known_capacitor():
    held, stepped = capacitor_runs()
    assert stage_osc.paired_capacitance(held, stepped, 20e-9, 70e-9) == pytest.approx(0.5e-12, rel=0.02)
    held, stepped = capacitor_runs(cap=1.0e-12)
    assert stage_osc.paired_capacitance(held, stepped, 20e-9, 70e-9) == pytest.approx(1.0e-12, rel=0.02)


def test_paired_capacitance_steps_down_as_well():
    held, stepped = capacitor_runs(step=-0.1)
    assert stage_osc.paired_capacitance(held, stepped, 20e-9, 70e-9) == pytest.approx(0.5e-12, rel=0.02)


def test_paired_capacitance_refuses_unlike_runs_and_a_missing_step():
    held, stepped = capacitor_runs()
    other = dict(stepped, i_sense=stepped["i_sense"] + 1e-6)
    with pytest.raises(MeasureError, match="differ"):
        stage_osc.paired_capacitance(held, other, 20e-9, 70e-9)
    held, flat = capacitor_runs(step=0.0)
    with pytest.raises(MeasureError, match="did not move"):
        stage_osc.paired_capacitance(held, flat, 20e-9, 70e-9)
    with pytest.raises(MeasureError):
        stage_osc.paired_capacitance(held, stepped, 20e-9, 25e-9)


def test_startup_time_of_a_known_envelope():
    time = np.arange(0, 30e-9, STEP)
    final, start, tau = 0.8, 1e-3, 0.7e-9
    envelope = final / (1 + (final / start - 1) * np.exp(-time / tau))
    diff = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    expected = tau * np.log((final / start - 1) / (1 / 0.9 - 1))
    t90, amplitude = stage_osc.startup_time(time, diff)
    assert amplitude == pytest.approx(final, rel=0.01)
    assert t90 == pytest.approx(expected, abs=1 / 2.4e9)


def test_startup_time_refuses_a_dead_tank():
    time = np.arange(0, 30e-9, STEP)
    with pytest.raises(MeasureError, match="did not start"):
        stage_osc.startup_time(time, 1e-3 * np.sin(2 * np.pi * 2.4e9 * time))


def test_loop_gain_of_a_parallel_tank():
    freq = np.linspace(1.6e9, 3.2e9, 561)
    omega = 2 * np.pi * freq
    inductance, capacitance, rp, gm = 2e-9, 2.2e-12, 300.0, 0.016
    admittance = 1 / rp - gm / 2 + 1j * (omega * capacitance - 1 / (omega * inductance))
    ratio, rp_found, f_res = stage_osc.loop_gain(freq, admittance.real, admittance.imag, gm)
    assert ratio == pytest.approx(gm * rp / 2, rel=1e-6)
    assert rp_found == pytest.approx(rp, rel=1e-6)
    assert f_res == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * capacitance)), rel=1e-3)
    with pytest.raises(MeasureError, match="resonances"):
        stage_osc.loop_gain(freq, admittance.real, np.ones_like(freq), gm)


def test_interpolate_frequency_stays_inside_the_sweep():
    assert stage_osc.interpolate_frequency([0.35, 1.35], [2.3e9, 2.4e9], 0.85) == \
        pytest.approx(2.35e9)
    with pytest.raises(MeasureError):
        stage_osc.interpolate_frequency([0.35, 1.35], [2.3e9, 2.4e9], 1.5)


def test_printed_value_must_be_there():
    assert stage_osc.printed_value("gm_pairp = 1.5e-02\n", "gm_pairp") == pytest.approx(0.015)
    with pytest.raises(MeasureError):
        stage_osc.printed_value("nothing here\n", "gm_pairp")


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_model_levels_hold_the_taps_and_the_gap(vdd):
    levels = np.array(stage_osc.model_levels(vdd))
    holds = stage_osc.hold_levels(vdd)
    assert np.all(np.diff(levels) > 0)
    assert np.max(np.diff(levels)) <= 0.2 + 1e-9
    for tap in holds.values():
        assert np.min(np.abs(levels - tap)) < 1e-9
    assert levels[0] == pytest.approx(holds["lo"] - 0.1)
    assert levels[-1] == pytest.approx(holds["hi"] + 0.1)


def varactor_tank(volts, centre=0.85, width=0.3):
    """f(V) of a tank whose varactor follows a tanh C-V."""
    capacitance = 1.0e-12 * (1.0 - 0.06 * np.tanh((np.asarray(volts) - centre) / width))
    return 1.0 / (2 * np.pi * np.sqrt(2.2e-9 * capacitance))


def varactor_slope(volts, step=1e-5):
    return (varactor_tank(volts + step) - varactor_tank(volts - step)) / (2 * step)


@pytest.mark.parametrize("width", [0.3, 0.4])
def test_model_table_gives_the_slope_at_the_outer_holds(width):
    from model import pll
    holds = stage_osc.hold_levels(1.8)
    volts = np.array(stage_osc.model_levels(1.8))
    params = pll.typical_params()
    params = pll.LoopParams(v_table=volts, f_table=varactor_tank(volts, width=width),
                            icp_up_a=params.icp_up_a, icp_dn_a=params.icp_dn_a,
                            r1_ohm=params.r1_ohm, c1_f=params.c1_f, c2_f=params.c2_f)
    for tap in (holds["lo"], holds["hi"]):
        true = (varactor_tank(tap + 1e-5, width=width) - varactor_tank(tap - 1e-5, width=width)) / 2e-5
        assert pll.kvco_at(params, tap) == pytest.approx(true, rel=0.03)


def test_three_holds_alone_miss_the_shoulder():
    from model import pll
    holds = stage_osc.hold_levels(1.8)
    volts = np.array([holds["lo"], holds["mid"], holds["hi"]])
    params = pll.typical_params()
    params = pll.LoopParams(v_table=volts, f_table=varactor_tank(volts, width=0.25),
                            icp_up_a=params.icp_up_a, icp_dn_a=params.icp_dn_a,
                            r1_ohm=params.r1_ohm, c1_f=params.c1_f, c2_f=params.c2_f)
    tap = holds["hi"]
    true = (varactor_tank(tap + 1e-5, width=0.25) - varactor_tank(tap - 1e-5, width=0.25)) / 2e-5
    assert abs(pll.kvco_at(params, tap) / true - 1) > 0.07


def test_band_list_reads_codes_and_ranges():
    assert stage_osc.band_list("0-15") == list(range(16))
    assert stage_osc.band_list("0,7,12-13") == [0, 7, 12, 13]
    with pytest.raises(ValueError):
        stage_osc.band_list("14-16")
    with pytest.raises(ValueError):
        stage_osc.band_list("x")
