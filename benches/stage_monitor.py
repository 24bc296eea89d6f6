"""Monitor bench: the logic's frequency readings and band table on the divider's phase timing."""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import stage_div, stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402

LOGIC = ROOT / "benches" / "logic"
FREF = 100e6
N = 24
F_TARGET = N * FREF
PHASES = stage_div.PHASES
BANDS = 16
WINDOW = 32
TABLE_WINDOW = 256

# steps of 8.25 counts from 332 counts span every corner's band range at four fractions of a count
GRID_HZ = tuple((332 + 8.25 * k) * 2 * FREF / WINDOW for k in range(14))

# REF restarts this long after P0's edge, at golden-ratio steps through P0's period, so that at
# any frequency the windows open at well spread points of the phases' spacing; the half step
# keeps REF off the phases' own edges at 2.400 GHz
OFFSETS_PS = tuple(round(1e12 / FREF * (((k + 0.5) * 0.6180339887) % 1)) for k in range(16))


def phase_skews(offsets, period):
    """Each phase's rising-edge delay from even spacing, from its mean delay after P0.

    A phase more than half a spacing from its place is out of order and is refused.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (PHASES,) or not np.all(np.isfinite(offsets)):
        raise MeasureError(f"phase_skews: expected {PHASES} finite offsets, got {offsets.shape}")
    if not period > 0:
        raise MeasureError("phase_skews: period must be positive")
    skews = offsets - np.arange(PHASES) * period / PHASES
    if np.max(np.abs(skews)) >= period / (2 * PHASES):
        raise MeasureError(f"phase_skews: a phase lies {np.max(np.abs(skews)) * 1e12:.0f} ps from "
                           "even spacing, out of order")
    return skews


def divider_skews(data, vdd):
    """Phase skews from a divider run at 2.400 GHz, with the run's own timing figures."""
    timing = stage_div.measure_main(data, vdd, F_TARGET)
    return phase_skews(timing["phase_offsets_s"], N / F_TARGET), timing


def source_delays_ns(skews):
    """Skews as the phase source's own delays, which cannot be negative."""
    skews = np.asarray(skews, dtype=float)
    return [float(value) for value in (skews - skews.min()) * 1e9]


def count_hz(count, cycles):
    """Frequency that a count over a window of cycles stands for."""
    if cycles not in (WINDOW, 128, TABLE_WINDOW):
        raise MeasureError(f"count_hz: no window of {cycles} cycles")
    return count * 2 * FREF / cycles


def parse_readings(text):
    """Readings of a monitor run: point, frequency, offset, window, count and done latency."""
    pattern = re.compile(r"reading point=(\S+) f_hz=(\S+) offset_ps=(\d+) cycles=(\d+) "
                         r"count=(\d+) done_after=(\d+)$")
    readings = []
    for line in text.splitlines():
        if not line.startswith("reading "):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise MeasureError(f"monitor reading without a count: {line.strip()!r}")
        point, f_hz, offset, cycles, count, after = match.groups()
        readings.append({"point": point, "f_hz": float(f_hz), "offset_ps": int(offset),
                         "cycles": int(cycles), "count": int(count), "done_after": int(after)})
    if not readings:
        raise MeasureError("no monitor readings in the log")
    latencies = {reading["done_after"] - reading["cycles"] for reading in readings}
    if len(latencies) != 1:
        raise MeasureError(f"done came at {sorted(latencies)} cycles past the window, not one latency")
    if min(latencies) < 0:
        raise MeasureError("done came before the window's end")
    return readings


def reading_errors(readings):
    """Each reading's |count x LSB - f| in Hz."""
    return [abs(count_hz(reading["count"], reading["cycles"]) - reading["f_hz"])
            for reading in readings]


def worst_reading(readings):
    """The reading with the largest error, and that error in Hz."""
    if not readings:
        raise MeasureError("worst_reading: no readings")
    errors = reading_errors(readings)
    index = int(np.argmax(errors))
    return readings[index], errors[index]


