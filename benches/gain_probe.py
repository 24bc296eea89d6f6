"""The pump's charge gain ratios of the model bench at one corner, without the model bench.

    python3 benches/gain_probe.py --corner NAME --dir DIR [--trace] [--cells FILE]

The oscillator's share of the VCTRL node is given (--cnode) rather than measured, which saves
most of the time, so the ratios compare pump variants and differ from the model bench's by a
few percent. The detector's static offset is kept in DIR/gain_inputs.json for --cached runs.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_div, stage_loop, stage_pump  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402

PFD_CODE = stage_pump.PFD_CODE
TRACE_NODES = ["v(up)", "v(dn)", "v(upb)", "v(dnb)", "v(vctrl)", "v(xcp.source)", "v(xcp.sink)",
               "v(xcp.dump)", "v(xcp.pg)", "v(xcp.nb)", "v(xcp.rep)", "v(xcp.vctrl_slow)",
               "v(ref)", "v(fb)", "i(vpump)",
               "@m.xcp.xupon.msky130_fd_pr__pfet_01v8[id]", "@m.xcp.xupoff.msky130_fd_pr__pfet_01v8[id]",
               "@m.xcp.xdnon.msky130_fd_pr__nfet_01v8[id]", "@m.xcp.xdnoff.msky130_fd_pr__nfet_01v8[id]",
               "@m.xcp.xsource.msky130_fd_pr__pfet_01v8_lvt[id]", "@m.xcp.xsink.msky130_fd_pr__nfet_01v8[id]"]
TRACE_NAMES = ["up", "dn", "upb", "dnb", "vctrl", "source", "sink", "dump", "pg", "nb", "rep",
               "vctrl_slow", "ref", "fb", "i_pump", "i_upon", "i_upoff", "i_dnon", "i_dnoff",
               "i_source", "i_sink"]


def traced_deck(name):
    """The fitted loop deck, writing the pump's inner nodes as well."""
    text = (stage_loop.BENCHES / "loop_fit.sp").read_text()
    nodes = " ".join(TRACE_NODES)
    for old, new in ((".save v(ref)", f".save {nodes} v(ref)"),
                     ("wrdata loop_wave.txt", f"wrdata trace_{name}.txt {nodes}\nwrdata loop_wave.txt")):
        if text.count(old) != 1:
            raise MeasureError(f"traced_deck: '{old}' is not in the deck once")
        text = text.replace(old, new)
    return text


def with_cells(corner, text):
    """The corner's cells with each subcircuit of text in place of the project's own."""
    cells = Path(corner.netlist).read_text()
    for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I):
        pattern = rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?"
        found = re.search(pattern, text, re.M | re.I | re.S)
        if found is None or len(re.findall(pattern, cells, re.M | re.I | re.S)) != 1:
            raise MeasureError(f"with_cells: {name} is not in the cells once")
        cells = re.sub(pattern, lambda _: found.group(0).rstrip("\n") + "\n", cells, flags=re.M | re.I | re.S)
    Path(corner.netlist).write_text(cells)


def slow_inputs(corner, cached):
    """Static offset and DC design current of the detector and pump, from the pump_pfd deck."""
    path = Path(corner.workdir) / "gain_inputs.json"
    if cached and path.exists():
        return json.loads(path.read_text())
    unit = stage_pump.unit_current(corner)
    taps, _ = stage_pump.run_hold(corner)
    currents = stage_pump.run_pump(corner, {PFD_CODE}, taps)[PFD_CODE]
    design = float(np.mean([currents["up"][1], currents["dn"][1]]))
    timing = stage_pump.detector_timing(corner, design)
    p0 = stage_div.run(corner, full=False)["p0_period"]
    inputs = {"unit_a": unit, "hold_v": taps, "p0_period": {key: np.asarray(value).tolist()
                                                             for key, value in p0._asdict().items()},
              "static_offset_s": timing["static_offset_s"],
              "reset_pulse_s": timing["reset_pulse_s"], "reset_mismatch_s": timing["reset_mismatch_s"],
              "pump_turn_on_s": timing["pump_turn_on_s"], "power_w": timing["power_w"]}
    path.write_text(json.dumps(inputs, indent=1))
    return inputs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--trace", action="store_true")
    parser.add_argument("--cached", action="store_true", help="reuse the offset of an earlier run")
    parser.add_argument("--cnode", type=float, default=0.7, help="oscillator's node share, pF")
    parser.add_argument("--levels", default="lo,mid,hi")
    parser.add_argument("--cells", help="subcircuits to try in place of the project's own")
    args = parser.parse_args()
    corner = Corner(args.corner, args.dir)
    try:
        if args.cells:
            with_cells(corner, Path(args.cells).read_text())
        inputs = slow_inputs(corner, args.cached)
        p0 = stage_div.PeriodTable(**{key: np.asarray(value) if key in ("cycles", "volts") else value
                                      for key, value in inputs["p0_period"].items()})
        taps = stage_pump.run_hold(corner)[0]
        currents = stage_pump.run_pump(corner, {PFD_CODE}, taps)[PFD_CODE]
        scale = inputs["unit_a"] / stage_pump.BENCH_UNIT_A
        for key in ("static_offset_s", "reset_pulse_s", "reset_mismatch_s", "pump_turn_on_s"):
            print(f"{key[:-2]}_ps = {inputs[key] * 1e12:.4g}")
        high, trim = PFD_CODE
        for name in args.levels.split(","):
            index = stage_pump.HOLDS.index(name)
            level = taps[name]
            deck = traced_deck(name) if args.trace else stage_loop.BENCHES / "loop_fit.sp"
            fit = stage_loop.FitDeck(corner, high << 2, trim, p0, deck=deck)
            probe = fit.pump_probe(level, args.cnode * 1e-12, level, inputs["static_offset_s"],
                                   name=f"fit_pump_{name}")
            up, down = (currents[side][index] * scale for side in ("up", "dn"))
            print(f"hold_{name}_v = {level:.4f}")
            print(f"icp_up_{name}_ua = {up * 1e6:.2f}")
            print(f"icp_dn_{name}_ua = {down * 1e6:.2f}")
            print(f"gain_{name}_ua = {probe['gain_a'] * 1e6:.2f}")
            print(f"locked_error_{name}_ps = {probe['error_s'] * 1e12:.2f}")
            print(f"memory_{name}_ff = {probe['slope_f'] * 1e15:.3f}")
            print(f"charge_gain_ratio_{name} = {probe['gain_a'] / (0.5 * (up + down)):.4f}", flush=True)
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"gain_probe: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
