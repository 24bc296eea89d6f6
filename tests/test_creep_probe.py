import numpy as np
import pytest

from benches import creep_probe, measure
from benches.measure import MeasureError


def write_raw(path, names, data, flags="real"):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def test_read_raw_known_answer(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    data = np.column_stack([time, np.sin(time * 1e9), -time, np.full(11, 0.8)])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(tp)", "vcore#branch", "V(XOSC.Gate_Tail)"], data)
    raw = measure.read_raw(path)
    assert sorted(raw) == ["time", "v(tp)", "v(xosc.gate_tail)", "vcore#branch"]
    assert raw["v(tp)"] == pytest.approx(np.sin(time * 1e9))
    assert raw["vcore#branch"] == pytest.approx(-time)


def test_read_raw_refuses_garbled_files(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], np.column_stack([time, time])[:5])
    short.write_bytes(short.read_bytes().replace(b"No. Points: 5", b"No. Points: 11"))
    with pytest.raises(MeasureError):
        measure.read_raw(short)
    backwards = tmp_path / "back.raw"
    write_raw(backwards, ["time", "v(a)"], np.column_stack([time[::-1], time]))
    with pytest.raises(MeasureError):
        measure.read_raw(backwards)
    complex_file = tmp_path / "ac.raw"
    write_raw(complex_file, ["frequency", "v(a)"], np.column_stack([time, time]), flags="complex")
    with pytest.raises(MeasureError):
        measure.read_raw(complex_file)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n")
    with pytest.raises(MeasureError):
        measure.read_raw(text)
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_cycle_means_remove_the_ripple():
    freq = 2.4e9
    time = np.linspace(0, 40e-9, 400001)
    level = 0.8 + 1e6 * time  # 1 mV/ns under a 0.3 V ripple
    value = level + 0.3 * np.sin(2 * np.pi * freq * time) + 0.1 * np.sin(4 * np.pi * freq * time)
    edges = measure.crossings(time, np.sin(2 * np.pi * freq * time), 0.0)
    means = measure.cycle_means(time, value, edges, [(5e-9, 15e-9), (20e-9, 30e-9)])
    # whole cycles: the ripple leaves nothing and the mean is the ramp at the span's middle
    for mean, (start, stop) in zip(means, [(5e-9, 15e-9), (20e-9, 30e-9)]):
        inside = edges[(edges >= start) & (edges <= stop)]
        assert mean == pytest.approx(0.8 + 1e6 * (inside[0] + inside[-1]) / 2, abs=2e-6)


def test_cycle_means_need_cycles_inside_the_run():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.arange(1, 10) * 1e-9
    with pytest.raises(MeasureError):
        measure.cycle_means(time, time, edges, [(2.5e-9, 2.9e-9)])
    with pytest.raises(MeasureError):
        measure.cycle_means(time[:500], time[:500], edges, [(1e-9, 9e-9)])


def test_attribute_splits_the_movement():
    freqs = [2.4e9 - 50e3, 2.4e9, 2.4e9 + 100e3, 2.4e9 + 30e3]
    means = {"a": [0.0, 0.0, 1e-3, 2e-3], "b": [0.0, 1e-3, 1e-3, 0.0]}
    slopes = {"a": 100e6, "b": -20e6}
    moved, shares, total, left = creep_probe.attribute(freqs, means, slopes, reference=1)
    assert moved == pytest.approx([-50e3, 0, 100e3, 30e3])
    assert shares["a"] == pytest.approx([0, 0, 100e3, 200e3])
    assert shares["b"] == pytest.approx([20e3, 0, 0, 20e3])
    assert left == pytest.approx([-70e3, 0, 0, -190e3])


def test_windows_and_forcing():
    assert creep_probe.windows((1, 2, 4, 8), stop=5) == [(1, 2), (2, 4)]
    line = creep_probe.forcing("vb_var0", 1.02)
    assert line.startswith("bforce_vb_var0 vb_var0 0 i={(v(vb_var0) - 1.020000) / 10.0}")
    inner = creep_probe.forcing("gate_sw", 1.1)
    assert "xosc.gate_sw 0" in inner


def test_deck_text_replaces_the_output():
    text = creep_probe.deck_text(creep_probe.NODES[:2], "x.raw", "* extra\n")
    assert "wrdata" not in text
    assert "write x.raw v(tp) v(tn) v(vctrl) v(vb_var0)" in text
    assert text.index("* extra") < text.index(".control")


def test_reference_window_after_the_release():
    spans = creep_probe.windows(stop=400e-9)
    assert spans[creep_probe.reference_window(spans, 15e-9)] == (30e-9, 40e-9)
    assert spans[creep_probe.reference_window(spans, 60e-9)] == (70e-9, 80e-9)
    with pytest.raises(MeasureError):
        creep_probe.reference_window(spans, 500e-9)


def tank(freq_of_time, stop=1.3e-6, step=10e-12):
    time = np.arange(0, stop, step)
    freq = freq_of_time(time)
    phase = np.concatenate(([0.0], np.cumsum((freq[1:] + freq[:-1]) / 2) * step))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_creep_share_of_a_steady_tank_is_nil():
    edges = tank(lambda time: np.full(time.size, 2.4e9 + 30e3))
    assert creep_probe.creep_share(edges, 36e-9, (20e-9, 32e-9)) < 0.5


def test_creep_share_grows_with_the_creep():
    def creeping(size):
        return tank(lambda time: 2.4e9 + size * (1 - np.exp(-time / 0.7e-6)))
    small = creep_probe.creep_share(creeping(-50e3), 36e-9, (20e-9, 32e-9))
    large = creep_probe.creep_share(creeping(-500e3), 36e-9, (20e-9, 32e-9))
    assert 1 < small < large
    assert large == pytest.approx(10 * small, rel=0.1)
    with pytest.raises(MeasureError):
        creep_probe.creep_share(creeping(-50e3)[:400], 36e-9, (20e-9, 32e-9))
