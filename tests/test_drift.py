import math

import numpy as np
import pytest

from benches import drift, stage_div, stage_osc, stage_pump
from benches.measure import MeasureError


def test_lock_voltage_known_answer():
    volts = [0.35, 0.85, 1.35]
    freqs = [2.375e9, 2.4e9, 2.425e9]
    assert drift.lock_voltage(volts, freqs, 2.4e9) == pytest.approx(0.85)
    assert drift.lock_voltage(volts, freqs, 2.3875e9) == pytest.approx(0.60)


def test_lock_voltage_follows_the_curve_and_its_end_slopes():
    # through the three points the spline is 2.4 GHz + 55 MHz/V (v - 0.85) + 10 MHz/V^2 (v - 0.85)^2,
    # whose slope is 45 MHz/V at 0.35 V and 65 MHz/V at 1.35 V
    volts = [0.35, 0.85, 1.35]
    freqs = [2.375e9, 2.4e9, 2.43e9]
    inside = 0.85 + (-55 + math.sqrt(55 ** 2 + 4 * 10 * 20)) / 20
    assert drift.lock_voltage(volts, freqs, 2.42e9) == pytest.approx(inside, abs=1e-6)
    assert drift.lock_voltage(volts, freqs, 2.37e9) == pytest.approx(0.35 - 5 / 45, abs=1e-6)
    assert drift.lock_voltage(volts, freqs, 2.436e9) == pytest.approx(1.35 + 6 / 65, abs=1e-6)
    assert drift.frequency_at(volts, freqs, 1.45) == pytest.approx(2.4365e9)


def test_lock_voltage_refuses_a_falling_or_garbled_curve():
    with pytest.raises(MeasureError):
        drift.lock_voltage([0.35, 0.85, 1.35], [2.425e9, 2.4e9, 2.375e9], 2.4e9)
    with pytest.raises(MeasureError):
        drift.lock_voltage([0.35], [2.4e9], 2.4e9)
    with pytest.raises(MeasureError):
        drift.lock_voltage([0.35, 0.85, 1.35], [2.375e9, np.nan, 2.425e9], 2.4e9)
    with pytest.raises(MeasureError):
        drift.lock_voltage([0.85, 0.35, 1.35], [2.4e9, 2.375e9, 2.425e9], 2.4e9)
    with pytest.raises(MeasureError):
        drift.band_step(2.4e9, 2.4e9)


def tuning(shift_hz):
    volts = np.linspace(0.4, 1.3, 7)
    return {"v": volts, "f_hz": 2.4e9 + shift_hz + 50e6 * (volts - 0.85)}


def test_cases_follow_the_drift_in_both_directions():
    # the hot curve sits 10 MHz below the cold one, so a part calibrated cold runs 0.2 V higher
    # hot, and one calibrated hot runs 0.2 V lower cold; half a 30 MHz step adds 0.3 V either way
    tables = {-40: {band: tuning(0.0) for band in drift.BANDS},
              125: {band: tuning(-10e6) for band in drift.BANDS}}
    steps = {temp: {band: 30e6 for band in drift.BANDS} for temp in drift.TEMPS}
    found = drift.cases(tables, steps, 0.85)
    assert len(found) == 2 * 2 * len(drift.BANDS)
    for case in found:
        shift = 0.2 if case.cold < 0 else -0.2
        assert case.v_run == pytest.approx(0.85 + case.sign * 0.3 + shift)
    offsets = [abs(case.v_run - 0.85) for case in found]
    assert max(offsets) == pytest.approx(0.5)


def test_extra_levels_bracket_each_lock():
    holds = [0.5, 0.85, 1.2]
    assert drift.extra_levels(holds, [0.62, 1.05]) == pytest.approx([0.58, 0.66, 1.01, 1.09])
    # a hold within 0.04 V of a wanted level stands in for it
    assert drift.extra_levels(holds, [0.53, 1.17]) == pytest.approx([0.57, 1.13])
    assert drift.extra_levels(holds, [0.47, 1.23]) == pytest.approx([0.43, 1.27])
    # two locks close together share their levels
    assert drift.extra_levels(holds, [0.65, 0.67]) == pytest.approx([0.61, 0.69])
    assert drift.extra_levels(holds, [0.67, 0.65]) == pytest.approx([0.61, 0.69])


