"""VB_TEMP's move after a band change: single bits stepped both ways against runs that hold their
code, and the band search's own sequence of codes with the frequency across the trim's two counts."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError, with_core  # noqa: E402

CYCLE = 10e-9
SETTLE_READ = 8 * CYCLE
COUNT_READ = 40 * CYCLE
WINDOW = 2e-9
EDGE = 0.1e-9
# the bits' edges a little apart, as the logic's flip-flops give them; coincident edges of three
# bits stopped the sequence run with a time step too small
SKEW = 20e-12
STEP_AT = 150e-9
TMAX = 8.3e-12
MIN_SWING = 0.2
WAVE = ["vb_temp", "tp", "tn"]

# the logic's calibration at the hot slow corner: band 8 through the start step, search trials
# 8, 4, 2 and 3, the pair 3 and 4, and the trim on band 4 (cycles from the logic's step table)
START_CYCLES = 100
SEARCH = [(8, 44), (4, 44), (2, 44), (3, 44)]
PAIR = [(3, 140), (4, 140)]
TRIM_BAND, TRIM_CYCLES, TRIM_SETTLE, TRIM_COUNT = 4, 290, 30, 256

CORE_RUN = """Xbias en start nbias iunit vb_var0 vb_var1 vb_var2 vb_temp vdd_core 0 bias
Xosc tp tn vctrl vb_var0 vb_var1 vb_var2 vb_temp band0 band1 band2 band3 nbias en vdd_core 0 osc_core
Xcoil tp tn vdd_core coil
Xpumpdiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ikick tn tp pulse(0 1m 0.1n 50p 50p 0.3n 1)

.option method=trap
.option noopiter gminsteps=1 srcsteps=1
.option rshunt=1e12
.tran 0.1n {tstop} 0 {tmax}
"""

STEP_DECK = """band kick, one code step against a held code
BAND_SOURCES
Vcore vdd_core 0 {vdd}
Vben ensrc 0 {vdd}
Ren ensrc en 1k
Vstart startsrc 0 0
Rstart startsrc start 1k

* control held at V_mid through the drive resistor, the filter's c2 against the varactors' ripple
Vctrl ctrlsrc 0 {0.472*vdd}
Rctrl ctrlsrc vctrl 1k
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

""" + CORE_RUN + """.control
run
wrdata band_kick_WAVE.txt v(vb_temp) v(tp) v(tn)
.endc
.end
"""

SEQUENCE_DECK = """band kick through the band search's codes, the trim's holds from the hold block
BAND_SOURCES
Vcore vdd_core 0 {vdd}
Vben ensrc 0 {vdd}
Ren ensrc en 1k
Vstart startsrc 0 pwl(0 {vdd} START_END {vdd} START_FALL 0)
Rstart startsrc start 1k

* V_mid through search and pair, then V_lo and V_hi
Vsel0 sel0src 0 pwl(0 0 LO_AT 0 LO_RISE {vdd} HI_AT {vdd} HI_RISE 0)
Rsel0 sel0src sel0 1k
Vsel1 sel1src 0 pwl(0 0 HI_AT 0 HI_RISE {vdd})
Rsel1 sel1src sel1 1k
Vhold holdsrc 0 {vdd}
Rhold holdsrc hold 1k
Xhold vctrl sel0 sel1 hold vdd_core 0 hold
Xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

