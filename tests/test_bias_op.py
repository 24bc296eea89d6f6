import pytest

from benches import bias_op


def table(**moves):
    levels = {"vb_var0": 0.885, "vb_var1": 1.05, "vb_var2": 1.62, "vb_temp": 0.89, "nbias": 0.72,
              "iunit": 20e-6, "supply": 150e-6}
    levels.update(moves)
    return {"tt_27C_1v80": levels}


def test_levels_within_tolerance_hold():
    lines, good = bias_op.compare(table(), table(vb_temp=0.89 - 0.7e-3, iunit=20e-6 * 1.001))
    assert good
    assert "-0.700 mV" in lines[0]


@pytest.mark.parametrize("moves", [{"vb_var0": 0.885 + 2e-3}, {"nbias": 0.72 - 2e-3},
                                   {"iunit": 20e-6 * 1.003}, {"iunit": 20e-6 * 0.997}])
def test_a_moved_level_fails_either_way(moves):
    _, good = bias_op.compare(table(), table(**moves))
    assert not good
    _, good = bias_op.compare(table(**moves), table())
    assert not good


def test_a_corner_missing_from_the_new_table_fails():
    lines, good = bias_op.compare(table(), {})
    assert not good
    assert "missing" in lines[0]


def test_a_garbled_table_fails():
    with pytest.raises(KeyError):
        bias_op.compare(table(), {"tt_27C_1v80": {"vb_var0": 0.885}})
