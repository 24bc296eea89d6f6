import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner, stage_pump  # noqa: E402
from model import pll  # noqa: E402
from test_stage_jitter import bench_results as jitter_bench_results, printed  # noqa: E402


def bench_results():
    """The jitter tests' benches, with the pump's current rising with its band scale and trim."""
    osc, div, pump = jitter_bench_results()
    currents = {(high, trim): [(0.8e-3 + 0.1e-3 * high) * (1 + 0.01 * trim)] * 3
                for high in range(4) for trim in range(8)}
    pump.update(icp_up_a=dict(currents), icp_dn_a=dict(currents))
    return osc, div, pump


def run(monkeypatch, capsys, own_code, own_ratios):
    osc, div, pump = bench_results()
    trims = {band: (band % 8, False) for band in range(16)}
    asked = []
    monkeypatch.setattr(corner, "calibrate", lambda osc_, pump_: (9, trims))
    monkeypatch.setattr(corner.stage_pump, "charge_gains", lambda *args: [0.9, 0.9, 0.9])

    def lock_charge_gain(corner_, pump_, cnode, v_lock, p0, code=None, name=None):
        asked.append({"cnode": cnode, "vctrl": v_lock, "p0": p0, "code": code, "name": name})
        return own_ratios[name]

    monkeypatch.setattr(corner, "lock_charge_gain", lock_charge_gain)
    corner.run_model(SimpleNamespace(name="tt_27C_1v80", vdd=1.8), osc, div, pump, own_code=own_code)
    return printed(capsys.readouterr().out), asked, (osc, div, pump, trims)


def fc_of(osc, div, pump, band, trim, ratio, vctrl):
    params = stage_pump.with_charge_gain(corner.loop_params(osc, div, pump, band, trim), [vctrl], [ratio])
    return pll.open_loop(params, vctrl)


def test_the_model_bench_takes_the_design_codes_gain_alone(monkeypatch, capsys):
    values, asked, (osc, div, pump, trims) = run(monkeypatch, capsys, False, {})
    assert asked == []
    # the least current is band scale 0 at trim 0 (band 0), the greatest scale 3 at trim 7 (band 15)
    assert (values["slowest_band"], values["slowest_trim"]) == (0, 0)
    assert (values["fastest_band"], values["fastest_trim"]) == (15, 7)
    low = fc_of(osc, div, pump, 0, 0, 0.9, values["slowest_vctrl_v"])[0]
    high = fc_of(osc, div, pump, 15, 7, 0.9, values["fastest_vctrl_v"])[0]
    assert values["bw_min_mhz"] == pytest.approx(low / 1e6, rel=1e-5)
    assert values["bw_max_mhz"] == pytest.approx(high / 1e6, rel=1e-5)
    assert "charge_gain_ratio_slowest" not in values


def test_own_code_gains_are_asked_at_each_extreme_bands_code_and_vctrl(monkeypatch, capsys):
    ratios = {"fit_pump_slowest": 0.8, "fit_pump_fastest": 0.95}
    values, asked, (osc, div, pump, trims) = run(monkeypatch, capsys, True, ratios)
    low_v, high_v = values["slowest_vctrl_v"], values["fastest_vctrl_v"]
    assert [(item["code"], item["name"]) for item in asked] == [((0, 0), "fit_pump_slowest"),
                                                                ((3, 7), "fit_pump_fastest")]
    assert [item["vctrl"] for item in asked] == [low_v, high_v]
    assert all(item["p0"] == "p0 table" for item in asked)
    # the oscillator's share of the node at each VCTRL, between the holds' values
    expected = [float(np.interp(v, [0.5, 0.85, 1.2], [0.61e-12, 0.66e-12, 0.71e-12])) for v in (low_v, high_v)]
    assert [item["cnode"] for item in asked] == pytest.approx(expected)
    low, low_pm = fc_of(osc, div, pump, 0, 0, 0.8, low_v)
    high, _ = fc_of(osc, div, pump, 15, 7, 0.95, high_v)
    assert values["slowest_own_code_mhz"] == pytest.approx(low / 1e6, rel=1e-5)
    assert values["fastest_own_code_mhz"] == pytest.approx(high / 1e6, rel=1e-5)
    # the rows take the worse of the two gains at either end
    assert values["bw_min_mhz"] == pytest.approx(low / 1e6, rel=1e-5)
    assert values["bw_max_mhz"] == pytest.approx(high / 1e6, rel=1e-5)
    assert values["pm_min_deg"] <= low_pm


def test_own_code_gains_above_the_design_codes_leave_the_rows(monkeypatch, capsys):
    plain, _, _ = run(monkeypatch, capsys, False, {})
    ratios = {"fit_pump_slowest": 1.0, "fit_pump_fastest": 0.8}
    values, _, _ = run(monkeypatch, capsys, True, ratios)
    assert values["slowest_own_code_mhz"] > plain["bw_min_mhz"]
    assert values["fastest_own_code_mhz"] < plain["bw_max_mhz"]
    assert values["bw_min_mhz"] == pytest.approx(plain["bw_min_mhz"], rel=1e-9)
    assert values["bw_max_mhz"] == pytest.approx(plain["bw_max_mhz"], rel=1e-9)