def expected_points(readings, points, offsets):
    """Raise unless every point was read at every offset."""
    found = {(reading["point"], reading["offset_ps"]) for reading in readings}
    missing = [(point, offset) for point in points for offset in offsets
               if (point, offset) not in found]
    if missing:
        raise MeasureError(f"{len(missing)} readings missing, first {missing[0]}")


def parse_table(text):
    """Sixteen table entries and the status of a test-mode run."""
    for line in text.splitlines():
        if line.startswith("trouble "):
            raise MeasureError(f"test mode: {line[len('trouble '):].strip()}")
    status = re.search(r"^status value=(\d+) cycles=(\d+)$", text, re.M)
    if not status:
        raise MeasureError("test mode: no status in the log")
    if not int(status.group(1)) & 0x8:
        raise MeasureError(f"test mode: TABLE_DONE never set in {status.group(2)} cycles "
                           f"(STATUS {int(status.group(1)):#06x})")
    entries = {}
    for band, count in re.findall(r"^entry band=(\d+) count=(\d+)$", text, re.M):
        if int(band) in entries:
            raise MeasureError(f"test mode: band {band} read twice")
        entries[int(band)] = int(count)
    if sorted(entries) != list(range(BANDS)):
        raise MeasureError(f"test mode: table holds bands {sorted(entries)}, not 0 to {BANDS - 1}")
    return [entries[band] for band in range(BANDS)]


def table_errors(table, bands_hz):
    """|TABLE[k] x 2 fref / 256 - f_k| of every band, in Hz."""
    if len(table) != BANDS or len(bands_hz) != BANDS:
        raise MeasureError(f"table_errors: {len(table)} entries and {len(bands_hz)} bands, "
                           f"expected {BANDS}")
    return [abs(count_hz(count, TABLE_WINDOW) - f) for count, f in zip(table, bands_hz)]


def is_sample(environ, header_text):
    """Whether this run is a mismatch sample: a seed from signoff, and mismatch on in the header."""
    seeded = bool(environ.get("SIGNOFF_SEED", "").strip())
    switch = re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header_text, re.M | re.I)
    if switch is None:
        raise MeasureError("the corner's header does not set MC_MM_SWITCH")
    mismatch = float(switch.group(1)) != 0
    if seeded != mismatch:
        raise MeasureError(f"SIGNOFF_SEED {'set' if seeded else 'empty'} but MC_MM_SWITCH "
                           f"{switch.group(1)} in the header")
    return seeded


def band_points(corner):
    """Each band's frequency with VCTRL on the hold block's own mid tap, one short point each."""
    return [stage_osc.hold_point(corner, band, stage_osc.SETTLE, stage_osc.TPOINT)
            for band in range(BANDS)]


def icarus(corner, name, toplevel, sources, testcase, setup):
    """Build and run one cocotb test in Icarus; its output goes to NAME.log in the run folder."""
    from cocotb_tools.runner import get_results, get_runner

    work = Path(corner.workdir)
    build = work / f"{name}_build"
    setting = work / f"{name}.json"
    setting.write_text(json.dumps(setup))
    log = work / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(path) for path in sources], hdl_toplevel=toplevel, build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1fs"), always=True,
                     log_file=work / f"{name}_compile.log")
        results = runner.test(test_module="monitor_bench", hdl_toplevel=toplevel, testcase=testcase,
                              build_dir=build, test_dir=LOGIC,
                              extra_env={"MONITOR_SETTINGS": str(setting)},
                              results_xml=str(work / f"{name}_results.xml"), log_file=log)
    except RuntimeError as error:
        raise SimulationError(f"{name}: Icarus failed ({error}), see {work}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu_seconds[f"icarus_{name}"] = round(after.ru_utime + after.ru_stime
                                                 - before.ru_utime - before.ru_stime, 1)
    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise SimulationError(f"{name}: cocotb test {testcase} failed, see {log}")


