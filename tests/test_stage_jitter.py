import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner, stage_loopnoise, stage_oscnoise  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from model import noise, pll  # noqa: E402

FREQ = noise.FREQ_HZ


def bench_results():
    volts = [1.45, 0.85, 0.25]
    osc = {"bands": {band: {"v": volts, "f_hz": [2.5e9 - 30e6 * band + 55e6 * (v - 0.85) for v in volts]}
                     for band in range(16)},
           "cnode_f": {"vlo": 0.61e-12, "vmid": 0.66e-12, "vhi": 0.71e-12}}
    div = {"delay_ck_p0_s": 180e-12, "p0_period": "p0 table"}
    currents = {(high, trim): [0.9e-3, 1.0e-3, 1.1e-3] for high in range(4) for trim in range(8)}
    pump = {"hold_v": {"lo": 0.50, "mid": 0.85, "hi": 1.20},
            "icp_up_a": dict(currents), "icp_dn_a": dict(currents),
            "reset_pulse_up_s": 200e-12, "reset_pulse_s": 205e-12, "charge_offset_c": 0.0,
            "static_offset_s": 3e-12, "r1_ohm": 7.75e3, "c1_f": 75e-12, "c2_f": 1.5e-12}
    return osc, div, pump


def tt(tmp_path=None):
    return SimpleNamespace(name="tt_27C_1v80", vdd=1.8, temp=27.0, workdir=tmp_path)