def test_extra_levels_left_out_where_the_curve_is_dense():
    assert drift.extra_levels([0.5, 0.54, 0.58], [0.54]) == []
    with pytest.raises(MeasureError):
        drift.extra_levels([0.5, 0.85, 1.2], [0.6, float("nan")])


def test_merged_tables_rise():
    table = drift.merged({"v": [0.5, 0.85, 1.2], "f_hz": [1.0, 2.0, 3.0]},
                         {"v": [1.0, 0.6], "f_hz": [2.5, 1.5]})
    assert table["v"] == pytest.approx([0.5, 0.6, 0.85, 1.0, 1.2])
    assert table["f_hz"] == pytest.approx([1.0, 1.5, 2.0, 2.5, 3.0])


def test_hold_taps_read_and_checked():
    log = "hold_mid_v = 0.84786\nhold_lo_v = 0.496425\nhold_hi_v = 1.19795\n"
    assert stage_pump.hold_taps(log) == pytest.approx({"lo": 0.496425, "mid": 0.84786, "hi": 1.19795})
    with pytest.raises(MeasureError):
        stage_pump.hold_taps("hold_mid_v = 0.84786\nhold_lo_v = 0.496425\n")
    with pytest.raises(MeasureError):
        stage_pump.hold_taps("hold_mid_v = 0.84786\nhold_lo_v = 1.19795\nhold_hi_v = 0.496425\n")


PUMP = """pump
.control
foreach high 0 1 2 3
  foreach trim 0 1 2 3 4 5 6 7
      dc vforce 0.3 1.4 0.05
  end
end

* idle leakage and enable at band 8, trim 4
dc vforce 0.35 1.35 0.05
.endc
.end
"""


def test_pump_deck_keeps_one_code_and_the_holds():
    deck = stage_pump.pump_deck(PUMP, 3, 5, 0.45, 1.25)
    assert "foreach high 3\n" in deck and "foreach trim 5\n" in deck
    assert "dc vforce 0.4500 1.2500 0.05" in deck
    assert "idle" not in deck and deck.endswith(".endc\n.end\n")
    with pytest.raises(MeasureError):
        stage_pump.pump_deck(PUMP.replace("foreach trim 0 1 2 3 4 5 6 7", "foreach trim 0 1"), 3, 5, 0.45, 1.25)
    with pytest.raises(MeasureError):
        stage_pump.pump_deck(PUMP.replace("* idle leakage", "* leakage"), 3, 5, 0.45, 1.25)


def sweep_lines(high, trim, up, down):
    volts = [0.45, 0.85, 1.25]
    text = []
    for side, amps in (("up", up), ("dn", down)):
        text.append(f'"code {side} {high} {trim} volts ' + " ".join(f"{v:g}" for v in volts) + '"')
        text.append(f'"code {side} {high} {trim} amps ' + " ".join(f"{a:g}" for a in amps) + '"')
    return "\n".join(text)


def test_code_currents_known_answer_and_sign():
    log = sweep_lines(1, 6, [1.0e-3, 1.1e-3, 1.2e-3], [-0.9e-3, -1.0e-3, -1.3e-3])
    found = stage_pump.code_currents(log, 1, 6, [0.65, 1.25])
    assert found["up"] == pytest.approx([1.05e-3, 1.2e-3])
    assert found["dn"] == pytest.approx([0.95e-3, 1.3e-3])


def test_code_currents_refuse_a_wrong_sign_or_missing_code():
    with pytest.raises(MeasureError):
        stage_pump.code_currents(sweep_lines(1, 6, [1e-3] * 3, [1e-3] * 3), 1, 6, [0.85])
    with pytest.raises(MeasureError):
        stage_pump.code_currents(sweep_lines(1, 6, [1e-3] * 3, [-1e-3] * 3), 1, 5, [0.85])
    with pytest.raises(MeasureError):
        stage_pump.code_currents(sweep_lines(1, 6, [1e-3] * 3, [-1e-3] * 3), 1, 6, [1.4])


