import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import SimulationError, mos_devices, netlist_text  # noqa: E402

EXTRACTED = """* extracted
.subckt osc_core TP TN VCTRL VB_VAR0 VB_VAR1 VB_VAR2 VB_TEMP BAND0 BAND1 BAND2 BAND3 NBIAS EN VDD VSS
X0 TP TN tail VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.25
X1 tail TP TN VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.25
X2 TN TP tail VSS
+ sky130_fd_pr__nfet_01v8 w=5 l=0.25
X3 TP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
X4 tail gate_tail VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X5 TP TN varp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 TP VSS 1.5f
.ends
"""


def test_pair_found_by_nets_on_the_schematic():
    text = (Path(__file__).resolve().parent.parent / "spice" / "osc_core.sp").read_text()
    assert stage_osc.pair_devices(text) == {"TP": ["xmpairp"], "TN": ["xmpairn"]}


def test_pair_found_on_an_extracted_netlist_with_fingers_either_way_round():
    sides = stage_osc.pair_devices(EXTRACTED)
    assert sides == {"TP": ["x0"], "TN": ["x1", "x2"]}
    lines = stage_osc.pair_gm_lines(EXTRACTED)
    assert lines[0] == "let gm_pairp = 0"
    assert "let gm_pairn = gm_pairn + @m.xosc.x2.msky130_fd_pr__nfet_01v8[gm]" in lines
    assert lines[-1] == "print gm_pairp gm_pairn"


def test_a_netlist_without_the_pair_or_the_core_fails():
    no_pair = EXTRACTED.replace("X1 tail TP TN", "X1 tail VSS TN").replace("X2 TN TP tail", "X2 TN VSS tail")
    with pytest.raises(MeasureError, match="TN"):
        stage_osc.pair_devices(no_pair)
    with pytest.raises(SimulationError, match="no subcircuit"):
        stage_osc.pair_devices("* empty\n")
    with pytest.raises(SimulationError, match="terminals"):
        mos_devices(EXTRACTED.replace("X4 tail gate_tail VSS VSS", "X4 tail gate_tail VSS"), "osc_core",
                    "sky130_fd_pr__nfet_01v8")


def test_includes_are_read_in(tmp_path):
    (tmp_path / "core.spice").write_text(EXTRACTED)
    (tmp_path / "all.spice").write_text("* cells\n.include core.spice\n")
    assert "X2 TN TP tail VSS" in netlist_text(tmp_path / "all.spice")


def test_start_deck_gets_the_probe_in_place_of_its_marker():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "osc_start.sp").read_text()
    probed = stage_osc.with_pair_probes(deck, EXTRACTED)
    assert "* pair probes" not in probed and "@m.xosc.x0.msky130_fd_pr__nfet_01v8[gm]" in probed
    with pytest.raises(MeasureError):
        stage_osc.with_pair_probes("title\n.end\n", EXTRACTED)
