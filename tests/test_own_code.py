import dataclasses
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner, stage_pump  # noqa: E402
from model import pll  # noqa: E402
from test_stage_jitter import bench_results as jitter_bench_results, printed  # noqa: E402


PEAK_V = 0.675
LEVELS = [0.3, 0.5, 0.85, 1.2, 1.4]


def curved(band, peak=PEAK_V, sign=1):
    """A cubic tuning table whose slope peaks at peak: 55 MHz/V there, 30 MHz/V 0.525 V away."""
    return {"v": list(LEVELS),
            "f_hz": [2.5e9 - 30e6 * band + sign * (55e6 * (v - peak) - 30e6 * (v - peak) ** 3) for v in LEVELS]}


def bench_results():
    """The jitter tests' benches, with the pump's current rising with its band scale and trim, and
    every band's tuning slope peaking at PEAK_V."""
    osc, div, pump = jitter_bench_results()
    osc["bands"] = {band: curved(band) for band in range(16)}
    currents = {(high, trim): [(0.8e-3 + 0.1e-3 * high) * (1 + 0.01 * trim)] * 3
                for high in range(4) for trim in range(8)}
    pump.update(icp_up_a=dict(currents), icp_dn_a=dict(currents))
    return osc, div, pump


def run(monkeypatch, capsys, own_code, own_ratios, rising=False):
    osc, div, pump = bench_results()
    if rising:
        # the fastest code's current doubles from V_lo to V_hi, so its fc peaks well above its slope
        for key in ("icp_up_a", "icp_dn_a"):
            pump[key][(3, 7)] = [1.0e-3, 1.5e-3, 2.0e-3]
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


def test_slope_peak_is_the_steepest_point_of_the_sweep_grid():
    osc, div, pump = bench_results()
    for peak in (0.675, 1.025):
        osc["bands"][4] = curved(4, peak)
        params = corner.loop_params(osc, div, pump, 4, 0)
        assert corner.slope_peak(params, 0.5, 1.2) == pytest.approx(peak, abs=1e-9)
    # a falling curve with a negative kvco sign peaks where its slope is steepest, not least steep
    osc["bands"][4] = curved(4, 1.025, sign=-1)
    params = dataclasses.replace(corner.loop_params(osc, div, pump, 4, 0), kvco_sign=-1)
    assert corner.slope_peak(params, 0.5, 1.2) == pytest.approx(1.025, abs=1e-9)


def test_the_fastest_band_is_asked_again_where_its_slope_peaks(monkeypatch, capsys):
    ratios = {"fit_pump_slowest": 0.9, "fit_pump_fastest": 0.9, "fit_pump_fastest_peak": 1.2}
    values, asked, (osc, div, pump, trims) = run(monkeypatch, capsys, True, ratios, rising=True)
    assert values["fastest_band"] == 15
    assert values["fastest_vctrl_v"] > PEAK_V + 0.1
    assert values["fastest_peak_vctrl_v"] == pytest.approx(PEAK_V)
    assert [(item["code"], item["name"]) for item in asked] == [((0, 0), "fit_pump_slowest"),
                                                                ((3, 7), "fit_pump_fastest"),
                                                                ((3, 7), "fit_pump_fastest_peak")]
    assert asked[2]["vctrl"] == pytest.approx(PEAK_V)
    peak, _ = fc_of(osc, div, pump, 15, 7, 1.2, PEAK_V)
    assert values["fastest_peak_own_code_mhz"] == pytest.approx(peak / 1e6, rel=1e-5)
    # a high gain at the slope's peak sets the upper row, and a low one leaves it
    assert values["bw_max_mhz"] == pytest.approx(peak / 1e6, rel=1e-5)
    ratios["fit_pump_fastest_peak"] = 0.5
    values, _, _ = run(monkeypatch, capsys, True, ratios, rising=True)
    assert values["fastest_peak_own_code_mhz"] < values["bw_max_mhz"]
    assert values["bw_max_mhz"] == pytest.approx(values["fastest_own_code_mhz"], rel=1e-9)


def test_slope_peak_fails_on_a_garbled_table_or_window():
    osc, div, pump = bench_results()
    osc["bands"][4]["f_hz"][2] = float("nan")
    with pytest.raises(ValueError):
        corner.slope_peak(corner.loop_params(osc, div, pump, 4, 0), 0.5, 1.2)
    params = corner.loop_params(*bench_results(), 4, 0)
    with pytest.raises(ValueError):
        corner.slope_peak(params, 1.2, 0.5)