""" + CORE_RUN + """.control
run
wrdata band_sequence.txt v(vb_temp) v(tp) v(tn) v(vctrl)
.endc
.end
"""


def band_sources(codes):
    """Each BAND bit as a PWL through 1 kOhm; codes is a list of (time, code), the first at 0."""
    if not codes or codes[0][0] != 0:
        raise MeasureError("band_sources: the first code must start at time 0")
    lines = []
    for bit in range(4):
        points = []
        level = None
        for time, code in codes:
            if not 0 <= code <= 15:
                raise MeasureError(f"band_sources: code {code} outside 0 to 15")
            new = "{vdd}" if code >> bit & 1 else "0"
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                edge = time + bit * SKEW
                points.append(f"{edge:.6g} {level} {edge + EDGE:.6g} {new}")
            level = new
        lines.append(f"Vb{bit} b{bit}src 0 pwl({' '.join(points)})")
        lines.append(f"Rb{bit} b{bit}src band{bit} 1k")
    return "\n".join(lines)


def window_mean(time, value, centre, width=WINDOW):
    """Mean of value over width around centre, which averages the tank's ripple on a bias node."""
    keep = (time >= centre - width / 2) & (time <= centre + width / 2)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples within {width:.3g} s of {centre:.4g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def moves(stepped, held, step_at, delays=(SETTLE_READ, COUNT_READ)):
    """VB_TEMP of the stepped run less that of the held run, at each delay after the step."""
    for wave in (stepped, held):
        if "time" not in wave or "vb_temp" not in wave:
            raise MeasureError("moves: a run without time or vb_temp")
        if wave["time"][-1] < step_at + max(delays) + WINDOW / 2:
            raise MeasureError("moves: a run ends before the last reading")
    before = window_mean(stepped["time"], stepped["vb_temp"], step_at - WINDOW) \
        - window_mean(held["time"], held["vb_temp"], step_at - WINDOW)
    if abs(before) > 1e-4:
        raise MeasureError(f"moves: the two runs differ by {before * 1e3:.3f} mV before the step")
    return [window_mean(stepped["time"], stepped["vb_temp"], step_at + delay)
            - window_mean(held["time"], held["vb_temp"], step_at + delay) for delay in delays]


def check_swing(wave, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.3g} s and {stop:.3g} s")
    swing = float(np.max(np.abs(wave["tp"][keep] - wave["tn"][keep])))
    if swing < MIN_SWING:
        raise MeasureError(f"oscillator dead between {start:.3g} s and {stop:.3g} s (differential peak {swing:.3f} V)")


def step_cases(bits):
    """(name, first code, second code): each bit on from code 0 and off from code 15."""
    cases = []
    for bit in bits:
        cases.append((f"bit{bit}_on", 0, 1 << bit))
        cases.append((f"bit{bit}_off", 15, 15 - (1 << bit)))
    return cases


def run_code(corner, name, first, second):
    tstop = STEP_AT + COUNT_READ + 2 * WINDOW
    deck = STEP_DECK.replace("STEP_AT", f"{STEP_AT:.6g}").replace("WAVE", name)
    deck = deck.replace("BAND_SOURCES", band_sources([(0, first), (STEP_AT, second)]))
    corner.run(deck, f"band_kick_{name}", {"tstop": f"{tstop:.6g}", "tmax": TMAX})
    wave = measure.read_wrdata(Path(corner.workdir) / f"band_kick_{name}.txt", WAVE)
    check_swing(wave, STEP_AT - 50e-9, tstop)
    return wave


def steps(corner, bits):
    held = {code: run_code(corner, f"held{code}", code, code) for code in (0, 15)}
    results = {}
    for name, first, second in step_cases(bits):
        results[name] = moves(run_code(corner, name, first, second), held[first], STEP_AT)
    return results


def schedule():
    """(time, code) changes, the trim's V_lo and V_hi count windows, and the run's end."""
    codes, time = [(0, 8)], START_CYCLES * CYCLE
    for code, cycles in SEARCH + PAIR:
        if code != codes[-1][1]:
            codes.append((time, code))
        time += cycles * CYCLE
    if TRIM_BAND != codes[-1][1]:
        codes.append((time, TRIM_BAND))
    counts = []
    for _ in ("lo", "hi"):
        counts.append((time + TRIM_SETTLE * CYCLE, time + (TRIM_SETTLE + TRIM_COUNT) * CYCLE))
        time += TRIM_CYCLES * CYCLE
    return codes, counts, time


def count_readings(wave, counts, chunk=32 * CYCLE):
    """Frequency over each count and over its first and last 32 cycles, and VB_TEMP at its ends."""
    edges = measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])
    readings = []
    for start, stop in counts:
        check_swing(wave, start, stop)
        readings.append({"f": measure.frequency(edges, start, stop),
                         "f_first": measure.frequency(edges, start, start + chunk),
                         "f_last": measure.frequency(edges, stop - chunk, stop),
                         "vb_temp_start": window_mean(wave["time"], wave["vb_temp"], start),
                         "vb_temp_stop": window_mean(wave["time"], wave["vb_temp"], stop)})
    return readings


