import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_div, stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402


class Logged:
    def __init__(self, text):
        self.text = text

    def run(self, deck, name, params=None):
        return self.text


def bench_pump():
    return {"icp_up_a": {(2, 4): [1.0e-3, 1.1e-3, 1.2e-3]}, "icp_dn_a": {(2, 4): [0.9e-3, 1.0e-3, 1.1e-3]},
            "icp_design_a": 1.0e-3, "charge_offset_c": 2e-15, "reset_pulse_s": 200e-12}


def test_pump_scales_with_the_unit_current():
    scaled = stage_pump.at_unit_current(bench_pump(), 15e-6)
    assert scaled["icp_up_a"][(2, 4)] == pytest.approx([0.75e-3, 0.825e-3, 0.9e-3])
    assert scaled["icp_dn_a"][(2, 4)][1] == pytest.approx(0.75e-3)
    assert scaled["icp_design_a"] == pytest.approx(0.75e-3)
    assert scaled["charge_offset_c"] == pytest.approx(1.5e-15)
    assert scaled["reset_pulse_s"] == 200e-12
    assert scaled["unit_a"] == 15e-6


def test_bench_figures_are_left_alone():
    pump = bench_pump()
    stage_pump.at_unit_current(pump, 25e-6)
    assert pump["icp_up_a"][(2, 4)][0] == 1.0e-3


def test_unit_current_is_read_from_the_deck():
    assert stage_pump.unit_current(Logged("iunit_a = 2.002e-05\n")) == pytest.approx(20.02e-6)


@pytest.mark.parametrize("text", ["", "iunit_a = 2e-3\n", "iunit_a = -2e-05\n"])
def test_missing_or_unreasonable_unit_current_fails(text):
    with pytest.raises(MeasureError):
        stage_pump.unit_current(Logged(text))


def test_charge_gain_scales_the_model_pump_over_vctrl():
    from model import pll
    params = pll.typical_params()
    levels = [params.v_table[0], params.v_table[-1]]
    up = np.broadcast_to(params.icp_up_a, params.v_table.shape)
    down = np.broadcast_to(params.icp_dn_a, params.v_table.shape)
    scaled = stage_pump.with_charge_gain(params, levels, [0.8, 0.9])
    assert scaled.icp_up_a[0] == pytest.approx(0.8 * up[0])
    assert scaled.icp_dn_a[-1] == pytest.approx(0.9 * down[-1])
    assert scaled.icp_up_a[-1] != pytest.approx(0.8 * up[-1])


@pytest.mark.parametrize("ratios", [[0.8], [0.8, -0.1], [0.8, 2.5]])
def test_charge_gain_refuses_a_garbled_ratio(ratios):
    from model import pll
    params = pll.typical_params()
    with pytest.raises(MeasureError):
        stage_pump.with_charge_gain(params, [params.v_table[0], params.v_table[-1]], ratios)


def test_pump_without_detector_figures_scales_its_currents():
    pump = {"hold_v": {"lo": 0.5, "mid": 0.85, "hi": 1.2},
            "icp_up_a": {(1, 3): [1.0e-3, 1.0e-3, 1.0e-3]}, "icp_dn_a": {(1, 3): [0.8e-3, 0.8e-3, 0.8e-3]}}
    scaled = stage_pump.at_unit_current(pump, 25e-6)
    assert scaled["icp_dn_a"][(1, 3)] == pytest.approx([1.0e-3] * 3)
    assert "charge_offset_c" not in scaled and scaled["hold_v"] == pump["hold_v"]


P0 = stage_div.PeriodTable(np.array([-18.0, 0.0, 6.0]), np.array([1.8, 0.9, 1.8]), 10e-9, 30e-9, 190e-12)


class Probes:
    """The open-loop deck as seen by charge_gains: a fixed charge gain at each hold."""
    gains = {0.5: 0.6e-3, 0.85: 0.9e-3, 1.2: 1.1e-3}
    seen = []

    def __init__(self, corner, band, trim, p0):
        assert (band, trim) == (stage_pump.PFD_CODE[0] << 2, stage_pump.PFD_CODE[1])
        assert p0 is P0

    def pump_probe(self, centre, cnode, v_lock, guess, name):
        Probes.seen.append((centre, cnode, guess))
        return {"gain_a": self.gains[centre]}


def test_charge_gains_are_probe_over_direct_current(monkeypatch):
    monkeypatch.setattr(stage_pump.stage_loop, "FitDeck", Probes)
    Probes.seen.clear()
    pump = {"hold_v": {"lo": 0.5, "mid": 0.85, "hi": 1.2},
            "icp_up_a": {stage_pump.PFD_CODE: [0.9e-3, 1.0e-3, 1.1e-3]},
            "icp_dn_a": {stage_pump.PFD_CODE: [0.7e-3, 1.0e-3, 1.1e-3]}}
    cnodes = {"lo": 0.8e-12, "mid": 0.5e-12, "hi": 0.3e-12}
    ratios = stage_pump.charge_gains(None, pump, cnodes, 1e-12, P0)
    assert ratios == pytest.approx([0.75, 0.9, 1.0])
    assert Probes.seen == [(0.5, 0.8e-12, 1e-12), (0.85, 0.5e-12, 1e-12), (1.2, 0.3e-12, 1e-12)]
    with pytest.raises(KeyError):
        stage_pump.charge_gains(None, pump, {"lo": 0.8e-12}, 0.0, P0)
