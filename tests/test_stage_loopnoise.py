import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as corner_bench  # noqa: E402
from benches import stage_loopnoise as stage  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from model import noise  # noqa: E402

FREQ = noise.FREQ_HZ
SWEEP = np.logspace(3, 10, 71)
FREF = 100e6


def test_white_current_noise_through_a_window_scales_with_the_duty():
    white = np.full(SWEEP.size, 4e-21)
    for duty in (0.02, 0.05):
        np.testing.assert_allclose(stage.windowed(FREQ, SWEEP, white, duty, FREF), duty * 4e-21, rtol=1e-9)


def test_slow_current_noise_through_a_window_scales_with_the_duty_squared():
    flicker = 1e-16 / SWEEP
    duty = 0.02
    folded = stage.windowed(FREQ, SWEEP, flicker, duty, FREF)
    assert folded[0] == pytest.approx(duty**2 * 1e-16 / 1e4, rel=5e-3)
    assert folded[0] < 0.1 * duty * 1e-16 / 1e4


def test_a_window_on_a_bad_sweep_fails():
    white = np.full(SWEEP.size, 4e-21)
    with pytest.raises(MeasureError):
        stage.windowed(FREQ, SWEEP, white, 0.0, FREF)
    with pytest.raises(MeasureError):
        stage.windowed(FREQ, SWEEP, white, 1.2, FREF)
    with pytest.raises(MeasureError, match="starts above"):
        stage.windowed(FREQ, SWEEP[20:], white[20:], 0.02, FREF)
    with pytest.raises(ValueError):
        stage.windowed(FREQ, SWEEP, white[1:], 0.02, FREF)


def test_on_grid_is_exact_for_power_laws_and_needs_the_whole_grid():
    np.testing.assert_allclose(stage.on_grid(FREQ, SWEEP, 3e-9 / SWEEP**2), 3e-9 / FREQ**2, rtol=1e-9)
    with pytest.raises(MeasureError, match="cover"):
        stage.on_grid(FREQ, SWEEP[SWEEP > 2e4], np.ones(np.count_nonzero(SWEEP > 2e4)))
    with pytest.raises(MeasureError, match="positive"):
        stage.on_grid(FREQ, SWEEP, np.zeros(SWEEP.size))


def test_edge_jitter_of_slow_and_white_current_noise():
    current, slope, vdd = 400e-6, 20e9, 1.8
    span = 0.9 / 20e9
    white = 1e-23
    flat = stage.edge_jitter(FREQ, SWEEP, np.full(SWEEP.size, white), current, slope, vdd, FREF)
    np.testing.assert_allclose(flat, white * span / (current**2 * FREF), rtol=1e-12)
    slow = 1e-17 / SWEEP + white
    both = stage.edge_jitter(FREQ, SWEEP, slow, current, slope, vdd, FREF)
    expected = (span / current) ** 2 * (1e-17 / FREQ + white - slow[-1]) + slow[-1] * span / (current**2 * FREF)
    np.testing.assert_allclose(both, expected, rtol=1e-4)
    # twice the slope is half the time to mid-supply, a quarter of the slow density
    faster = stage.edge_jitter(FREQ, SWEEP, slow, current, 2 * slope, vdd, FREF)
    assert faster[0] == pytest.approx(0.25 * both[0], rel=1e-2)


def test_edge_jitter_of_impossible_edges_fails():
    noise_a2 = np.full(SWEEP.size, 1e-23)
    with pytest.raises(MeasureError):
        stage.edge_jitter(FREQ, SWEEP, noise_a2, 0.0, 20e9, 1.8, FREF)
    with pytest.raises(MeasureError):
        stage.edge_jitter(FREQ, SWEEP, noise_a2, 400e-6, -20e9, 1.8, FREF)
    with pytest.raises(MeasureError, match="ps at"):
        stage.edge_jitter(FREQ, SWEEP, noise_a2, 400e-6, 1e8, 1.8, 2.4e9)


def noise_run(bias=(3e-12, 1e-12), rest=(4e-12, 2e-12)):
    """Vectors as a .noise run with one summary a point writes them, two points."""
    vectors = {"frequency": np.array([1e3, 1e6])}
    devices = {"onoise.m.xbias.xmref.msky130_fd_pr__nfet_01v8": np.array(bias),
               "onoise_r.xcp.xslowr.rbody": np.array(rest)}
    for name, values in devices.items():
        vectors[name] = values
        if name.startswith("onoise.m."):
            vectors[name + ".1overf"] = 0.8 * values
            vectors[name + ".id"] = 0.6 * values
        else:
            vectors[name + "_thermal"] = values
            vectors[name + "_1overf"] = 0 * values
    vectors["onoise_spectrum"] = np.sqrt(np.array(bias) ** 2 + np.array(rest) ** 2)
    return vectors


def test_the_bias_blocks_share_is_split_from_the_pump():
    pump, bias = stage.split_bias(noise_run())
    np.testing.assert_allclose(bias, [9e-24, 1e-24])
    np.testing.assert_allclose(pump, [16e-24, 4e-24])
    pump, bias = stage.split_bias(noise_run(bias=(1e-12, 5e-12), rest=(1e-13, 1e-13)))
    assert bias[1] > pump[1]