def sequence(corner):
    codes, counts, end = schedule()
    start_end = START_CYCLES * CYCLE
    lo_at, hi_at = counts[0][0] - TRIM_SETTLE * CYCLE, counts[1][0] - TRIM_SETTLE * CYCLE
    deck = SEQUENCE_DECK.replace("BAND_SOURCES", band_sources(codes))
    for key, value in (("START_END", start_end), ("START_FALL", start_end + 0.1e-9), ("LO_AT", lo_at),
                       ("LO_RISE", lo_at + 0.1e-9), ("HI_AT", hi_at), ("HI_RISE", hi_at + 0.1e-9)):
        deck = deck.replace(key, f"{value:.6g}")
    corner.run(deck, "band_sequence", {"tstop": f"{end:.6g}", "tmax": TMAX})
    wave = measure.read_wrdata(Path(corner.workdir) / "band_sequence.txt", WAVE + ["vctrl"])
    readings = count_readings(wave, counts)
    marks = [time for time, _ in codes[1:]] + [counts[0][0], counts[1][1]]
    levels = [(time, window_mean(wave["time"], wave["vb_temp"], time - WINDOW)) for time in marks]
    return codes, readings, levels


def main(argv=None):
    parser = argparse.ArgumentParser(description="VB_TEMP's move after band changes at one corner")
    parser.add_argument("--corner", default="ss_125C_1v71")
    parser.add_argument("--dir")
    parser.add_argument("--core", help="another osc_core netlist in place of spice/osc_core.sp")
    parser.add_argument("--bits", default="0,1,2,3")
    parser.add_argument("--sequence", action="store_true", help="the band search's sequence instead of single bits")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir and str(Path(args.dir).resolve()))
    source = f"core {args.core}" if args.core else "schematic core"
    try:
        if args.core:
            with_core(corner, args.core)
        if args.sequence:
            codes, readings, levels = sequence(corner)
        else:
            results = steps(corner, [int(bit) for bit in args.bits.split(",")])
    except (SimulationError, MeasureError) as error:
        print(f"band_kick: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    print(f"band kick at {corner.name}, {source}")
    if args.sequence:
        print("codes " + ", ".join(f"{code} from {time * 1e6:.2f} us" for time, code in codes))
        for time, level in levels:
            print(f"vb_temp at {time * 1e6:.2f} us: {level:.5f} V")
        for name, reading in zip(("lo", "hi"), readings):
            for key, value in reading.items():
                scale, unit = (1e-9, "GHz") if key.startswith("f") else (1, "V")
                print(f"{name}_{key} = {value * scale:.6f}")
        delta = (readings[1]["f"] - readings[0]["f"]) / 1e6
        print(f"trim_span_mhz = {delta:.4f}")
        for name, reading in zip(("lo", "hi"), readings):
            print(f"{name}_drift_mhz = {(reading['f_last'] - reading['f_first']) / 1e6:.4f}")
            print(f"{name}_vb_temp_drift_mv = {(reading['vb_temp_stop'] - reading['vb_temp_start']) * 1e3:.4f}")
    else:
        for name, (settled, counted) in results.items():
            print(f"{name}_settle_mv = {settled * 1e3:.4f}")
            print(f"{name}_count_mv = {counted * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