def case(v_run):
    return drift.Case(7, -40, 125, 1, 2.4e9, v_run)


def test_worst_picks_each_figure_in_either_order():
    results = [(case(0.50), 1.8e6, 62.0), (case(1.27), 2.6e6, 57.0), (case(0.90), 2.1e6, 60.0)]
    for order in (results, results[::-1]):
        offset, fc_min, fc_max, pm_min = drift.worst(order, 0.85)
        assert offset == pytest.approx(0.42)
        assert (fc_min, fc_max, pm_min) == (1.8e6, 2.6e6, 57.0)


def test_worst_fails_on_a_lost_margin_or_no_cases():
    results = [(case(0.8), 2e6, 60.0), (case(0.9), 0.0, math.nan)]
    for order in (results, results[::-1]):
        assert math.isnan(drift.worst(order, 0.85)[3])
    with pytest.raises(MeasureError):
        drift.worst([], 0.85)


def test_moves_hot_less_cold_per_band():
    from benches import drift_vmid
    found = drift_vmid.moves({0: 2.590e9, 7: 2.400e9}, {0: 2.592e9, 7: 2.397e9})
    assert found[0] == pytest.approx(2e6) and found[7] == pytest.approx(-3e6)
    with pytest.raises(MeasureError):
        drift_vmid.moves({0: 2.59e9}, {7: 2.4e9})
    with pytest.raises(MeasureError):
        drift_vmid.moves({}, {})


def test_vb_temp_read_from_the_unit_deck():
    from benches import drift_vmid
    assert drift_vmid.vb_temp("iunit_a = 2.0e-05\nvb_temp_v = 0.7201\n") == pytest.approx(0.7201)
    with pytest.raises(MeasureError):
        drift_vmid.vb_temp("iunit_a = 2.0e-05\n")


class SweptPump:
    """A corner whose pump deck answers with one code's sweep, whatever code it was cut to."""

    def __init__(self):
        self.names = []

    def run(self, deck, name):
        self.names.append(name)
        high, trim = (int(part) for part in name.split("_")[1:])
        return sweep_lines(high, trim, [1.0e-3, 1.1e-3, 1.2e-3], [-0.9e-3, -1.0e-3, -1.3e-3])


def test_pump_at_codes_one_deck_a_code():
    corner = SweptPump()
    taps = {"lo": 0.45, "mid": 0.85, "hi": 1.25}
    pump = stage_pump.pump_at_codes(corner, {(2, 4), (1, 6)}, taps)
    assert corner.names == ["pump_1_6", "pump_2_4"]
    assert pump["hold_v"] is taps
    assert pump["icp_up_a"][(2, 4)] == pytest.approx([1.0e-3, 1.1e-3, 1.2e-3])
    assert pump["icp_dn_a"][(1, 6)] == pytest.approx([0.9e-3, 1.0e-3, 1.3e-3])


def flat_sweeps(volts=np.linspace(0.3, 1.4, 23)):
    """Every code's sweep at a current that rises with the code and stays flat over VCTRL."""
    sweeps = {}
    for high in stage_pump.BAND_HIGH:
        for trim in stage_pump.TRIM:
            amps = np.full(volts.size, 0.5e-3 * (1 + 0.4 * high) * (1 + 0.08 * trim))
            sweeps[("up", high, trim)] = (volts, amps)
            sweeps[("dn", high, trim)] = (volts, 0.98 * amps)
    return sweeps


