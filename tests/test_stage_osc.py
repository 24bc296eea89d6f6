import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import SimulationError  # noqa: E402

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


CORE = """* extracted
.subckt osc_core TP TN VCTRL VB_VAR2 BAND0 VDD VSS
X0 TN TP tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
X1 VCTRL varp2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 bankp0 BAND0 bankn0 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 band_n0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 TP varp2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""
DECK = "title\nXosc tp tn vctrl vb_var2 band0 vdd_core 0 osc_core\n.end\n"


def probe():
    devices = stage_osc.core_devices(CORE)
    return devices, stage_osc.stress_vectors(CORE, DECK, devices)


def constant(time, level):
    return np.full_like(time, level)


def stress_wave(tank_amplitude=0.5, gate=1.8, vctrl=0.35):
    """Tank about VDD, the top varactor's gate riding on its tap with 0.8 of the swing."""
    wave = tank(2.4e9, amplitude=tank_amplitude, vctrl=vctrl)
    time = wave["time"]
    swing = wave["tp"] - 1.8
    probes = {"tp": wave["tp"], "tn": wave["tn"], "vctrl": wave["vctrl"], "vdd_core": constant(time, 1.8),
              "band0": constant(time, 0.0), "xosc.tail": constant(time, 0.6),
              "xosc.varp2": gate + 0.8 * swing, "xosc.bankp0": 0.9 + 0.9 * swing,
              "xosc.bankn0": 0.9 - 0.9 * swing, "xosc.band_n0": constant(time, 1.8)}
    return dict(probes, time=time)


def test_devices_are_grouped_by_their_nets():
    devices, vectors = probe()
    assert [(device[0], device[1]) for device in devices] == [
        ("x0", "pair"), ("x1", "varactor"), ("x2", "switch"), ("x3", "other")]
    assert vectors["tp"] == "tp" and vectors["vss"] is None and vectors["varp2"] == "xosc.varp2"
    assert vectors["vdd"] == "vdd_core" and vectors["band0"] == "band0"
    assert stage_osc.device_group("bankp3", "BAND3", "VSS") == "pull"
    assert stage_osc.device_group("pullp1", "band_n1", "bank_off") == "pull"
    assert stage_osc.device_group("tcompp0", "TP", "tcompp0") == "comp_varactor"
    assert stage_osc.device_group("VB_TEMP", "varpt", "VB_TEMP") == "temp_varactor"
    assert stage_osc.device_group("VDD", "TP", "peak_hold") == "detector"
    assert stage_osc.device_group("tail", "gate_tail", "VSS") == "tail"


def test_varactor_peak_is_gate_to_channel():
    devices, vectors = probe()
    peaks = stage_osc.terminal_peaks(stress_wave(), devices[1], vectors)
    # gate 1.8 + 0.8 * 0.5 against a channel at 0.35 V
    assert peaks["vgd"][0] == pytest.approx(1.85, abs=5e-3)
    assert peaks["vgs"][0] == pytest.approx(1.85, abs=5e-3)
    assert peaks["vds"][0] == pytest.approx(0.0)
    assert "vgb" not in peaks


def test_pair_peak_sits_on_the_right_terminals():
    devices, vectors = probe()
    peaks = stage_osc.terminal_peaks(stress_wave(), devices[0], vectors)
    # drain TN reaches 2.3 V over a tail at 0.6 V; gate to drain is the full differential swing
    assert peaks["vds"][0] == pytest.approx(1.7, abs=5e-3)
    assert peaks["vgd"][0] == pytest.approx(1.0, abs=5e-3)
    assert peaks["vgs"][0] == pytest.approx(1.7, abs=5e-3)


def test_gate_to_bulk_only_off_ground():
    devices, vectors = probe()
    wave = stress_wave()
    peaks = stage_osc.terminal_peaks(wave, devices[3], vectors)
    assert peaks["vgb"][0] == pytest.approx(1.8)
    assert peaks["vgs"][0] == pytest.approx(1.8)
    assert peaks["vds"][0] == pytest.approx(0.0)


def test_late_window_drops_an_early_peak():
    devices, vectors = probe()
    wave = stress_wave()
    wave["xosc.varp2"] = np.where(wave["time"] < 1e-9, 2.4, 1.8)
    early = stage_osc.core_stress([wave], devices, vectors, [0.35])
    late = stage_osc.core_stress([wave], devices, vectors, [0.35], start=2e-9)
    assert early["x1"]["value"] == pytest.approx(2.05) and early["x1"]["time_s"] < 1e-9
    assert late["x1"]["value"] == pytest.approx(1.45)


def test_worst_of_unequal_points_and_bands_in_either_order():
    devices, vectors = probe()
    low, high = stress_wave(gate=1.7), stress_wave(gate=1.9)
    for points, levels, at in (([low, high], [0.35, 1.35], 1.35), ([high, low], [1.35, 0.35], 1.35)):
        worst = stage_osc.core_stress(points, devices, vectors, levels)
        assert worst["x1"]["value"] == pytest.approx(1.95, abs=5e-3)
        assert worst["x1"]["vctrl"] == at
    small = stage_osc.core_stress([low], devices, vectors, [0.35])
    large = stage_osc.core_stress([high], devices, vectors, [0.35])
    for bands in ({0: small, 15: large}, {0: large, 15: small}):
        worst = stage_osc.worst_stress(bands)
        assert worst["x1"]["value"] == pytest.approx(1.95, abs=5e-3)
        assert worst["x1"]["band"] == (15 if bands[15] is large else 0)
        groups, top = stage_osc.stress_groups(worst)
        assert top["device"] == "x1" and top["group"] == "varactor"
        assert groups["pair"] == pytest.approx(1.7, abs=5e-3)
    with pytest.raises(MeasureError):
        stage_osc.worst_stress({})


