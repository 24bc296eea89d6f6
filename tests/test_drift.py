import math

import numpy as np
import pytest

from benches import drift, stage_pump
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