def test_pump_from_sweeps_reads_each_code_at_the_taps():
    volts = np.array([0.4, 0.6, 0.8, 1.0, 1.2])
    sweeps = {("up", 1, 6): (volts, 1e-3 + 0.1e-3 * volts), ("dn", 1, 6): (volts, 0.9e-3 + 0.2e-3 * volts)}
    taps = {"lo": 0.5, "mid": 0.85, "hi": 1.15}
    pump = stage_pump.pump_from_sweeps(sweeps, {(1, 6)}, taps)
    assert pump["hold_v"] is taps
    assert pump["icp_up_a"][(1, 6)] == pytest.approx([1.05e-3, 1.085e-3, 1.115e-3])
    assert pump["icp_dn_a"][(1, 6)] == pytest.approx([1.0e-3, 1.07e-3, 1.13e-3])
    with pytest.raises(MeasureError):
        stage_pump.pump_from_sweeps(sweeps, {(1, 5)}, taps)
    with pytest.raises(MeasureError):
        stage_pump.pump_from_sweeps(sweeps, {(1, 6)}, {"lo": 0.3, "mid": 0.85, "hi": 1.15})
    with pytest.raises(MeasureError):
        stage_pump.pump_from_sweeps({**sweeps, ("dn", 1, 6): (volts, -1e-3 + 0 * volts)}, {(1, 6)}, taps)


def test_shared_temperature_only_at_the_ends():
    assert drift.shared_temperature(125.0) == 125
    assert drift.shared_temperature(-40) == -40
    assert drift.shared_temperature(27.0) is None


def test_largest_node_in_either_order():
    nodes = {"lo": 0.81e-12, "mid": 0.48e-12, "hi": 0.33e-12}
    assert drift.largest_node(nodes) == 0.81e-12
    assert drift.largest_node(dict(reversed(list(nodes.items())))) == 0.81e-12
    assert drift.largest_node({"lo": 0.3e-12, "mid": 0.9e-12, "hi": 0.5e-12}) == 0.9e-12
    with pytest.raises(MeasureError):
        drift.largest_node({})
    with pytest.raises(MeasureError):
        drift.largest_node({"lo": math.nan, "mid": 0.5e-12})


VDD = 1.8
HOLD_LEVELS = {"lo": 0.278 * VDD, "mid": 0.472 * VDD, "hi": 0.667 * VDD}
NETWORK = {"r1_ohm": 6.2e3, "c1_f": 64e-12, "c2_f": 1.4e-12}
CNODES = {"lo": 0.81e-12, "mid": 0.48e-12, "hi": 0.33e-12}
P0 = stage_div.PeriodTable(np.array([-18.0, 0.0, 6.0]), np.array([1.8, 0.9, 1.8]), 10e-9, 30e-9, 190e-12)
RATIOS = [0.80, 0.90, 0.92]


def curve(band, temp, volts):
    # a quadratic, which the not-a-knot spline reproduces from any set of points
    offset = np.asarray(volts, dtype=float) - HOLD_LEVELS["mid"]
    shift = -4e6 if temp > 0 else 0.0
    return 2.4e9 + (7 - band) * 30e6 + shift + 55e6 * offset + 10e6 * offset ** 2


class FakeCorner:
    def __init__(self, name, workdir, temp):
        self.name, self.workdir, self.temp, self.vdd = name, workdir, float(temp), VDD
        self.cpu_seconds = {}

    def report_cpu(self, prefix=""):
        pass


@pytest.fixture
def benches(monkeypatch, tmp_path):
    runs = []

    def run_points(corner, band, levels, name):
        runs.append((corner.temp, band, name))
        volts = sorted(float(level) for level in levels)
        return {"v": volts, "f_hz": curve(band, corner.temp, volts).tolist()}

    def simulated_pump(corner, taps, codes, cnodes):
        runs.append((corner.temp, None, "pump"))
        pump = stage_pump.pump_from_sweeps(flat_sweeps(), codes | {stage_pump.PFD_CODE}, taps)
        return stage_pump.at_unit_current(pump, 20e-6), 20e-6, 0.4e-12, P0, list(RATIOS)

    def run_hold(corner):
        runs.append((corner.temp, None, "hold"))
        return dict(HOLD_LEVELS), dict(NETWORK)

    def node_capacitance(corner, levels, **_):
        runs.append((corner.temp, None, "cnode"))
        return {key: CNODES[key[1:]] for key in levels}

    monkeypatch.setattr(drift, "Corner", lambda name, workdir, temp: FakeCorner(name, workdir, temp))
    monkeypatch.setattr(drift, "run_points", run_points)
    def simulated_gains(corner, taps, codes, cnodes, offset, p0):
        runs.append((corner.temp, None, "gains"))
        assert cnodes == CNODES and offset == 0.4e-12 and p0 is P0
        pump = stage_pump.pump_from_sweeps(flat_sweeps(), codes | {stage_pump.PFD_CODE}, taps)
        return stage_pump.at_unit_current(pump, 20e-6), 20e-6, list(RATIOS)

    monkeypatch.setattr(drift, "simulated_pump", simulated_pump)
    monkeypatch.setattr(drift, "simulated_gains", simulated_gains)
    monkeypatch.setattr(drift.stage_pump, "run_hold", run_hold)
    monkeypatch.setattr(drift.stage_osc, "node_capacitance", node_capacitance)
    return runs, tmp_path


