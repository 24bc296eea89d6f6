import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import plot_noise  # noqa: E402

FREQ = np.logspace(4, np.log10(50e6), 241)


def spectra_of(names):
    return {name: np.full(FREQ.size, 1e-14 * (index + 1)) for index, name in enumerate(names)}


def every_source():
    return [name for names in plot_noise.GROUPS.values() for name in names]


def test_groups_add_spectra_and_jitter_in_quadrature():
    spectra = spectra_of(every_source())
    jitter = {name: 0.1 for name in spectra}
    groups = plot_noise.grouped(spectra, jitter)
    values, rss = groups["pump and detector"]
    np.testing.assert_allclose(values, spectra["pump"] + spectra["pfd"])
    assert rss == pytest.approx(0.1 * math.sqrt(2))
    assert groups["R1"][1] == pytest.approx(0.1)


def test_a_source_outside_the_groups_or_a_missing_one_fails():
    names = every_source()
    with pytest.raises(ValueError, match="supply"):
        plot_noise.grouped(spectra_of(names + ["supply"]), {})
    with pytest.raises(ValueError, match="coil"):
        plot_noise.grouped(spectra_of([name for name in names if name != "coil"]), {})


def test_the_plot_is_written(tmp_path):
    spectra = spectra_of(every_source())
    data = {"freq_hz": FREQ.tolist(), "s_phi": {name: values.tolist() for name, values in spectra.items()},
            "total": np.sum(list(spectra.values()), axis=0).tolist(), "rj_ps": 0.9,
            "jitter_ps": {name: 0.1 for name in spectra}, "corner": "tt_27C_1v80", "band": 8, "vctrl_v": 0.85}
    output = tmp_path / "noise.png"
    plot_noise.plot(data, output)
    assert output.stat().st_size > 1000
