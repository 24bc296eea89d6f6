import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import gain_probe  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

CELLS = """.subckt lpf VCTRL VSS
r1 VCTRL zero 7k
.ends lpf
.subckt cp UP DN VCTRL
xdumpcap dump VSS cap w=22.21 l=22.21
.ends cp
.subckt hold VCTRL
r2 VCTRL 0 1meg
.ends hold
"""


class Cells:
    def __init__(self, path):
        self.netlist = path
        path.write_text(CELLS)


def test_one_subcircuit_is_replaced_and_the_rest_kept(tmp_path):
    corner = Cells(tmp_path / "cells.spice")
    gain_probe.with_cells(corner, ".subckt cp UP DN VCTRL\nxdumpcap dump VSS cap w=63.1 l=63.1\n.ends cp\n")
    text = corner.netlist.read_text()
    assert "w=63.1" in text and "w=22.21" not in text
    assert text.count(".subckt") == 3
    assert "r1 VCTRL zero 7k" in text and "r2 VCTRL 0 1meg" in text


def test_an_unknown_subcircuit_fails(tmp_path):
    corner = Cells(tmp_path / "cells.spice")
    with pytest.raises(MeasureError):
        gain_probe.with_cells(corner, ".subckt pfd REF FB\n.ends pfd\n")
    assert corner.netlist.read_text() == CELLS


def test_the_traced_deck_writes_the_pump_nodes():
    deck = gain_probe.traced_deck("lo")
    assert "wrdata trace_lo.txt" in deck and "wrdata loop_wave.txt" in deck
    saved = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert all(node in saved for node in gain_probe.TRACE_NODES)
    assert len(gain_probe.TRACE_NODES) == len(gain_probe.TRACE_NAMES)
