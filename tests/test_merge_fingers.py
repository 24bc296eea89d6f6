import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* osc_core, extracted by Magic
.subckt osc_core TP TN tail VSS
X0 TP TN tail VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.5 ps=4.1 w=5 l=0.25
X1 tail TN TP VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.3 ps=2.0 w=5 l=0.25
X2 TN TP tail VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.5 ps=4.1 w=5 l=0.25
X3 TP TN tail VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.5 ps=4.1 w=5 l=0.5
X4 TP bankp sky130_fd_pr__cap_mim_m3_1 l=6.765 w=7
C0 TP TN 5.7e-14
.ends osc_core
"""


def merged(text=NETLIST):
    return merge_fingers.merge(text.splitlines())


def transistor(lines, drain, gate, source, length):
    found = [merge_fingers.parse_mos(line) for line in lines]
    return [item for item in found if item and item[:3] == (drain, gate, source) and item[5]["l"] == length]


def test_fingers_either_way_round_become_one_device_with_their_junctions_on_the_right_nets():
    lines = merged()
    [(_, _, _, _, _, sizes)] = transistor(lines, "TP", "TN", "tail", 0.25)
    assert sizes["w"] == pytest.approx(10) and sizes["nf"] == 2
    # X1 is drawn from tail to TP, so its source junction belongs to TP's side
    assert sizes["ad"] == pytest.approx(0.7 + 0.3) and sizes["as"] == pytest.approx(0.5 + 0.2)
    assert sizes["pd"] == pytest.approx(5.3 + 2.0) and sizes["ps"] == pytest.approx(4.1 + 1.0)


def test_other_gates_lengths_and_elements_stay_apart():
    lines = merged()
    assert len(transistor(lines, "TN", "TP", "tail", 0.25)) == 1
    assert len(transistor(lines, "TP", "TN", "tail", 0.5)) == 1
    assert "X4 TP bankp sky130_fd_pr__cap_mim_m3_1 l=6.765 w=7" in lines
    assert "C0 TP TN 5.7e-14" in lines
    assert lines[-1] == ".ends osc_core"
    assert sum(1 for line in lines if merge_fingers.parse_mos(line)) == 3


def test_garbled_netlists_fail():
    with pytest.raises(merge_fingers.NetlistError, match="terminals"):
        merged(NETLIST.replace("X3 TP TN tail VSS", "X3 TP TN tail"))
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merged(NETLIST.replace("w=5 l=0.5", "w=five l=0.5"))
    with pytest.raises(merge_fingers.NetlistError, match=".ends"):
        merged(NETLIST.replace(".ends osc_core\n", ""))


def test_main_writes_the_file_and_refuses_a_missing_one(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    assert merge_fingers.main([str(tmp_path / "in.spice"), str(tmp_path / "out.spice")]) == 0
    assert "generated" in (tmp_path / "out.spice").read_text().splitlines()[0]
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
