"""Uniformity of the bank's steps: each code's frequency step against a binary bank's, and each
code's added capacitance against whole units, on the core that the netlist holds."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import stage_osc  # noqa: E402
from benches.measure import MeasureError, read_wrdata  # noqa: E402
from benches.ngrun import Corner, SimulationError, with_core  # noqa: E402

CODES = range(16)
F_AC = 2.4e9
AC_FILE = "bank_ac.txt"

AC_DECK = """bank capacitance, every code at V_mid
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

Vcore vdd_core 0 {vdd}
Vben ensrc 0 {vdd}
Ren ensrc en 1k
Vstart startsrc 0 0
Rstart startsrc start 1k
Vb0 b0src 0 {bit0*vdd}
Rb0 b0src band0 1k
Vb1 b1src 0 {bit1*vdd}
Rb1 b1src band1 1k
Vb2 b2src 0 {bit2*vdd}
Rb2 b2src band2 1k
Vb3 b3src 0 {bit3*vdd}
Rb3 b3src band3 1k
Vctrl vctrl 0 {0.472*vdd}

Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil
Xpumpdiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential test current; the coil's own susceptance is the same in every code and drops out
Iprobe tn tp dc 0 ac 1
.option rshunt=1e12
.control
set appendwrite
foreach value CODES
  alterparam code = $value
  reset
  ac lin 1 FREQ FREQ
  let ydiff = imag(1/(v(tp) - v(tn)))
  wrdata bank_ac.txt ydiff
  destroy all
end
.endc
.end
"""


def ideal_frequencies(freqs):
    """A binary bank's frequencies through the same two ends: f(k) = f(0) sqrt(C0 / (C0 + k Cu)),
    with C0 / Cu from f(0) and f(15)."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (16,) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("ideal_frequencies: need 16 positive frequencies")
    ratio = (freqs[0] / freqs[-1]) ** 2 - 1
    if ratio <= 0:
        raise MeasureError("ideal_frequencies: code 15 is not below code 0")
    units = 15 / ratio
    return freqs[0] * np.sqrt(units / (units + np.arange(16)))


def step_table(freqs):
    """Each code's step down from the code below it, the binary bank's step, and their ratio."""
    freqs = np.asarray(freqs, dtype=float)
    ideal = ideal_frequencies(freqs)
    steps = freqs[:-1] - freqs[1:]
    ideal_steps = ideal[:-1] - ideal[1:]
    if np.any(steps <= 0):
        raise MeasureError("step_table: the frequency does not fall with every code")
    return steps, ideal_steps, steps / ideal_steps


def unit_departures(capacitances):
    """Each code's added capacitance in units of a fifteenth of code 15's, less the code."""
    caps = np.asarray(capacitances, dtype=float)
    if caps.shape != (16,) or not np.all(np.isfinite(caps)):
        raise MeasureError("unit_departures: need 16 finite capacitances")
    added = caps - caps[0]
    unit = added[-1] / 15
    if unit <= 0:
        raise MeasureError("unit_departures: code 15 adds no capacitance")
    return added / unit - np.arange(16), unit


def capacitances(corner):
    """Differential capacitance of the loaded tank at each code, from its susceptance at F_AC."""
    work = Path(corner.workdir)
    (work / AC_FILE).unlink(missing_ok=True)
    deck = AC_DECK.replace("CODES", " ".join(str(code) for code in CODES)).replace("FREQ", f"{F_AC:.6g}")
    corner.run(deck, "bank_ac")
    data = np.loadtxt(work / AC_FILE, ndmin=2) if (work / AC_FILE).exists() else None
    if data is None or data.shape != (16, 2):
        raise MeasureError(f"{AC_FILE}: expected one susceptance for each of 16 codes")
    return data[:, 1] / (2 * np.pi * F_AC)


def report(freqs, caps):
    steps, ideal, ratios = step_table(freqs)
    departures, unit = unit_departures(caps)
    lines = ["| Code | f at V_mid (GHz) | Step (MHz) | Binary step (MHz) | Ratio | Added C (units) |",
             "|---:|---:|---:|---:|---:|---:|"]
    for code in CODES:
        cells = [f"{code}", f"{freqs[code] / 1e9:.4f}"]
        if code == 0:
            cells += ["", "", ""]
        else:
            cells += [f"{steps[code - 1] / 1e6:.1f}", f"{ideal[code - 1] / 1e6:.1f}", f"{ratios[code - 1]:.3f}"]
        cells.append(f"{code + departures[code]:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    summary = {"largest_step_over_mean": float(np.max(steps) / np.mean(steps)),
               "step_ratio_min": float(np.min(ratios)), "step_ratio_max": float(np.max(ratios)),
               "departure_max_units": float(np.max(np.abs(departures))), "unit_ff": unit * 1e15}
    return "\n".join(lines), summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="the bank's step uniformity at one corner")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--dir")
    parser.add_argument("--core", help="an extracted osc_core netlist in place of the schematic")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir and str(Path(args.dir).resolve()))
    try:
        if args.core:
            with_core(corner, args.core)
        mid = stage_osc.hold_levels(corner.vdd)["mid"]
        # one band a run, because the stage's overlap needs two levels a band
        freqs = np.array([stage_osc.run(corner, bands=[code], skip=("hold", "start", "cnode"),
                                        levels=[mid])["f_vmid_hz"][code] for code in CODES])
        table, summary = report(freqs, capacitances(corner))
    except (SimulationError, MeasureError) as error:
        print(f"bank_steps: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    source = f"extracted core {args.core}" if args.core else "schematic core"
    print(f"bank steps at {corner.name}, {source}, VCTRL at V_mid\n")
    print(table + "\n")
    for name, value in summary.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