def printed(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# kvco flatness over the bands

def flat(low, high, mean=55e6):
    return {"low": low, "high": high, "mean_hz_per_v": mean}


@pytest.mark.parametrize("order", [(3, 8, 12), (12, 8, 3)])
def test_flatness_takes_the_worst_of_either_side_over_the_bands(order):
    figures = {3: flat(-0.04, 0.15, 40e6), 8: flat(-0.02, 0.03, 52e6), 12: flat(-0.12, 0.05, 70e6)}
    result = corner.kvco_flatness({band: figures[band] for band in order})
    assert (result["low"], result["low_band"]) == (-0.12, 12)
    assert (result["high"], result["high_band"]) == (0.15, 3)
    assert result["reference_hz_per_v"] == 52e6
    assert result["bands"][3] == figures[3]


def test_flatness_printed_by_the_model_bench(monkeypatch, capsys):
    figures = {band: flat(-0.01 * band, 0.02, 50e6 + band * 1e6) for band in range(16)}
    monkeypatch.setattr(corner.stage_osc, "run", lambda *args, **kwargs: {
        "cnode_f": {"vlo": 0.6e-12}, "bands": {band: {} for band in figures}, "kvco_flatness": figures})
    corner.run_tables(tt())
    values = printed(capsys.readouterr().out)
    assert values["kvco_flat_low_pct"] == pytest.approx(-15.0)
    assert values["kvco_flat_low_band"] == 15
    assert values["band4_kvco_low_pct"] == pytest.approx(-4.0)
    assert values["kvco_band8_mhz_per_v"] == pytest.approx(58.0)


@pytest.mark.parametrize("damage", [
    lambda figures: figures.clear(),
    lambda figures: figures.pop(8),
    lambda figures: figures[3].pop("high"),
    lambda figures: figures[3].update(low=float("nan")),
    lambda figures: figures[3].update(low=0.05),
    lambda figures: figures[3].update(high=-0.01),
    lambda figures: figures[3].update(mean_hz_per_v=0.0),
    lambda figures: figures[3].update(mean_hz_per_v="fast"),
    lambda figures: figures.update({16: flat(-0.01, 0.01)}),
    lambda figures: figures.update({"8": flat(-0.01, 0.01)}),
])
def test_garbled_flatness_fails(damage):
    figures = {3: flat(-0.04, 0.15), 8: flat(-0.02, 0.03)}
    damage(figures)
    with pytest.raises(MeasureError):
        corner.kvco_flatness(figures)


# phase noise by source

def test_source_levels_read_each_spectrum_at_1mhz():
    levels = corner.source_levels(FREQ, {"flat": np.full(FREQ.size, 2e-12), "slope": 2e-2 / FREQ**2})
    assert levels["flat"] == pytest.approx(-120.0, abs=1e-9)
    # 1e-2 / f^2 at 1 MHz is 1e-14, and the grid has no point there
    assert 1e6 not in FREQ
    assert levels["slope"] == pytest.approx(-140.0, abs=1e-6)


@pytest.mark.parametrize("spectra, offset", [
    ({"pump": np.zeros(FREQ.size)}, 1e6),
    ({"pump": np.full(FREQ.size - 1, 1e-12)}, 1e6),
    ({"pump": np.full(FREQ.size, np.nan)}, 1e6),
    ({"pump": np.full(FREQ.size, 1e-12)}, 80e6),
])
def test_source_levels_of_a_bad_spectrum_fail(spectra, offset):
    with pytest.raises(MeasureError):
        corner.source_levels(FREQ, spectra, offset)


# wiring of the jitter stage

class FakeFit:
    made = []

    def __init__(self, corner_, band, trim, p0):
        self.made.append({"band": band, "trim": trim, "p0": p0})

    def pump_probe(self, centre, cnode, v_lock, guess, name="fit_pump"):
        self.made[-1].update(centre=centre, cnode=cnode, v_lock=v_lock, guess=guess, name=name)
        return {"gain_a": 0.9025e-3}


def test_charge_gain_at_the_lock_is_the_probe_over_the_design_codes_current(monkeypatch):
    osc, div, pump = bench_results()
    pump["icp_dn_a"][(2, 4)] = [0.8e-3, 0.9e-3, 1.0e-3]
    FakeFit.made = []
    monkeypatch.setattr(corner.stage_loop, "FitDeck", FakeFit)
    ratio = corner.lock_charge_gain(tt(), pump, 0.7e-12, 0.675, "p0 table")
    # halfway from V_lo to V_mid: UP 0.95 mA and DN 0.85 mA
    assert ratio == pytest.approx(0.9025 / 0.9)
    assert FakeFit.made == [{"band": 8, "trim": 4, "p0": "p0 table", "centre": 0.675, "cnode": 0.7e-12,
                             "v_lock": 0.675, "guess": 3e-12, "name": "fit_pump_lock"}]


def test_jitter_params_take_the_node_and_the_charge_gain_at_the_lock(monkeypatch, capsys):
    osc, div, pump = bench_results()
    asked = {}

    def node_capacitance(corner_, levels, band=8):
        asked.update(levels=levels, band=band)
        return {"lock": 0.8e-12}

    monkeypatch.setattr(corner.stage_osc, "node_capacitance", node_capacitance)
    monkeypatch.setattr(corner, "lock_charge_gain", lambda corner_, pump_, cnode, v_lock, p0: 0.9)
    params, v_lock = corner.jitter_params(tt(), osc, div, pump, 3, 5)
    # band 3 runs 2.41 GHz at 0.85 V and 55 MHz/V
    assert v_lock == pytest.approx(0.85 - 10 / 55, abs=1e-6)
    assert asked == {"levels": {"lock": v_lock}, "band": 3}
    plain = corner.loop_params(osc, div, pump, 3, 5)
    assert params.c2_f == pytest.approx(1.5e-12 + 0.8e-12)
    np.testing.assert_allclose(params.icp_up_a, 0.9 * np.asarray(plain.icp_up_a), rtol=1e-12)
    np.testing.assert_allclose(params.icp_dn_a, 0.9 * np.asarray(plain.icp_dn_a), rtol=1e-12)
    values = printed(capsys.readouterr().out)
    assert values["cnode_lock_pf"] == pytest.approx(0.8)
    assert values["charge_gain_ratio_lock"] == pytest.approx(0.9)


def test_the_jitter_stage_takes_the_loop_benchs_band_and_trim(monkeypatch):
    osc, div, pump = bench_results()
    taken = {}
    monkeypatch.setattr(corner, "loop_blocks", lambda corner_: (div, pump, osc, 6, {6: (5, False)}))
    monkeypatch.setattr(corner, "jitter_params", lambda corner_, osc_, div_, pump_, band, trim: ("params", 0.9))
    monkeypatch.setattr(corner, "noise_estimate", lambda *args: taken.update(args=args[1:]))
    corner.run_jitter(tt())
    assert taken["args"] == ("jitter", "params", 0.9, 6, 5, pump)


def test_the_model_bench_takes_its_own_calibration(monkeypatch):
    osc, div, pump = bench_results()
    taken = {}
    monkeypatch.setattr(corner, "calibrate", lambda osc_, pump_: (3, {2: (1, False), 3: (6, False)}))
    monkeypatch.setattr(corner, "lock_params", lambda osc_, div_, pump_, ratios, band, trim: (band * 10 + trim, 0.7))
    monkeypatch.setattr(corner, "noise_estimate", lambda *args: taken.update(args=args[1:]))
    corner.run_noise(tt(), osc, div, pump, [1.0, 1.0, 1.0])
    assert taken["args"] == ("model", 36, 0.7, 3, 6, pump)


def fake_sources(scale=1.0):
    oscillator = {name: np.full(FREQ.size, 1e-22) for name in stage_loopnoise.OSC_SOURCES}
    oscillator["pair"] = scale * 1e-1 / FREQ**2
    total = np.sum(list(oscillator.values()), axis=0)
    pn = float(noise.dbc(np.exp(np.interp(np.log(1e6), np.log(FREQ), np.log(total)))))
    loop = {"pump": ("current", np.full(FREQ.size, 1e-24)), "r1": ("r1", np.full(FREQ.size, 1e-16)),
            "pfd": ("reference", np.full(FREQ.size, 1e-30))}
    return {"freq_hz": FREQ, "sources": oscillator, "pn_1mhz_dbc": pn}, loop


def test_the_estimate_prints_every_source_and_the_oscillators_level(monkeypatch, tmp_path, capsys):
    osc, div, pump = bench_results()
    oscillator, loop_sources = fake_sources()
    monkeypatch.setattr(stage_oscnoise, "oscillator_noise", lambda corner_, band, vctrl, freq: oscillator)
    monkeypatch.setattr(stage_loopnoise, "run", lambda *args: {"sources": dict(loop_sources)})
    monkeypatch.setattr(corner, "source_commit", lambda: "commit 0123")
    params = corner.loop_params(osc, div, pump, 3, 5, node_f=0.8e-12)
    v_lock = pll.locked_state(params).vctrl
    corner.noise_estimate(tt(tmp_path), "jitter", params, v_lock, 3, 5, pump)
    values = printed(capsys.readouterr().out)

    loop = noise.Loop.at_lock(params, v_lock)
    sources = dict(loop_sources)
    sources.update({name: ("oscillator", values_) for name, values_ in oscillator["sources"].items()})
    expected = noise.budget(loop, FREQ, sources)
    assert values["rj_ps"] == pytest.approx(expected["rj_s"] * 1e12, rel=1e-5)
    assert values["jitter_pair_ps"] == pytest.approx(expected["jitter_s"]["pair"] * 1e12, rel=1e-5)
    assert values["osc_pn_1mhz_dbc"] == pytest.approx(oscillator["pn_1mhz_dbc"], abs=1e-3)
    assert values["noise_vctrl_v"] == pytest.approx(v_lock, abs=1e-6)
    for name in list(stage_loopnoise.OSC_SOURCES) + ["pump", "r1", "pfd"]:
        assert f"locked_pn_1mhz_{name}_dbc" in values
        assert f"jitter_{name}_ps" in values
    # the pump's line is inside the loop's band at 1 MHz: (2 pi N / Icp)^2 S_i about
    icp = loop.icp_a
    rough = noise.dbc((2 * np.pi * 24 / icp) ** 2 * 1e-24)
    assert values["locked_pn_1mhz_pump_dbc"] == pytest.approx(rough, abs=3.0)
    written = json.loads((tmp_path / "phase_noise.json").read_text())
    assert "corner.py jitter at tt_27C_1v80" in written["generated_by"]
    assert written["rj_ps"] == pytest.approx(values["rj_ps"], rel=1e-5)

    # ten times the pair's noise raises its line by 10 dB wherever the loop leaves the oscillator alone
    louder, _ = fake_sources(scale=10.0)
    monkeypatch.setattr(stage_oscnoise, "oscillator_noise", lambda corner_, band, vctrl, freq: louder)
    corner.noise_estimate(tt(tmp_path), "jitter", params, v_lock, 3, 5, pump)
    again = printed(capsys.readouterr().out)
    assert again["locked_pn_1mhz_pair_dbc"] - values["locked_pn_1mhz_pair_dbc"] == pytest.approx(10.0, abs=1e-3)
    assert again["rj_ps"] > values["rj_ps"]
