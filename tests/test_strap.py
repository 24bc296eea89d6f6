import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import osc_core  # noqa: E402


def coil_straps(text):
    found = dict(re.findall(r"^(rstrap[pn])\s+\S+\s+\S+\s+coil_metal\s+(\S+)\s*$", text, re.M))
    if set(found) != {"rstrapp", "rstrapn"}:
        raise ValueError(f"the coil has straps {sorted(found)}, not rstrapp and rstrapn")
    return {name: float(value) for name, value in found.items()}


def test_a_strap_of_ten_squares():
    assert osc_core.strap_ohms((0.0, 0.0, 10.0, 100.0)) == pytest.approx(0.29)
    assert osc_core.strap_ohms((0.0, 0.0, 10.0, 100.0), "met4") == pytest.approx(0.47)


def test_current_runs_along_y():
    assert osc_core.strap_ohms((0.0, 0.0, 100.0, 10.0)) == pytest.approx(0.0029)


@pytest.mark.parametrize("box, metal", [((0.0, 0.0, 0.0, 10.0), "met5"), ((0.0, 10.0, 5.0, 0.0), "met5"), ((0.0, 0.0, 5.0, 10.0), "met9")])
def test_no_strap_raises(box, metal):
    with pytest.raises(ValueError):
        osc_core.strap_ohms(box, metal)


def test_drawn_strap_is_short_and_wide():
    box = osc_core.TANK_STRAP
    assert box[2] - box[0] > 10.0
    assert 0.01 < osc_core.strap_ohms() < 0.2


def test_coil_carries_the_drawn_straps():
    straps = coil_straps((ROOT / "spice" / "coil.sp").read_text())
    for value in straps.values():
        assert value == pytest.approx(osc_core.strap_ohms(), abs=5e-5)


def test_a_coil_without_straps_fails():
    with pytest.raises(ValueError):
        coil_straps("rp xp CT coil_metal 1.371\nrstrapp TP tp_coil coil_metal 0.07\n")