def test_row_takes_the_larger_run_in_either_order():
    devices, vectors = probe()
    low = stage_osc.worst_stress({0: stage_osc.core_stress([stress_wave(gate=1.7)], devices, vectors, [0.35])})
    high = stage_osc.worst_stress({15: stage_osc.core_stress([stress_wave(gate=1.9)], devices, vectors, [1.35])})
    for runs, kind in (({"settled": low, "start": high}, "start"), ({"settled": high, "start": low}, "settled")):
        row = stage_osc.row_stress(runs)
        assert row["x1"]["value"] == pytest.approx(1.95, abs=5e-3)
        assert row["x1"]["run"] == kind and row["x1"]["band"] == 15
    with pytest.raises(MeasureError):
        stage_osc.row_stress({"settled": low, "start": {}})
    with pytest.raises(MeasureError, match="different devices"):
        stage_osc.row_stress({"settled": low, "start": {"x1": high["x1"]}})


def test_stress_line_names_the_device_and_its_run():
    devices, vectors = probe()
    wave = stress_wave()
    wave["xosc.varp2"] = np.where(wave["time"] < 1e-9, 2.4, 1.8)
    started = stage_osc.worst_stress({0: stage_osc.core_stress([wave], devices, vectors, [0.35])})
    settled = stage_osc.worst_stress({0: stage_osc.core_stress([wave], devices, vectors, [0.35], 2e-9)})
    row = stage_osc.row_stress({"settled tuning point": settled, "start from EN": started})
    line = stage_osc.stress_line(stage_osc.stress_groups(row)[1])
    assert "x1 (varactor" in line and "2.050 V" in line and "into the start from EN" in line
    assert "=" not in line


def growing(final=0.5, rise=20e-9, duration=100e-9, dead=False):
    """A tank from EN: quiet, then an envelope that rises to final with time constant rise."""
    time = np.arange(0, duration, STEP)
    envelope = np.where(time > 10e-9, final * (1 - np.exp(-(time - 10e-9) / rise)), 0.0)
    return time, (0.0 if dead else 1.0) * envelope * np.sin(2 * np.pi * 2.4e9 * time)


def test_start_settled_reads_the_last_swing():
    time, diff = growing()
    assert stage_osc.start_settled(time, diff) == pytest.approx(0.5 * (1 - np.exp(-4.5)), rel=5e-3)


def test_start_still_growing_dead_or_short_fails():
    with pytest.raises(MeasureError, match="still grows"):
        stage_osc.start_settled(*growing(duration=40e-9))
    with pytest.raises(MeasureError, match="did not start"):
        stage_osc.start_settled(*growing(dead=True))
    with pytest.raises(MeasureError, match="shorter"):
        stage_osc.start_settled(*growing(duration=15e-9))


def test_an_overshoot_that_has_come_down_passes():
    time, diff = growing()
    envelope = 1 + 0.3 * np.exp(-((time - 60e-9) / 5e-9) ** 2)
    assert stage_osc.start_settled(time, diff * envelope) == pytest.approx(0.4945, rel=5e-3)


def test_enable_deck_carries_the_markers():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "osc_enable.sp").read_text()
    assert "foreach level LEVELS" in deck and deck.count(stage_osc.STRESS_MARKER) == 1
    nets = stage_osc.deck_nets(deck)
    assert nets[12] == "en_core" and nets[11] == "nbias"


def test_missing_node_or_probe_fails():
    devices, vectors = probe()
    wave = stress_wave()
    del wave["xosc.varp2"]
    with pytest.raises(MeasureError, match="varp2"):
        stage_osc.terminal_peaks(wave, devices[1], vectors)
    del vectors["bankn0"]
    with pytest.raises(MeasureError, match="no probe"):
        stage_osc.terminal_peaks(stress_wave(), devices[2], vectors)
    with pytest.raises(SimulationError, match="terminals"):
        stage_osc.core_devices(CORE.replace("X1 VCTRL varp2 VCTRL VSS", "X1 VCTRL varp2 VCTRL"))
    with pytest.raises(MeasureError, match="no MOS"):
        stage_osc.core_devices(CORE.replace("sky130_fd_pr__nfet_01v8", "r").replace("sky130_fd_pr__pfet_01v8", "r"))
    with pytest.raises(MeasureError, match="ports"):
        stage_osc.stress_vectors(CORE, DECK.replace(" 0 osc_core", " osc_core"), devices)
    with pytest.raises(MeasureError, match="instance"):
        stage_osc.stress_vectors(CORE, "title\n.end\n", devices)


def test_stress_probes_replace_the_marker_once():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "osc.sp").read_text()
    probed = stage_osc.with_stress_probes(deck, ["tp", "xosc.varp2"])
    assert "wrdata osc_stress.txt v(tp) v(xosc.varp2)" in probed and "* stress probes" not in probed
    with pytest.raises(MeasureError):
        stage_osc.with_stress_probes(probed, ["tp"])
    assert stage_osc.deck_nets(deck)[:3] == ["tp", "tn", "vctrl"]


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
