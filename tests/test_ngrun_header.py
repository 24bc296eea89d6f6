import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngrun  # noqa: E402


def test_nominal_corner_takes_the_kits_typical_res_and_cap_files():
    header = ngrun.corner_header("tt_27C_1v80")
    assert "rescap/res_typical__cap_typical.spice" in header
    assert "rescap/res_typical__cap_typical__lin.spice" in header
    assert "rescap/res_high__cap_high.spice" in ngrun.corner_header("ss_125C_1v71")


def test_a_missing_res_and_cap_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngrun, "COMBINED", tmp_path)
    with pytest.raises(ngrun.SimulationError, match="no such file"):
        ngrun.corner_header("tt_27C_1v80")
