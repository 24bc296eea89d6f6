import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, stage_oscnoise as oscnoise  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 2.4e9
CHARGE = 10e-15
STEP = 2e-12


def known_isf(phase):
    return 2.8e11 * np.cos(phase - 0.2) + 0.3e11 * np.sin(2 * phase)


def synthetic_run(kicks, steps, start=0.1e-9, stop=None):
    """Rising zero crossings of a sine whose phase steps by steps[i] just after kicks[i]."""
    stop = stop if stop is not None else kicks[-1] + 6 * PERIOD
    time = np.arange(start, stop, STEP)
    phase = np.zeros_like(time)
    for kick, step in zip(kicks, steps):
        phase[time > kick + 20e-12] += step
    return measure.crossings(time, np.sin(2 * np.pi * time / PERIOD + phase), 0.0)


def train():
    return oscnoise.kick_train(0.0, PERIOD, count=20, spacing=5, start=1e-9)


def test_kick_train_covers_one_cycle():
    kicks = train()
    phases = np.sort((kicks / PERIOD) % 1.0)
    assert np.allclose(np.diff(phases), 1 / 20)
    assert np.allclose(np.diff(kicks), 5.05 * PERIOD)
    assert kicks[0] >= 1e-9


def test_kick_wave_carries_the_charge():
    text = oscnoise.kick_wave([1e-9, 2e-9], CHARGE)
    values = [float(part) for part in text[4:-1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(2 * CHARGE, rel=1e-6)
    with pytest.raises(MeasureError):
        oscnoise.kick_wave([1e-9, 1e-9 + 5e-12], CHARGE)
    with pytest.raises(MeasureError):
        oscnoise.kick_wave([], CHARGE)


def test_isf_from_a_sine_with_known_steps():
    kicks = train()
    reference = synthetic_run(kicks, np.zeros(kicks.size))
    truth = known_isf(2 * np.pi * ((kicks / PERIOD) % 1.0))
    plus = synthetic_run(kicks, truth * CHARGE)
    minus = synthetic_run(kicks, -truth * CHARGE)
    found = oscnoise.isf(reference, plus, minus, kicks, PERIOD, CHARGE)
    assert np.allclose(found["phase_rad"], 2 * np.pi * ((kicks / PERIOD) % 1.0), atol=1e-6)
    assert np.allclose(found["h_rad_per_c"], truth, rtol=0, atol=2e-3 * 2.8e11)
    assert found["even_ratio"] < 1e-3

    # swapped runs give the opposite sign, a kick counted twice a factor 2
    swapped = oscnoise.isf(reference, minus, plus, kicks, PERIOD, CHARGE)
    assert np.allclose(swapped["h_rad_per_c"], -truth, atol=2e-3 * 2.8e11)
    doubled = oscnoise.isf(reference, plus, minus, kicks, PERIOD, CHARGE / 2)
    assert np.allclose(doubled["h_rad_per_c"], 2 * truth, atol=4e-3 * 2.8e11)


def test_isf_even_part_shows_nonlinearity():
    kicks = train()
    reference = synthetic_run(kicks, np.zeros(kicks.size))
    truth = known_isf(2 * np.pi * ((kicks / PERIOD) % 1.0))
    bend = 0.1 * np.abs(truth) * CHARGE
    found = oscnoise.isf(reference, synthetic_run(kicks, truth * CHARGE + bend),
                         synthetic_run(kicks, -truth * CHARGE + bend), kicks, PERIOD, CHARGE)
    assert np.allclose(found["h_rad_per_c"], truth, atol=2e-3 * 2.8e11)
    assert found["even_ratio"] == pytest.approx(0.1, rel=0.02)


def test_kick_steps_reject_bad_runs():
    kicks = train()
    reference = synthetic_run(kicks, np.zeros(kicks.size))
    kicked = synthetic_run(kicks, np.full(kicks.size, 1e-3))
    with pytest.raises(MeasureError, match="ends before"):
        oscnoise.kick_steps(reference[:-10], kicked, kicks, PERIOD)
    with pytest.raises(MeasureError, match="too few"):
        oscnoise.kick_steps(reference, kicked[kicked < kicks[-1] + 2 * PERIOD], kicks, PERIOD)
    with pytest.raises(MeasureError, match="quarter cycle"):
        oscnoise.kick_steps(reference, kicked + PERIOD / 3, kicks, PERIOD)
    with pytest.raises(MeasureError, match="non-finite"):
        oscnoise.kick_steps(reference, np.r_[kicked[:-1], np.nan], kicks, PERIOD)
    with pytest.raises(MeasureError, match="order"):
        oscnoise.kick_steps(reference, kicked, kicks[::-1], PERIOD)
    with pytest.raises(MeasureError):
        oscnoise.kick_steps([], kicked, kicks, PERIOD)


def test_fourier_fit_and_the_half_cycle_shift():
    phase = 2 * np.pi * np.arange(20) / 20 + 0.01
    coefficients = oscnoise.fourier_fit(phase, known_isf(phase))
    other = np.linspace(0, 2 * np.pi, 7)
    assert np.allclose(oscnoise.fourier_value(coefficients, other), known_isf(other), rtol=1e-9, atol=1e-3)
    assert np.allclose(oscnoise.fourier_value(coefficients, other + np.pi), known_isf(other + np.pi), atol=1e-3)
    with pytest.raises(MeasureError):
        oscnoise.fourier_fit(phase[:2], known_isf(phase[:2]))


def rows_of(values, key=("xosc", "xmpairp")):
    return [{key: np.array([value])} for value in values]


def test_white_average_of_a_known_modulation():
    # h = cos and a noise current modulated by |cos|: the cycle's mean of h^2 alpha^2 is 3/8
    phase = 2 * np.pi * np.arange(24) / 24
    sigma = 3.0
    roots = np.abs(np.cos(phase)) * np.abs(np.cos(phase)) * sigma
    found = oscnoise.white_average(rows_of(roots ** 2), {"xmpairp": "pair"})
    assert found["pair"][0] == pytest.approx(3 / 8 * sigma ** 2, rel=1e-9)
    assert found["tail"] == 0.0


def test_flicker_average_coherent_and_incoherent():
    phase = 2 * np.pi * np.arange(720) / 720
    sensitivity = 0.2 + np.cos(phase)
    roots = np.abs(sensitivity) * np.abs(np.cos(phase))
    groups = {"xmpairp": "pair", "xmtail": "tail"}
    signed = {("xosc", "xmpairp"): np.sign(sensitivity)}
    found = oscnoise.flicker_average(rows_of(roots ** 2), groups, signed)
    assert found["pair"][0] == pytest.approx((0.2 * 2 / np.pi) ** 2, rel=1e-4)
    # without signs the mean square bounds it from above
    bound = oscnoise.flicker_average(rows_of(roots ** 2), groups, {})
    assert bound["pair"][0] == pytest.approx(0.2 ** 2 / 2 + 3 / 8, rel=1e-4)
    with pytest.raises(MeasureError, match="signs"):
        oscnoise.flicker_average(rows_of(roots ** 2), groups, {("xosc", "xmpairp"): [1, -1]})


def test_phase_noise_conversions():
    assert oscnoise.phase_from_frequency([(2 * np.pi * 1e6) ** 2], [1e6])[0] == pytest.approx(1.0)
    assert oscnoise.phase_from_node(50e6, [1e-14], [1e6])[0] == pytest.approx(2.5e-11)
    with pytest.raises(MeasureError):
        oscnoise.phase_from_frequency([1.0], [0.0])
    freq = np.logspace(4, np.log10(50e6), 241)
    one = 2e-11 * (1e6 / freq) ** 2
    assert oscnoise.pn_dbc({"pair": one}, 1e6, freq) == pytest.approx(-110.0, abs=1e-6)
    assert oscnoise.pn_dbc({"pair": one / 2, "coil": one / 2}, 1e6, freq) == pytest.approx(-110.0, abs=1e-6)
    assert oscnoise.pn_dbc({"pair": one, "coil": one}, 1e6, freq) == pytest.approx(-110.0 + 10 * np.log10(2))
    with pytest.raises(MeasureError):
        oscnoise.on_grid([5e3, 1e7], [1.0, 1.0], freq)


def core_groups(text):
    ports, devices = oscnoise.subcircuit(text, "osc_core")
    return ports, devices, {name: oscnoise.source_group(kind, nets) for name, kind, nets in devices}


def test_groups_of_the_schematic_core():
    ports, devices, groups = core_groups((ROOT / "spice" / "osc_core.sp").read_text())
    assert len(ports) == len(oscnoise.PORT_NETS)
    assert sorted(name for name, group in groups.items() if group == "pair") == ["xmpairn", "xmpairp"]
    assert {groups[name] for name in ("xmtail", "xmtailvar", "xmsteer", "xrtailf")} == {"tail"}
    assert {groups[name] for name in ("xrvarp0", "xrvarn2", "xrvarpt", "xrtcp3")} == {"varactor_bias"}
    assert {groups[name] for name in ("xmswitch0", "xmswitch3_0", "xrpullp1", "xroffp")} == {"switches"}
    assert {groups[name] for name in ("xmcmpa", "xmpeaksink", "xmdetp", "xminvn")} == {"other_core"}
    inner = oscnoise.inner_nets(ports, devices)
    assert "tail" in inner and "tp" not in inner and "vss" not in inner
    assert oscnoise.HELD_NETS <= set(inner)


EXTRACTED = """* extracted
.subckt osc_core TP TN VCTRL VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP BAND0 BAND1 BAND2 BAND3
+ NBIAS EN VDD VSS
X0 x1_tail TN TP VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=2 ps=2 w=5 l=0.25
X1 TN TP x1_tail VSS sky130_fd_pr__nfet_01v8
+ w=5 l=0.25
X2 x1_tail gate_tail VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 $ a finger
X3 varp0 VB_VAR0 VSS sky130_fd_pr__res_high_po w=0.35 l=10.8
X4 bankp0 BAND0 bankn0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X5 gate_sw peak cmp_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
C0 TP VSS 3.2f
C1 x1_tail varp0 0.1f
.ends
"""


def test_groups_of_an_extracted_core():
    ports, devices, groups = core_groups(EXTRACTED)
    assert ports[-1] == "vss" and len(ports) == 15
    assert groups["x0"] == groups["x1"] == "pair"
    assert groups["x2"] == "tail"
    assert groups["x3"] == "varactor_bias"
    assert groups["x4"] == "switches"
    assert groups["x5"] == "other_core"
    renamed = oscnoise.renamed_core(EXTRACTED, ports, ["x1_tail"], "osc_core_frozen")
    again, _ = oscnoise.subcircuit(renamed, "osc_core_frozen")
    assert again == ports + ["x1_tail"]


def test_garbled_netlists_fail():
    with pytest.raises(MeasureError, match="no subcircuit"):
        oscnoise.subcircuit(EXTRACTED, "osc_core_x")
    with pytest.raises(MeasureError, match="no .ends"):
        oscnoise.subcircuit(EXTRACTED.replace(".ends", ""), "osc_core")
    with pytest.raises(MeasureError, match="unknown kind"):
        oscnoise.subcircuit(EXTRACTED.replace("C0 TP", "Q0 TP"), "osc_core")
    with pytest.raises(MeasureError, match="twice"):
        oscnoise.subcircuit(EXTRACTED + EXTRACTED, "osc_core")
    with pytest.raises(MeasureError, match="continuation"):
        oscnoise.logical_lines("+ w=1\nX0 a b c")


def noise_vectors():
    return {"frequency": np.array([2.4e9]),
            "onoise_spectrum": np.array([5.0]),
            "onoise.m.xosc.xmpairp.msky130_fd_pr__nfet_01v8": np.array([np.sqrt(9.0 + 1.0)]),
            "onoise.m.xosc.xmpairp.msky130_fd_pr__nfet_01v8.id": np.array([3.0]),
            "onoise.m.xosc.xmpairp.msky130_fd_pr__nfet_01v8.1overf": np.array([1.0]),
            "onoise_r.xcoil.rp": np.array([np.sqrt(15.0)]),
            "onoise_r.xcoil.rp_thermal": np.array([np.sqrt(15.0)]),
            "onoise_r.xcoil.rp_1overf": np.array([0.0]),
            "onoise_rnzin": np.array([0.0]),
            "onoise_rnzin_thermal": np.array([0.0])}


def test_device_powers_split_white_and_flicker():
    white = oscnoise.device_powers(noise_vectors(), False)
    assert white[("xosc", "xmpairp")][0] == pytest.approx(9.0)
    assert white[("xcoil", "")][0] == pytest.approx(15.0)
    flicker = oscnoise.device_powers(noise_vectors(), True)
    assert flicker[("xosc", "xmpairp")][0] == pytest.approx(1.0)
    groups = oscnoise.white_average([white], {"xmpairp": "pair"})
    assert groups["pair"][0] == pytest.approx(9.0) and groups["coil"][0] == pytest.approx(15.0)


def test_device_powers_that_do_not_add_up_fail():
    vectors = noise_vectors()
    vectors["onoise_spectrum"] = np.array([6.0])
    with pytest.raises(MeasureError, match="add up"):
        oscnoise.device_powers(vectors, False)
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        oscnoise.device_powers({"frequency": np.array([1.0])}, False)
    stray = {("xosc", "xmnothing"): np.array([1.0])}
    with pytest.raises(MeasureError, match="no known device"):
        oscnoise.white_average([stray], {"xmpairp": "pair"})


def test_read_vectors(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3 2.0\n 1e4 1e4 1.5\n")
    found = oscnoise.read_vectors(path)
    assert np.allclose(found["onoise_spectrum"], [2.0, 1.5])
    with pytest.raises(MeasureError, match="no such"):
        oscnoise.read_vectors(tmp_path / "missing.txt")
    path.write_text(" frequency onoise_spectrum\n 1e3 x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        oscnoise.read_vectors(path)
    path.write_text(" frequency onoise_spectrum\n 1e3 2.0 3.0\n")
    with pytest.raises(MeasureError, match="columns"):
        oscnoise.read_vectors(path)
    path.write_text(" frequency frequency\n 1e3 2e3\n")
    with pytest.raises(MeasureError, match="two different"):
        oscnoise.read_vectors(path)
    path.write_text(" frequency onoise_spectrum\n")
    with pytest.raises(MeasureError, match="no data"):
        oscnoise.read_vectors(path)


def test_transfer_signs_from_the_log():
    log = "acsign 0 0 -2.5E+11\nacsign 0 1 3E+09\nacsign 1 0 1.0E+11\nacsign 1 1 -4E+09\n"
    signs = oscnoise.transfer_signs(log, 2, [("xosc", "xmpairp"), ("xosc", "xmtail")])
    assert list(signs[("xosc", "xmpairp")]) == [-1, 1]
    assert list(signs[("xosc", "xmtail")]) == [1, -1]
    with pytest.raises(MeasureError, match="every instant"):
        oscnoise.transfer_signs(log, 3, [("xosc", "xmpairp")])