def model_figures(temp):
    levels = stage_osc.model_levels(VDD)
    bands = set(drift.BANDS) | {drift.neighbour(band) for band in drift.BANDS}
    return {"temp": temp, "taps": dict(HOLD_LEVELS), "network": dict(NETWORK),
            "tables": {band: {"v": levels, "f_hz": curve(band, temp, levels).tolist()} for band in bands},
            "sweeps": flat_sweeps(), "unit": 20e-6, "cnodes": dict(CNODES), "p0": P0,
            "static_offset": 0.4e-12, "ratios": list(RATIOS)}


def test_run_reads_the_model_end_and_agrees_with_simulating_it(benches):
    runs, folder = benches
    printed = {}
    alone, _ = drift.run(FakeCorner("ss_125C_1v71", folder, 125), None,
                         lambda name, value: printed.setdefault("alone", {}).update({name: value}))
    assert {temp for temp, _, _ in runs} == {-40.0, 125.0}
    runs.clear()
    shared, _ = drift.run(FakeCorner("ss_125C_1v71", folder, 125), model_figures(125),
                          lambda name, value: printed.setdefault("shared", {}).update({name: value}))
    # the model's own end runs only the levels beside each lock
    assert runs and all("locks" in name for temp, _, name in runs if temp == 125.0)
    assert any(name == "gains" for temp, _, name in runs if temp == -40.0)
    assert not any(name in ("pump", "cnode") for _, _, name in runs)
    assert printed["alone"]["simulated_temperatures"] == 2
    assert printed["shared"]["simulated_temperatures"] == 1
    assert shared == pytest.approx(alone, rel=1e-9)
    # a part calibrated cold runs 4 MHz lower hot, so it locks about 0.07 V higher
    assert 0.3 < shared[0] < 0.45


def test_run_refuses_missing_or_misplaced_model_figures(benches):
    _, folder = benches
    base = FakeCorner("ff_m40C_1v89", folder, -40)
    for key in drift.SHARED:
        figures = model_figures(-40)
        del figures[key]
        with pytest.raises(MeasureError):
            drift.run(base, figures, lambda name, value: None)
    figures = model_figures(-40)
    del figures["tables"][8]
    with pytest.raises(MeasureError):
        drift.run(base, figures, lambda name, value: None)
    with pytest.raises(MeasureError):
        drift.run(base, model_figures(125), lambda name, value: None)
    figures = model_figures(-40)
    figures["ratios"] = RATIOS[:2]
    with pytest.raises(MeasureError):
        drift.run(base, figures, lambda name, value: None)


def test_run_at_typical_simulates_both_ends_with_the_model_node(benches):
    runs, folder = benches
    printed = {}
    typical, _ = drift.run(FakeCorner("tt_27C_1v80", folder, 27), model_figures(27),
                           lambda name, value: printed.update({name: value}))
    assert {temp for temp, _, name in runs if name == "gains"} == {-40.0, 125.0}
    assert {temp for temp, _, name in runs if name == "hold"} == {-40.0, 125.0}
    assert not any(name in ("pump", "cnode") for _, _, name in runs)
    assert printed["simulated_temperatures"] == 2
    runs.clear()
    alone, _ = drift.run(FakeCorner("tt_27C_1v80", folder, 27), None, lambda name, value: None)
    assert any(name == "cnode" for _, _, name in runs)
    assert typical == pytest.approx(alone, rel=1e-9)