def test_device_contributions_that_miss_the_whole_fail():
    vectors = noise_run()
    del vectors["onoise_r.xcp.xslowr.rbody"]
    with pytest.raises(MeasureError, match="add up"):
        stage.split_bias(vectors)
    vectors = noise_run()
    del vectors["onoise.m.xbias.xmref.msky130_fd_pr__nfet_01v8"]
    vectors["onoise_spectrum"] = np.array([4e-12, 2e-12])
    with pytest.raises(MeasureError, match="bias block"):
        stage.split_bias(vectors)
    with pytest.raises(MeasureError, match="no device"):
        stage.split_bias({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


def ramp(time, start, slope, rising, vdd=1.8):
    level = np.clip((time - start) * slope, 0, vdd)
    return level if rising else vdd - level


def chain_wave():
    """Three nodes, each a ramp of its own slope, crossing mid-supply at 1.00, 1.03 and 1.08 ns."""
    time = np.linspace(0, 2e-9, 2001)
    wave = {"time": time,
            "a": ramp(time, 1.00e-9 - 0.9 / 20e9, 20e9, True),
            "b": ramp(time, 1.03e-9 - 0.9 / 40e9, 40e9, False),
            "c": ramp(time, 1.08e-9 - 0.9 / 10e9, 10e9, True)}
    return wave


def test_edge_points_walk_back_from_the_paths_last_edge():
    paths = {"feedback": ("c", "rise", 0.5e-9, ["a", "b", "c"])}
    points = stage.edge_points(chain_wave(), 1.8, paths)
    for node, when, slope in (("a", 1.00e-9, 20e9), ("b", 1.03e-9, 40e9), ("c", 1.08e-9, 10e9)):
        assert points[node]["time_s"] == pytest.approx(when, abs=1e-15)
        assert points[node]["slope_v_per_s"] == pytest.approx(slope, rel=1e-6)
        assert points[node]["held"][node] == pytest.approx(0.9, abs=1e-9)
    # at b's crossing a has gone on rising for 0.03 ns and c has started 0.04 ns before
    assert points["b"]["held"]["a"] == pytest.approx(0.9 + 0.03e-9 * 20e9, rel=1e-6)
    assert points["b"]["held"]["c"] == pytest.approx(0.04e-9 * 10e9, rel=1e-6)


def test_edge_points_without_a_causal_chain_fail():
    wave = chain_wave()
    with pytest.raises(MeasureError, match="no rise of c"):
        stage.edge_points(wave, 1.8, {"feedback": ("c", "rise", 1.5e-9, ["a", "b", "c"])})
    late = dict(wave, a=ramp(wave["time"], 0.2e-9, 20e9, True))
    with pytest.raises(MeasureError, match="a does not cross"):
        stage.edge_points(late, 1.8, {"feedback": ("c", "rise", 0.5e-9, ["a", "b", "c"])})
    with pytest.raises(MeasureError, match="feedback path"):
        stage.edge_points(wave, 1.8, {"detector": ("c", "rise", None, ["b", "c"])})


def test_the_held_deck_holds_every_node_and_reads_each_timed_one():
    points = {node: {"held": {"a": 0.1 * index, "b": 0.9, "c": 1.7}} for index, node in enumerate("abc")}
    deck = stage.held_deck("title\nr1 a b 1k\n* timed run\n.tran 1p 1n\n.end\n", points, ["a", "c"])
    assert ".tran" not in deck and "vheld0 a 0 dc 0 ac 0" in deck
    assert deck.count("\nop\n") == 2
    assert "noise v(sense2) vheld2" in deck and "alter vheld0 dc = 0.200000" in deck
    with pytest.raises(MeasureError, match="timed run"):
        stage.held_deck("title\nr1 a b 1k\n.end\n", points, ["a"])


def measured_points(current=300e-6, slope=30e9):
    spectrum = np.full(SWEEP.size, 2e-12)
    nodes = [node for _, nodes_of, _ in stage.BLOCKS.values() for node in nodes_of]
    return {node: {"freq_hz": SWEEP, "noise_a": spectrum, "current_a": current, "slope_v_per_s": slope}
            for node in nodes}


def test_each_block_adds_its_nodes_at_the_rate_of_its_edge():
    blocks = stage.block_jitter(FREQ, measured_points(), 1.8, FREF, 24 * FREF)
    one = stage.edge_jitter(FREQ, SWEEP, np.full(SWEEP.size, 4e-24), 300e-6, 30e9, 1.8, FREF)
    kind, div2 = blocks["div2"]
    assert kind == "reference"
    np.testing.assert_allclose(div2, 4 * one, rtol=1e-12)
    np.testing.assert_allclose(blocks["div12"][1], 6 * one, rtol=1e-12)
    # both detector inputs, five nodes each
    np.testing.assert_allclose(blocks["pfd"][1], 10 * one, rtol=1e-12)
    kind, buffer = blocks["buf_out"]
    assert kind == "output"
    np.testing.assert_allclose(buffer, 4 * one / 24, rtol=1e-12)


def test_a_block_with_a_node_not_measured_fails():
    points = measured_points()
    del points["q"]["noise_a"]
    with pytest.raises(MeasureError, match="q of div2"):
        stage.block_jitter(FREQ, points, 1.8, FREF, 24 * FREF)


def oscillator_result(scale=1.0):
    sources = {name: 1e-13 * (1e6 / FREQ) ** 2 for name in stage.OSC_SOURCES}
    total = 1e-13 * len(stage.OSC_SOURCES)
    return {"freq_hz": FREQ.copy(), "sources": sources, "pn_1mhz_dbc": 10 * math.log10(scale * total / 2),
            "isf": {"phase_rad": np.zeros(3), "h_rad_per_c": np.zeros(3)}}


def test_the_oscillators_sources_pass_as_injected_at_the_oscillator():
    sources = stage.oscillator_sources(oscillator_result(), FREQ, taken=("pump", "r1"))
    assert set(sources) == set(stage.OSC_SOURCES)
    kind, values = sources["vb_temp"]
    assert kind == "oscillator"
    np.testing.assert_allclose(values, 1e-13 * (1e6 / FREQ) ** 2)


def test_a_garbled_oscillator_result_fails():
    with pytest.raises(MeasureError, match="sum to"):
        stage.oscillator_sources(oscillator_result(scale=2.0), FREQ)
    result = oscillator_result()
    del result["sources"]["nbias"]
    with pytest.raises(MeasureError, match="expected"):
        stage.oscillator_sources(result, FREQ)
    result = oscillator_result()
    result["sources"]["supply"] = result["sources"]["pair"]
    with pytest.raises(MeasureError, match="expected"):
        stage.oscillator_sources(result, FREQ)
    result = oscillator_result()
    result["sources"]["tail"] = result["sources"]["tail"][:-1]
    with pytest.raises(MeasureError):
        stage.oscillator_sources(result, FREQ)
    result = oscillator_result()
    result["sources"]["coil"] = np.full(FREQ.size, np.nan)
    with pytest.raises(MeasureError, match="non-finite"):
        stage.oscillator_sources(result, FREQ)
    with pytest.raises(MeasureError, match="grid"):
        stage.oscillator_sources(oscillator_result(), FREQ * 1.01)
    with pytest.raises(MeasureError, match="named twice"):
        stage.oscillator_sources(oscillator_result(), FREQ, taken=("pair",))
    with pytest.raises(MeasureError, match="garbled"):
        stage.oscillator_sources({"freq_hz": FREQ, "sources": {}}, FREQ)


def test_inband_phase_noise_takes_the_worst_in_either_direction():
    rising = 2e-12 * (FREQ / 1e5)
    low, high, worst = corner_bench.inband(FREQ, rising)
    assert low == pytest.approx(-120.0, abs=1e-9)
    assert high == pytest.approx(-110.0, abs=1e-9)
    assert worst == pytest.approx(-110.0, abs=1e-9)
    falling = 2e-12 * (1e5 / FREQ)
    low, high, worst = corner_bench.inband(FREQ, falling)
    assert (low, high, worst) == pytest.approx((-120.0, -130.0, -120.0), abs=1e-9)
    # a peak between the ends
    peaked = np.where(np.abs(FREQ - 3e5) < 2e4, 2e-10, 2e-12)
    assert corner_bench.inband(FREQ, peaked)[2] == pytest.approx(-100.0, abs=1e-9)
    with pytest.raises(MeasureError):
        corner_bench.inband(FREQ[FREQ > 2e6], falling[FREQ > 2e6])


class SilentCorner:
    """A corner whose decks run and write nothing."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.vdd = 1.8
        self.temp = 27.0
        self.runs = []

    def run(self, deck, name, params=None, extra=""):
        self.runs.append((name, dict(params or {})))
        return ""


def test_the_pump_deck_gets_the_loops_code_and_fails_without_its_output(tmp_path):
    corner = SilentCorner(tmp_path)
    with pytest.raises(MeasureError, match="raw"):
        stage.pump_noise(corner, 7, 5, 0.8945)
    name, params = corner.runs[0]
    assert name == "pump_noise"
    assert (params["band2"], params["band3"]) == (1, 0)
    assert (params["trim0"], params["trim1"], params["trim2"]) == (1, 0, 1)
    assert float(params["vlock"]) == pytest.approx(0.8945)
    corner = SilentCorner(tmp_path)
    with pytest.raises(MeasureError):
        stage.pump_noise(corner, 10, 3, 0.8945)
    assert corner.runs[0][1]["band2"] == 0 and corner.runs[0][1]["band3"] == 1


def test_edges_fail_without_the_transients_output(tmp_path):
    with pytest.raises(MeasureError, match="waveform"):
        stage.run_edges(SilentCorner(tmp_path))


def test_a_reset_pulse_outside_the_period_fails(tmp_path):
    with pytest.raises(MeasureError, match="reset pulse"):
        stage.run(SilentCorner(tmp_path), 7, 5, 0.89, 0.0, 7.8e3, FREF, 24)