def rtl_sources(*extra):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError("no RTL under rtl/")
    return sources + [LOGIC / "phase_source.sv"] + [LOGIC / name for name in extra]


def read_monitor(corner, points, skews, offsets=OFFSETS_PS):
    """Every point at every offset, one 32-cycle window each."""
    work = Path(corner.workdir)
    output = work / "monitor_readings.txt"
    output.unlink(missing_ok=True)
    setup = {"cycles": WINDOW, "skews_ns": source_delays_ns(skews), "offsets_ps": list(offsets),
             "points": [{"label": label, "f_hz": float(f)} for label, f in points],
             "readings": str(output)}
    icarus(corner, "monitor", "monitor_top", rtl_sources("monitor_top.sv"), "readings", setup)
    if not output.exists():
        raise MeasureError("the monitor run wrote no readings")
    readings = parse_readings(output.read_text())
    expected_points(readings, [label for label, _ in points], offsets)
    return readings


def read_table(corner, bands_hz, skews):
    """The test mode's band table with the plant at each band's V_mid frequency."""
    work = Path(corner.workdir)
    output = work / "table_entries.txt"
    output.unlink(missing_ok=True)
    setup = {"skews_ns": source_delays_ns(skews), "bands_hz": [float(f) for f in bands_hz],
             "entries": str(output)}
    icarus(corner, "table", "logic_top", rtl_sources("logic_top.sv"), "band_table", setup)
    if not output.exists():
        raise MeasureError("the test-mode run wrote no table")
    return parse_table(output.read_text())


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(corner, sample):
    data = stage_div.run_divider(corner, F_TARGET, "div", 35e-9, 5e-9)
    skews, timing = divider_skews(data, corner.vdd)
    say("div_delay_ps", timing["delay_ck_p0_s"] * 1e12)
    say("phase_skew_max_ps", float(np.max(np.abs(skews))) * 1e12)
    say("phase_skew_spread_ps", float(np.ptp(skews)) * 1e12)

    # a mismatch sample re-simulates the divider alone, so it reads 2.400 GHz and the fixed grid
    # and no band; the nominal run reads both
    points = [("target", F_TARGET)] + [(f"grid{k:02d}", f) for k, f in enumerate(GRID_HZ)]
    if not sample:
        bands_hz = band_points(corner)
        points = [(f"band{band:02d}", f) for band, f in enumerate(bands_hz)] + points
    readings = read_monitor(corner, points, skews)
    # from the cycle in which start is high to the one in which done is
    say("done_cycles", readings[0]["done_after"] + 1)

    for label, f in points:
        if label.startswith("grid"):
            continue
        mine = [reading for reading in readings if reading["point"] == label]
        counts = [reading["count"] for reading in mine]
        say(f"f_{label}_mhz", f / 1e6)
        say(f"count_{label}_min", min(counts))
        say(f"count_{label}_max", max(counts))
        say(f"error_{label}_mhz", worst_reading(mine)[1] / 1e6)
    grid = [reading for reading in readings if reading["point"].startswith("grid")]
    say("error_grid_mhz", worst_reading(grid)[1] / 1e6)
    worst, error = worst_reading(readings)
    say("error_worst_f_mhz", worst["f_hz"] / 1e6)
    say("error_worst_offset_ps", worst["offset_ps"])
    say("error_mhz", error / 1e6)
    if sample:
        return

    table = read_table(corner, bands_hz, skews)
    errors = table_errors(table, bands_hz)
    for band, count in enumerate(table):
        say(f"table_band{band:02d}", count)
    say("table_worst_band", int(np.argmax(errors)))
    say("table_error_mhz", max(errors) / 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="monitor bench at one corner")
    parser.add_argument("--corner")
    parser.add_argument("--dir", help="run folder outside signoff (default build/design/CORNER)")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    try:
        sample = is_sample(os.environ, Path(corner.header).read_text())
        say("mismatch_sample", int(sample))
        run(corner, sample)
    except (SimulationError, MeasureError) as error:
        print(f"stage_monitor: {error}", file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
