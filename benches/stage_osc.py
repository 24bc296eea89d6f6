"""Oscillator stage of the corner bench: tuning curves, band table, node capacitance, start-up."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import (Corner, SimulationError, mos_devices, mos_terminals, netlist_text,  # noqa: E402
                          subckt_body, with_core)

BENCHES = Path(__file__).resolve().parent
WINDOW = (0.35, 1.35)
PLOT_LEVELS = tuple(np.linspace(*WINDOW, 7))
TPOINT, SETTLE = 10e-9, 4.5e-9
TMAX = 8.3e-12
KICK = 1e-3
MID, LOW, HIGH = 0.472, 0.278, 0.667
MIN_SWING = 0.2
WAVE = ["tp", "tn", "vctrl", "i_core", "i_load", "tail",
        "bankp0", "bankn0", "bankp3", "bankn3", "varp0", "varp2"]
HOLD_WAVE = ["tp", "tn", "vctrl", "i_core", "i_load"]
START_BANDS = (0, 15)
STRESS_BANDS = (0, 15)
BANK_NODE = re.compile(r"bank[pn]\d+$")
PULL_NODE = re.compile(r"pull[pn]\d+$")
STRESS_MARKER = "* stress probes\n"
STRESS_GROUPS = ("pair", "tail", "varactor", "temp_varactor", "comp_varactor", "switch", "pull", "detector",
                 "other")
NFET = "sky130_fd_pr__nfet_01v8"
TANK = ("TP", "TN")
ENABLE_AT = 1e-9
ENABLE_TSTOP = 300e-9
ENABLE_TMAX = 16.6e-12
ENABLE_WINDOW = 10e-9
ENABLE_GROWTH = 0.02
ENABLE_CHECKS = (60e-9, 20e-9)


def read_blocks(path, names, count):
    """An ngspice wrdata file written by several runs in turn, split where time restarts."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    starts = [0] + (np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1).tolist()
    if len(starts) != count:
        raise MeasureError(f"{path}: {len(starts)} runs in the file, expected {count}")
    blocks = []
    for first, last in zip(starts, starts[1:] + [data.shape[0]]):
        part = data[first:last]
        if part.shape[0] < 2:
            raise MeasureError(f"{path}: a run with fewer than two samples")
        block = {"time": part[:, 0]}
        for index, name in enumerate(names):
            block[name] = part[:, 2 * index + 1]
        blocks.append(block)
    return blocks


def window_mean(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.3g} s and {stop:.3g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def check_swing(time, positive, negative, start, stop):
    """Peak differential swing in a window; a dead or dying tank raises."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.3g} s and {stop:.3g} s")
    swing = float(np.max(np.abs(positive[keep] - negative[keep])))
    if swing < MIN_SWING:
        raise MeasureError(f"oscillator dead between {start:.3g} s and {stop:.3g} s "
                           f"(differential peak {swing:.3f} V)")
    return swing


def point_frequency(wave, start, stop):
    """Mean VCTRL and frequency of one point, from differential zero crossings."""
    time = wave["time"]
    check_swing(time, wave["tp"], wave["tn"], start, stop)
    edges = measure.differential_crossings(time, wave["tp"], wave["tn"])
    return window_mean(time, wave["vctrl"], start, stop), measure.frequency(edges, start, stop)


def local_slopes(volts, freqs):
    """df/dV at every point: central differences inside, one-sided at the ends."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 3 or volts.size != freqs.size:
        raise MeasureError("local_slopes: need at least three points of f(V)")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("local_slopes: control voltages must rise")
    return np.gradient(freqs, volts).tolist()


def flatness(volts, slopes, centre, half_width):
    """Least and greatest slope over centre +- half_width, relative to their mean."""
    volts = np.asarray(volts, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    keep = np.abs(volts - centre) <= half_width + 1e-6
    if np.count_nonzero(keep) < 2:
        raise MeasureError("flatness: fewer than two points in the window")
    mean = float(np.mean(slopes[keep]))
    if mean == 0:
        raise MeasureError("flatness: zero mean slope")
    return float(np.min(slopes[keep]) / mean - 1), float(np.max(slopes[keep]) / mean - 1), mean


def band_list(text):
    """Band codes from a comma list of codes and first-last ranges."""
    bands = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        bands += range(int(first), int(last or first) + 1)
    if not bands or any(not 0 <= band <= 15 for band in bands):
        raise ValueError(f"band list {text!r} is empty or leaves 0 to 15")
    return bands


def hold_levels(vdd):
    """The hold block's three taps at this supply."""
    return {"lo": LOW * vdd, "mid": MID * vdd, "hi": HIGH * vdd}


def model_levels(vdd, reach=0.1, gap=0.2):
    """Control levels for the model's tuning table: the three holds, reach beyond the outer two,
    and no two neighbours more than gap apart, so that the slope at the holds comes from the
    curve and not from a fit through three points."""
    holds = hold_levels(vdd)
    anchors = [holds["lo"] - reach, holds["lo"], holds["mid"], holds["hi"], holds["hi"] + reach]
    levels = [anchors[0]]
    for low, high in zip(anchors, anchors[1:]):
        pieces = max(1, int(np.ceil((high - low) / gap - 1e-9)))
        levels += list(np.linspace(low, high, pieces + 1)[1:])
    return levels


def interpolate_frequency(volts, freqs, target):
    volts = np.asarray(volts, dtype=float)
    if not volts[0] <= target <= volts[-1]:
        raise MeasureError(f"{target:.3f} V lies outside the swept {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(target, volts, freqs))


def paired_capacitance(held, stepped, t_step, t_end, edge=8e-9, quiet=1e-9):
    """Capacitance on VCTRL from a held run and a run stepped at t_step, both from one state.

    Each run's charge is integrated from the tank crossing at the step to its own crossing
    nearest t_end, so the varactors' ripple current, a hundred times the step's, drops out
    over whole cycles. Whatever both runs carry (start-up drift, leakage) drops out in the
    difference. The voltage step is the difference of the two runs' mean VCTRL over the
    last edge seconds.
    """
    def cycles(run):
        found = measure.differential_crossings(run["time"], run["tp"], run["tn"])
        if found.size < 2:
            raise MeasureError("paired_capacitance: the tank is not running")
        return found

    def integral(run, values, start, stop):
        keep = (run["time"] > start) & (run["time"] < stop)
        points = np.r_[start, run["time"][keep], stop]
        return float(np.trapezoid(np.interp(points, run["time"], values), points))

    def snap(found, at):
        return float(found[np.argmin(np.abs(found - at))])

    if t_end - edge <= t_step:
        raise MeasureError("paired_capacitance: the level window starts before the step")
    before = held["time"] < t_step - quiet
    if np.count_nonzero(before) < 2 or not np.allclose(
            np.interp(held["time"][before], stepped["time"], stepped["i_sense"]),
            held["i_sense"][before], rtol=1e-3, atol=1e-7):
        raise MeasureError("paired_capacitance: the two runs differ before the step")
    charge, level = [], []
    for run in (held, stepped):
        found = cycles(run)
        start, stop = snap(found, t_step), snap(found, t_end)
        first = snap(found, t_end - edge)
        if not start < first < stop:
            raise MeasureError("paired_capacitance: windows out of order")
        charge.append(integral(run, run["i_sense"], start, stop))
        level.append(integral(run, run["vctrl"], first, stop) / (stop - first))
    rise = level[1] - level[0]
    if abs(rise) < 1e-3:
        raise MeasureError("paired_capacitance: the step did not move VCTRL")
    return (charge[1] - charge[0]) / rise


def envelope_peaks(time, diff):
    """Times and heights of the positive peaks of a differential waveform."""
    inner = np.nonzero((diff[1:-1] > diff[:-2]) & (diff[1:-1] >= diff[2:]) & (diff[1:-1] > 0))[0] + 1
    return time[inner], diff[inner]


def startup_time(time, diff, tail=3e-9, share=0.9):
    """First time the envelope reaches share of its final height."""
    times, peaks = envelope_peaks(np.asarray(time, dtype=float), np.asarray(diff, dtype=float))
    last = times >= time[-1] - tail
    if np.count_nonzero(last) < 3:
        raise MeasureError("startup_time: too few cycles at the end of the run")
    final = float(np.median(peaks[last]))
    if final < MIN_SWING:
        raise MeasureError(f"startup_time: oscillator did not start (final peak {final:.3f} V)")
    reached = np.nonzero(peaks >= share * final)[0]
    return float(times[reached[0]]), final


def loop_gain(freq, y_real, y_imag, gm):
    """gm*Rp/2 of the loaded tank from its small-signal admittance at resonance.

    The admittance is taken with the pair biased, so its real part is the
    tank's loss less gm/2; adding gm/2 back leaves the loaded tank's own
    conductance.
    """
    freq = np.asarray(freq, dtype=float)
    y_imag = np.asarray(y_imag, dtype=float)
    turns = np.nonzero((y_imag[:-1] < 0) & (y_imag[1:] >= 0))[0]
    if turns.size != 1:
        raise MeasureError(f"loop_gain: {turns.size} resonances in the sweep, expected one")
    index = turns[0]
    share = -y_imag[index] / (y_imag[index + 1] - y_imag[index])
    f_res = freq[index] + share * (freq[index + 1] - freq[index])
    g_total = float(np.interp(f_res, freq, y_real))
    g_tank = g_total + gm / 2
    if g_tank <= 0:
        raise MeasureError("loop_gain: tank conductance came out negative")
    return (gm / 2) / g_tank, 1 / g_tank, float(f_res)


def device_group(drain, gate, source):
    """The part of the core a MOS device belongs to, from its nets alone (an extracted netlist
    renumbers its devices)."""
    drain, gate, source = (node.lower() for node in (drain, gate, source))
    ends = {drain, source}
    tank = {node.lower() for node in TANK}
    if gate in tank and ends & tank:
        return "pair"
    if drain == source == "vctrl":
        return "varactor"
    if drain == source == "vb_temp":
        return "temp_varactor"
    if drain == source and gate in tank:
        return "comp_varactor"
    if gate in tank:
        return "detector"
    if len(ends) == 2 and all(BANK_NODE.match(node) for node in ends):
        return "switch"
    if any(BANK_NODE.match(node) or PULL_NODE.match(node) for node in ends):
        return "pull"
    if ends & {"tail", "tail_var"}:
        return "tail"
    return "other"


def core_devices(text, cell="osc_core"):
    """Every MOS device of the core as (name, group, drain, gate, source, bulk)."""
    devices = [(name, device_group(drain, gate, source), drain, gate, source, bulk)
               for name, _, drain, gate, source, bulk in mos_terminals(text, cell)]
    if not devices:
        raise MeasureError(f"core_devices: no MOS device in {cell}")
    return devices


def deck_nets(deck, instance="xosc"):
    """The nets that a deck's instance line ties to the core's ports, in port order."""
    for line in deck.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == instance:
            return [token.lower() for token in tokens[1:-1]]
    raise MeasureError(f"the deck has no instance {instance}")


def stress_vectors(text, deck, devices, cell="osc_core", instance="xosc"):
    """The deck's vector for every terminal net of the devices; ground maps to None."""
    ports, _ = subckt_body(text, cell)
    nets = deck_nets(deck, instance)
    if len(nets) != len(ports):
        raise MeasureError(f"{instance} has {len(nets)} nets for the {len(ports)} ports of {cell}")
    outside = {port.lower(): net for port, net in zip(ports, nets)}
    vectors = {}
    for device in devices:
        for node in device[2:]:
            node = node.lower()
            net = outside.get(node, f"{instance}.{node}")
            vectors[node] = None if net in ("0", "gnd") else net
    return vectors


def terminal_peaks(wave, device, vectors, start=0.0):
    """Peak |Vgs|, |Vgd| and |Vds| of one device from a point's waveforms, and |Vgb| where its
    bulk is not ground, each with the time of its peak."""
    name, _, drain, gate, source, bulk = device
    time = wave["time"]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"terminal_peaks: no samples after {start:.3g} s")

    def level(node):
        node = node.lower()
        if node not in vectors:
            raise MeasureError(f"terminal_peaks: {name} net {node} has no probe")
        if vectors[node] is None:
            return np.zeros(np.count_nonzero(keep))
        if vectors[node] not in wave:
            raise MeasureError(f"terminal_peaks: {name} net {node} missing from the waveforms")
        return np.asarray(wave[vectors[node]], dtype=float)[keep]

    pairs = {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source)}
    if vectors.get(bulk.lower(), 0) is not None:
        pairs["vgb"] = (gate, bulk)
    peaks = {}
    for key, (first, second) in pairs.items():
        across = np.abs(level(first) - level(second))
        index = int(np.argmax(across))
        peaks[key] = (float(across[index]), float(time[keep][index]))
    return peaks


def core_stress(points, devices, vectors, levels, start=0.0):
    """Worst terminal pair of every device over a band's points, from start in each point on."""
    worst = {}
    for level, wave in zip(levels, points):
        for device in devices:
            for key, (value, when) in terminal_peaks(wave, device, vectors, start).items():
                name = device[0]
                if name not in worst or value > worst[name]["value"]:
                    worst[name] = {"value": value, "pair": key, "group": device[1],
                                   "nets": " ".join(device[2:]), "vctrl": level, "time_s": when}
    return worst


def stress_groups(worst):
    """Largest peak of each group and the device that sets the largest of all."""
    if not worst:
        raise MeasureError("stress_groups: no devices")
    groups = {}
    for record in worst.values():
        groups[record["group"]] = max(groups.get(record["group"], 0.0), record["value"])
    name = max(worst, key=lambda each: worst[each]["value"])
    return groups, dict(worst[name], device=name)


def worst_stress(bands):
    """Worst record of every device over several bands' core_stress tables, with its band."""
    if not bands:
        raise MeasureError("worst_stress: no bands")
    worst = {}
    for band, table in bands.items():
        for name, record in table.items():
            if name not in worst or record["value"] > worst[name]["value"]:
                worst[name] = dict(record, band=band)
    return worst


def row_stress(runs):
    """Worst record of every device over several kinds of run, each a worst_stress table, with
    the kind of run that sets it."""
    if not runs or not all(runs.values()):
        raise MeasureError("row_stress: a kind of run with no devices")
    names = [set(table) for table in runs.values()]
    if any(found != names[0] for found in names):
        raise MeasureError("row_stress: the runs hold different devices")
    worst = {}
    for kind, table in runs.items():
        for name, record in table.items():
            if name not in worst or record["value"] > worst[name]["value"]:
                worst[name] = dict(record, run=kind)
    return worst


def stress_line(worst):
    """One line of text naming the worst device, its terminal pair and the run that sets it."""
    return (f"stress: worst device {worst['device']} ({worst['group']}, d g s b {worst['nets']}), "
            f"|{worst['pair']}| {worst['value']:.3f} V in band {worst['band']} at VCTRL {worst['vctrl']:.2f} V, "
            f"{worst['time_s'] * 1e9:.2f} ns into the {worst['run']}")


def start_settled(time, diff, window=ENABLE_WINDOW, growth=ENABLE_GROWTH):
    """Peak differential swing over the last window of a start from EN. The tank must run, and its
    swing over the last window may exceed that of the window before by no more than growth, so
    that the run has passed the start and the amplitude loop's first answer."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    end = time[-1]
    if end - time[0] < 2 * window:
        raise MeasureError(f"start_settled: the run is shorter than {2 * window * 1e9:.3g} ns")
    last = float(np.max(diff[time > end - window]))
    before = float(np.max(diff[(time > end - 2 * window) & (time <= end - window)]))
    if last < MIN_SWING:
        raise MeasureError(f"start_settled: the tank did not start (differential peak {last:.3f} V)")
    if last > before * (1 + growth):
        raise MeasureError(f"start_settled: the swing still grows at the end of the run "
                           f"({before:.3f} V, then {last:.3f} V)")
    return last


def enable_start(corner, bands=STRESS_BANDS, levels=WINDOW, tstop=ENABLE_TSTOP):
    """Every device's peak over a start from the core's EN with the bias settled, at each level."""
    work = Path(corner.workdir)
    template = (BENCHES / "osc_enable.sp").read_text()
    devices, vectors, probed = stress_probe(corner, template)
    result = {"stress_v": {}, "swing_v": {}, "cpu_s": {}}
    wave_path, stress_path = work / "osc_enable_wave.txt", work / "osc_enable_stress.txt"
    for band in bands:
        name = f"osc_enable{band:02d}"
        for stale in (wave_path, stress_path):
            stale.unlink(missing_ok=True)
        deck = with_stress_probes(template.replace("LEVELS", " ".join(f"{v:.4f}" for v in levels)), probed,
                                  stress_path.name)
        corner.run(deck, name, {"band": band, "tstop": tstop, "tmax": ENABLE_TMAX, "ten": ENABLE_AT,
                                "tcheck": ENABLE_CHECKS[0], "tgap": ENABLE_CHECKS[1]})
        waves = read_blocks(wave_path, ["tp", "tn"], len(levels))
        result["swing_v"][band] = [start_settled(wave["time"], wave["tp"] - wave["tn"]) for wave in waves]
        probes = read_blocks(stress_path, probed, len(levels))
        result["stress_v"][band] = core_stress(probes, devices, vectors, levels)
        result["cpu_s"][name] = corner.cpu_seconds.get(name)
        for stale in (wave_path, stress_path):
            stale.unlink()
    return result


def stress_probe(corner, deck):
    """The core's devices, their nets' vectors in the deck, and the vectors to write."""
    text = netlist_text(corner.netlist)
    devices = core_devices(text)
    vectors = stress_vectors(text, deck, devices)
    return devices, vectors, sorted({vector for vector in vectors.values() if vector})


def with_stress_probes(deck, names, path="osc_stress.txt"):
    """The tuning deck writing every stress vector to path, in place of its marker."""
    if deck.count(STRESS_MARKER) != 1:
        raise MeasureError("the tuning deck has no single '* stress probes' line")
    return deck.replace(STRESS_MARKER, f"wrdata {path} " + " ".join(f"v({name})" for name in names) + "\n")


def band_summary(tables):
    """Lowest and highest frequency over all bands, and the least overlap of adjacent bands.

    Bands that were not run leave gaps, so the overlap is taken only between
    consecutive codes that are both present.
    """
    if not tables:
        raise MeasureError("band_summary: no bands")
    codes = sorted(tables)
    spans = {code: (min(tables[code]["f_hz"]), max(tables[code]["f_hz"])) for code in codes}
    low = min(span[0] for span in spans.values())
    high = max(span[1] for span in spans.values())
    shares = [measure.band_overlap([spans[code], spans[code + 1]])
              for code in codes if code + 1 in spans]
    return low, high, (min(shares) if shares else None)


def pair_devices(text, cell="osc_core"):
    """The cross-coupled pair's devices (fingers too) on each side, found by their nets.

    An extracted netlist renumbers its devices, so the pair is taken as every nfet whose gate is one
    tank node and whose drain or source is the other; dummies with their gate elsewhere drop out."""
    sides = {node: [] for node in TANK}
    for name, drain, gate, source in mos_devices(text, cell, NFET):
        gate = gate.upper()
        if gate not in TANK:
            continue
        other = TANK[1] if gate == TANK[0] else TANK[0]
        if other in (drain.upper(), source.upper()):
            sides[other].append(name)
    if not sides["TP"] or not sides["TN"]:
        raise MeasureError(f"pair_devices: no pair device on {'TP' if not sides['TP'] else 'TN'}")
    return sides


def pair_gm_lines(text, instance="xosc", indent=""):
    """Control lines that sum the pair's gm on each side as gm_pairp and gm_pairn, and print them."""
    lines = []
    for tag, node in (("p", "TP"), ("n", "TN")):
        lines.append(f"{indent}let gm_pair{tag} = 0")
        for name in pair_devices(text)[node]:
            lines.append(f"{indent}let gm_pair{tag} = gm_pair{tag} + @m.{instance}.{name}.m{NFET}[gm]")
    lines.append(f"{indent}print gm_pairp gm_pairn")
    return lines


def with_pair_probes(deck, text):
    """The start deck with its marked pair probe replaced by this netlist's devices."""
    marker = "* pair probes\n"
    if deck.count(marker) != 1:
        raise MeasureError("the start deck has no single '* pair probes' line")
    return deck.replace(marker, "\n".join(pair_gm_lines(text)) + "\n")


def printed_value(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise MeasureError(f"{name} missing from the simulator's log")
    return float(match.group(1))


def run(corner, bands=range(16), skip=(), tpoint=TPOINT, settle=SETTLE, levels=PLOT_LEVELS, deck_name="osc_band"):
    bands = list(bands)
    levels = sorted(float(level) for level in levels)
    if not levels:
        raise MeasureError("run: no control levels")
    work = Path(corner.workdir)
    result = {"bands": {}, "kvco_hz_per_v": {}, "f_vmid_hz": {}, "cpu_s": {}, "stress_v": {},
              "kvco_flatness": {}, "startup": {}}
    v_mid = MID * corner.vdd
    template = (BENCHES / "osc.sp").read_text()
    if any(band in STRESS_BANDS for band in bands):
        devices, vectors, probed = stress_probe(corner, template)

    for band in bands:
        name = f"{deck_name}{band:02d}"
        wave_path = work / "osc_wave.txt"
        stress_path = work / "osc_stress.txt"
        for stale in (wave_path, stress_path):
            stale.unlink(missing_ok=True)
        deck = template.replace("LEVELS", " ".join(f"{v:.4f}" for v in levels))
        if band in STRESS_BANDS:
            deck = with_stress_probes(deck, probed)
        corner.run(deck, name, {"band": band, "tpoint": tpoint, "tmax": TMAX})
        points = read_blocks(wave_path, WAVE, len(levels))
        pairs = [point_frequency(wave, settle, tpoint) for wave in points]
        volts = [v for v, _ in pairs]
        freqs = [f for _, f in pairs]
        result["bands"][band] = {"v": volts, "f_hz": freqs}
        if len(levels) >= 3:
            slopes = local_slopes(volts, freqs)
            low, high, mean = flatness(volts, slopes, v_mid, 0.4)
        elif len(levels) == 2:
            slopes = [(freqs[-1] - freqs[0]) / (volts[-1] - volts[0])] * 2
            low, high, mean = 0.0, 0.0, slopes[0]
        if len(levels) >= 2:
            result["kvco_hz_per_v"][band] = slopes
            result["kvco_flatness"][band] = {"low": low, "high": high, "mean_hz_per_v": mean}
        if band in STRESS_BANDS:
            probes = read_blocks(stress_path, probed, len(levels))
            result["stress_v"][band] = {
                "whole": core_stress(probes, devices, vectors, levels),
                "settled": core_stress(probes, devices, vectors, levels, settle)}
            stress_path.unlink()
        if band == 8:
            wave = points[int(np.argmin(np.abs(np.asarray(volts) - v_mid)))]
            current = wave["i_core"] + wave["i_load"]
            result["power_w"] = -measure.mean_power(wave["time"], current, corner.vdd, settle, tpoint)
            result["power_core_w"] = -measure.mean_power(wave["time"], wave["i_core"],
                                                         corner.vdd, settle, tpoint)
        result["cpu_s"][name] = corner.cpu_seconds.get(name)
        wave_path.unlink()

    low, high, overlap = band_summary(result["bands"])
    result["f_low_ghz"], result["f_high_ghz"] = low / 1e9, high / 1e9
    result["overlap_min_pct"] = overlap

    # band table at the hold block's own mid tap once that block exists
    hold = "hold" in _netlist_cells(corner) and "hold" not in skip
    result["f_vmid_from_hold"] = bool(hold)
    for band in bands:
        if hold:
            result["f_vmid_hz"][band] = hold_point(corner, band)
            result["cpu_s"][f"osc_hold{band:02d}"] = corner.cpu_seconds.get(f"osc_hold{band:02d}")
        elif len(levels) == 1:
            if abs(levels[0] - v_mid) > 1e-3:
                raise MeasureError(f"run: a single level must be V_mid ({v_mid:.3f} V)")
            result["f_vmid_hz"][band] = result["bands"][band]["f_hz"][0]
        else:
            table = result["bands"][band]
            result["f_vmid_hz"][band] = interpolate_frequency(table["v"], table["f_hz"], v_mid)

    # node capacitance at the three hold levels
    if "cnode" in skip:
        return _startup(corner, work, bands, result, skip)
    hold = hold_levels(corner.vdd)
    result["cnode_f"] = node_capacitance(corner, {f"v{name}": hold[name] for name in ("lo", "mid", "hi")})
    result["cpu_s"]["osc_cnode"] = corner.cpu_seconds.get("osc_cnode")
    return _startup(corner, work, bands, result, skip)


def hold_point(corner, band, settle=15e-9, tpoint=25e-9):
    """Frequency of one band with VCTRL on the hold block's own mid tap, counted from settle to tpoint."""
    work = Path(corner.workdir)
    name = f"osc_hold{band:02d}"
    (work / "osc_hold_wave.txt").unlink(missing_ok=True)
    corner.run(BENCHES / "osc_hold.sp", name, {"band": band, "tpoint": tpoint, "tmax": TMAX})
    wave = measure.read_wrdata(work / "osc_hold_wave.txt", HOLD_WAVE)
    check_swing(wave["time"], wave["tp"], wave["tn"], settle, tpoint)
    edges = measure.differential_crossings(wave["time"], wave["tp"], wave["tn"])
    return measure.frequency(edges, settle, tpoint)


def node_capacitance(corner, levels, band=8, step=0.1, tsettle=20e-9, twin=50e-9):
    """The oscillator's capacitance on VCTRL about each named level, tank running."""
    if not levels:
        raise MeasureError("node_capacitance: no levels")
    work = Path(corner.workdir)
    path = work / "osc_cnode_wave.txt"
    path.unlink(missing_ok=True)
    deck = (BENCHES / "osc_cnode.sp").read_text().replace(
        "LEVELS", " ".join(f"{level - step / 2:.4f}" for level in levels.values()))
    corner.run(deck, "osc_cnode", {"band": band, "dv": step, "tsettle": tsettle, "twin": twin})
    runs = read_blocks(path, ["vctrl", "i_sense", "tp", "tn"], 2 * len(levels))
    found = {}
    for index, key in enumerate(levels):
        held, stepped = runs[2 * index], runs[2 * index + 1]
        for run in (held, stepped):
            check_swing(run["time"], run["tp"], run["tn"], tsettle, tsettle + twin)
        found[key] = paired_capacitance(held, stepped, tsettle, tsettle + twin)
    return found


def _startup(corner, work, bands, result, skip):
    """Start-up from a 1 mV kick, and the loaded tank's loop gain."""
    if "start" in skip:
        return result
    for band in START_BANDS:
        if band not in bands:
            continue
        name = f"osc_start{band:02d}"
        for stale in ("osc_start_ac.txt", "osc_start_wave.txt"):
            (work / stale).unlink(missing_ok=True)
        deck = with_pair_probes((BENCHES / "osc_start.sp").read_text(), netlist_text(corner.netlist))
        log = corner.run(deck, name, {"band": band, "kick": KICK})
        gm = 0.5 * (printed_value(log, "gm_pairp") + printed_value(log, "gm_pairn"))
        ac = np.loadtxt(_existing(work / "osc_start_ac.txt"), ndmin=2)
        if ac.shape[1] != 4:
            raise MeasureError("osc_start_ac.txt: expected 4 columns")
        ratio, rp, f_res = loop_gain(ac[:, 0], ac[:, 1], ac[:, 3], gm)
        wave = measure.read_wrdata(work / "osc_start_wave.txt", ["tp", "tn"])
        t90, amplitude = startup_time(wave["time"], wave["tp"] - wave["tn"])
        result["startup"][band] = {"t90_s": t90, "gm_rp_half": ratio, "rp_ohm": rp,
                                   "f_small_signal_hz": f_res, "gm_s": gm,
                                   "amplitude_v": amplitude}
        result["cpu_s"][name] = corner.cpu_seconds.get(name)
    return result


def _existing(path):
    if not Path(path).exists():
        raise MeasureError(f"{path}: no such file")
    return path


def _netlist_cells(corner):
    try:
        text = Path(corner.netlist).read_text()
    except OSError:
        return set()
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def summary(result):
    """The stage's figures as name, value pairs."""
    lines = [("f_low_ghz", result["f_low_ghz"]), ("f_high_ghz", result["f_high_ghz"])]
    if result["overlap_min_pct"] is not None:
        lines.append(("overlap_min_pct", result["overlap_min_pct"]))
    for band in sorted(result["kvco_flatness"]):
        table = result["bands"][band]
        flat = result["kvco_flatness"][band]
        lines += [(f"band{band}_f_min_ghz", min(table["f_hz"]) / 1e9),
                  (f"band{band}_f_max_ghz", max(table["f_hz"]) / 1e9),
                  (f"band{band}_f_vmid_ghz", result["f_vmid_hz"][band] / 1e9),
                  (f"band{band}_kvco_mean_mhz_per_v", flat["mean_hz_per_v"] / 1e6),
                  (f"band{band}_kvco_low_pct", 100 * flat["low"]),
                  (f"band{band}_kvco_high_pct", 100 * flat["high"])]
    slopes = [flat["mean_hz_per_v"] for flat in result["kvco_flatness"].values()] or [np.nan]
    lines += [("kvco_min_mhz_per_v", min(slopes) / 1e6), ("kvco_max_mhz_per_v", max(slopes) / 1e6),
              ("kvco_flat_low_pct", 100 * min(f["low"] for f in result["kvco_flatness"].values())),
              ("kvco_flat_high_pct", 100 * max(f["high"] for f in result["kvco_flatness"].values())),
              ("f_vmid_from_hold", float(result["f_vmid_from_hold"]))]
    for key, value in result.get("cnode_f", {}).items():
        lines.append((f"cnode_{key}_pf", value * 1e12))
    if "power_w" in result:
        lines += [("power_mw", result["power_w"] * 1e3), ("power_core_mw", result["power_core_w"] * 1e3)]
    for band, start in sorted(result["startup"].items()):
        lines += [(f"startup_band{band}_ns", start["t90_s"] * 1e9),
                  (f"gm_rp_half_band{band}", start["gm_rp_half"]),
                  (f"rp_band{band}_ohm", start["rp_ohm"])]
    for band, stress in sorted(result["stress_v"].items()):
        groups, _ = stress_groups(stress["whole"])
        lines += [(f"stress_band{band}_{group}_v", groups[group]) for group in STRESS_GROUPS if group in groups]
    lines += [(f"cpu_{name}_s", value) for name, value in result["cpu_s"].items() if value is not None]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator stage at one corner")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--dir")
    parser.add_argument("--bands", default="0-15", help="first-last or a comma list")
    parser.add_argument("--json", help="also write the result here")
    parser.add_argument("--skip", default="", help="comma list of hold, cnode, start")
    parser.add_argument("--tpoint", type=float, default=TPOINT, help="seconds a point")
    parser.add_argument("--settle", type=float, default=SETTLE, help="seconds before counting")
    parser.add_argument("--levels", help="comma list of control voltages (default seven over the window)")
    parser.add_argument("--core", help="an extracted osc_core netlist in place of the schematic")
    args = parser.parse_args(argv)
    bands = band_list(args.bands)
    corner = Corner(args.corner, args.dir)
    try:
        if args.core:
            with_core(corner, args.core)
        levels = [float(v) for v in args.levels.split(",")] if args.levels else PLOT_LEVELS
        result = run(corner, bands, [part for part in args.skip.split(",") if part],
                     args.tpoint, args.settle, levels)
    except (SimulationError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in summary(result):
        print(f"{name} = {value:.6g}")
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
