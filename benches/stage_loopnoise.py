"""The loop's own noise sources at the lock, each as a density at its injection point.

The pump's current noise comes from .noise with UP and DN both on and VCTRL held,
R1's from 4kTR, and the edge jitter of the buffers, dividers and detector from
.noise of every node of their timed paths, each held at mid-supply in the bias
of its own crossing in a transient. All are estimates from device noise.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import printed  # noqa: E402
from model import noise  # noqa: E402

BENCHES = Path(__file__).resolve().parent
PUMP_DECK = BENCHES / "pump_noise.sp"
EDGE_DECK = BENCHES / "edge_paths.sp"
RUN_MARK = "* timed run"
NOISE_SWEEP = "dec 10 1k 1g"
BIAS_PREFIX = "xbias."
# a device's total is a vector of its own; these suffixes name its generators
GENERATOR = re.compile(r"(\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs])|_(1overf|thermal))$")
SUM_TOLERANCE = 0.01

# timed paths: the node whose edge ends the path, the first edge of it after a time, and the nodes in order
PATHS = {
    "output": ("clkp", "rise", 4.5e-9,
               ["xout.x1p", "xout.x2p", "xout.x3p", "clkp"]),
    "feedback": ("p0", "rise", 3e-9,
                 ["xbuf.x1p", "xbuf.x2p", "xbuf.x3", "ck", "xdiv2.s2", "xdiv2.s3", "xdiv2.qn", "q",
                  "xdiv12.ckb", "xdiv12.clk", "xdiv12.s3_0", "xdiv12.xphase0.t1", "xdiv12.xphase0.t2", "p0"]),
    "detector": ("dn", "rise", None,
                 ["xdetector.fb_m", "xdetector.fb_c", "xdetector.dn_n", "xdetector.dn_b", "dn"]),
}
# nodes that set the bias of the timed ones and are held with them
STATE = ["xout.inp", "xout.inn", "xout.x1n", "xout.x2n", "xout.x3n", "xbuf.inp", "xdiv2.s1",
         "xdiv12.xflop0.s1", "xdiv12.xflop0.s2", "xdiv12.xphase0.c1", "xdiv12.xphase0.c2",
         "xdetector.reset_d", "xdetector.reset_m", "xdetector.arm_dn", "xdetector.dnq", "xdetector.dn_a", "dnb"]
# each block's nodes, where its jitter enters the loop, and how many like it the edge passes
BLOCKS = {
    "buf_div": ("reference", ["xbuf.x1p", "xbuf.x2p", "xbuf.x3", "ck"], 1),
    "div2": ("reference", ["xdiv2.s2", "xdiv2.s3", "xdiv2.qn", "q"], 1),
    "div12": ("reference", ["xdiv12.ckb", "xdiv12.clk", "xdiv12.s3_0", "xdiv12.xphase0.t1",
                            "xdiv12.xphase0.t2", "p0"], 1),
    # the reference side of the detector is a copy of the feedback side
    "pfd": ("reference", PATHS["detector"][3], 2),
    "buf_out": ("output", PATHS["output"][3], 1),
}
LONGEST_STAGE_S = 0.5e-9
OSC_SOURCES = ("pair", "tail", "varactor_bias", "coil", "switches", "other_core",
               "vb_temp", "vb_var0", "vb_var1", "vb_var2", "nbias")
OSC_CHECK_DB = 0.2


def recorded_nodes():
    nodes = []
    for _, _, _, path in PATHS.values():
        nodes += path
    return nodes + STATE


def on_grid(freq_hz, freq_in, density):
    """A density interpolated on log axes onto freq_hz, which the sweep must cover."""
    freq, values = noise.check_spectrum(freq_in, density, "sweep")
    grid = np.asarray(freq_hz, dtype=float)
    if grid.min() < freq[0] * (1 - 1e-9) or grid.max() > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"on_grid: the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover the grid")
    if np.any(values <= 0):
        raise MeasureError("on_grid: a density that is not positive")
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(values)))


def windowed(freq_hz, freq_in, density, duty, rate):
    """Mean density of a current that flows only in a window of duty times each period of rate.

    A stationary current noise S(f) times a window of Fourier coefficients c_k gives
    sum over k of |c_k|^2 S(|f - k rate|). Slow noise passes with duty^2, white noise with duty.
    Beyond the sweep the density is taken as flat at its last value.
    """
    if not 0 < duty < 1 or not rate > 0:
        raise MeasureError(f"windowed: duty {duty!r} and rate {rate!r}")
    freq, values = noise.check_spectrum(freq_in, density, "sweep")
    grid = np.asarray(freq_hz, dtype=float)
    if grid.max() >= rate / 2:
        raise MeasureError("windowed: the grid reaches half the rate")
    count = int(freq[-1] // rate)
    orders = np.arange(-count, count + 1)
    weights = (duty * np.sinc(orders * duty)) ** 2
    images = np.abs(grid[:, None] - orders[None, :] * rate)
    if images.min() < freq[0] * (1 - 1e-9):
        raise MeasureError("windowed: the sweep starts above the grid")
    logs = np.interp(np.log(images), np.log(freq), np.log(np.clip(values, 1e-300, None)))
    folded = np.exp(logs) @ weights
    rest = max(duty - float(np.sum(weights)), 0.0)
    return folded + rest * values[-1]


def device_totals(vectors):
    """Each device's output noise density from a .noise run with one summary per point."""
    totals = {name: values for name, values in vectors.items()
              if name.startswith("onoise") and name != "onoise_spectrum" and not GENERATOR.search(name)}
    if not totals or "onoise_spectrum" not in vectors:
        raise MeasureError("device_totals: the run holds no device contributions")
    whole = np.asarray(vectors["onoise_spectrum"], dtype=float)
    summed = np.sqrt(np.sum([np.asarray(values, dtype=float) ** 2 for values in totals.values()], axis=0))
    if not np.allclose(summed, whole, rtol=SUM_TOLERANCE, atol=0):
        raise MeasureError("device_totals: the devices do not add up to the whole output noise")
    return totals


def split_bias(vectors):
    """The squared current noise of the bias block's devices and of the rest, in A^2/Hz."""
    totals = device_totals(vectors)
    bias = [values ** 2 for name, values in totals.items() if BIAS_PREFIX in name]
    if not bias:
        raise MeasureError("split_bias: no device of the bias block in the run")
    whole = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    share = np.sum(bias, axis=0)
    return whole - share, share


def pump_noise(corner, band, trim, vctrl):
    """The pump's and the bias block's current noise into VCTRL held at vctrl, UP and DN on."""
    raw = Path(corner.workdir) / "pump_noise.raw"
    raw.unlink(missing_ok=True)
    high = band >> 2
    params = {"band2": high & 1, "band3": (high >> 1) & 1, "trim0": trim & 1, "trim1": (trim >> 1) & 1,
              "trim2": (trim >> 2) & 1, "vlock": f"{vctrl:.6f}"}
    corner.run(PUMP_DECK, "pump_noise", params)
    vectors = measure.read_raw(raw)
    pump, bias = split_bias(vectors)
    return {"freq_hz": vectors["frequency"], "pump": pump, "iunit": bias}


def edge_points(wave, vdd, paths=PATHS):
    """Where each timed node crosses mid-supply on the way to its path's last edge.

    The last node's edge is the first in its direction after the path's time (the detector's
    after the feedback path's P0 edge); every node before it takes its last crossing, either
    way, before the next node's. Returns per node the time, the slope there and every
    recorded node's level at that time.
    """
    time = np.asarray(wave["time"], dtype=float)
    level = vdd / 2
    points = {}
    ends = {}
    for name, (last, direction, after, nodes) in paths.items():
        if after is None:
            after = ends.get("feedback")
            if after is None:
                raise MeasureError(f"edge_points: {name} follows the feedback path, which is missing")
        edges = measure.crossings(time, wave[last], level, direction)
        edges = edges[edges > after]
        if edges.size == 0:
            raise MeasureError(f"edge_points: no {direction} of {last} after {after * 1e9:.2f} ns")
        when = ends[name] = float(edges[0])
        for node in reversed(nodes):
            values = np.asarray(wave[node], dtype=float)
            crossings = np.sort(np.concatenate([measure.crossings(time, values, level, "rise"),
                                                measure.crossings(time, values, level, "fall")]))
            crossings = crossings[crossings <= when]
            if crossings.size == 0 or when - crossings[-1] > LONGEST_STAGE_S:
                raise MeasureError(f"edge_points: {node} does not cross mid-supply just before {when * 1e9:.3f} ns")
            when = float(crossings[-1])
            index = int(np.clip(np.searchsorted(time, when), 1, time.size - 1))
            slope = abs(values[index] - values[index - 1]) / (time[index] - time[index - 1])
            if not slope > 0:
                raise MeasureError(f"edge_points: {node} has no slope at its crossing")
            held = {other: float(np.interp(when, time, wave[other])) for other in wave if other != "time"}
            points[node] = {"time_s": when, "slope_v_per_s": float(slope), "held": held}
    return points


def edge_jitter(freq_hz, freq_in, current_noise, current, slope, vdd, rate):
    """Edge-time density (s^2/Hz) of a node from its current noise, held at mid-supply.

    The node reaches mid-supply (vdd / 2) / slope after it starts to move, carried by current,
    so a slow noise current i moves the edge by i / current times that time. White noise is
    independent from edge to edge and folds into the band up to rate / 2, where rate is how
    often the edge that matters comes; its level is the sweep's last point.
    """
    if not current > 0 or not slope > 0 or not rate > 0:
        raise MeasureError(f"edge_jitter: current {current!r} A, slope {slope!r} V/s, rate {rate!r}")
    span = vdd / 2 / slope
    if span * rate >= 1:
        raise MeasureError(f"edge_jitter: an edge of {span * 1e12:.0f} ps at {rate:.3g} Hz")
    density = on_grid(freq_hz, freq_in, current_noise)
    white = float(np.asarray(current_noise, dtype=float)[-1])
    slow = np.clip(density - white, 0.0, None)
    return (span / current) ** 2 * slow + white * span / (current**2 * rate)


def held_deck(text, points, measured):
    """The edge deck's circuit with every recorded node held, one op and noise run per timed node."""
    circuit, mark, _ = text.partition(RUN_MARK)
    if not mark:
        raise MeasureError("held_deck: the edge deck has no timed run to cut")
    nodes = list(next(iter(points.values()))["held"])
    lines = [circuit.rstrip(), "", "* every recorded node held, its current read as a voltage"]
    for index, node in enumerate(nodes):
        lines += [f"vheld{index} {node} 0 dc 0 ac 0", f"hsense{index} sense{index} 0 vheld{index} 1"]
    lines.append(".control")
    for step, node in enumerate(measured):
        target = nodes.index(node)
        for index, other in enumerate(nodes):
            lines.append(f"alter vheld{index} dc = {points[node]['held'][other]:.6f}")
        lines += [f"alter @vheld{target}[acmag] = 1", "op", f"let current = i(vheld{target})",
                  f'echo "held{step}_a = $&current"',
                  f"noise v(sense{target}) vheld{target} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata held{step}.txt onoise_spectrum", "destroy all",
                  f"alter @vheld{target}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_edges(corner):
    """The timed paths in a transient, then each timed node's current noise at its crossing."""
    work = Path(corner.workdir)
    text = EDGE_DECK.read_text()
    nodes = recorded_nodes()
    control = ".control\nrun\nwrdata edge_paths.txt " + " ".join(f"v({node})" for node in nodes) + "\n.endc\n"
    body, end, _ = text.rpartition(".end")
    if not end:
        raise MeasureError("run_edges: the edge deck has no .end")
    (work / "edge_paths.txt").unlink(missing_ok=True)
    corner.run(body + control + ".end\n", "edge_paths")
    wave = measure.read_wrdata(work / "edge_paths.txt", nodes)
    points = edge_points(wave, corner.vdd)

    measured = [node for _, nodes_of, _ in BLOCKS.values() for node in nodes_of]
    for step in range(len(measured)):
        (work / f"held{step}.txt").unlink(missing_ok=True)
    values = printed(corner.run(held_deck(text, points, measured), "edge_noise"))
    for step, node in enumerate(measured):
        key = f"held{step}_a"
        if key not in values:
            raise MeasureError(f"run_edges: no current for {node}")
        spectrum = measure.read_wrdata(work / f"held{step}.txt", ["density"])
        points[node].update(current_a=abs(values[key]), freq_hz=spectrum["time"], noise_a=spectrum["density"])
    return points


def block_jitter(freq_hz, points, vdd, fref_hz, f0_hz):
    """Each block's edge-time density, the sum over its nodes, at the rate its edge comes."""
    rates = {"reference": fref_hz, "output": f0_hz}
    blocks = {}
    for name, (kind, nodes, copies) in BLOCKS.items():
        total = np.zeros(np.shape(freq_hz))
        for node in nodes:
            if node not in points or "noise_a" not in points[node]:
                raise MeasureError(f"block_jitter: {node} of {name} was not measured")
            point = points[node]
            total = total + edge_jitter(freq_hz, point["freq_hz"], np.asarray(point["noise_a"]) ** 2,
                                        point["current_a"], point["slope_v_per_s"], vdd, rates[kind])
        blocks[name] = (kind, copies * total)
    return blocks


def run(corner, band, trim, vctrl, reset_s, r1_ohm, fref_hz, n, freq_hz=noise.FREQ_HZ):
    """Every loop-side source at the lock as (injection point, density on freq_hz)."""
    if not 0 < reset_s < 1 / fref_hz:
        raise MeasureError(f"run: reset pulse {reset_s!r} s")
    pump = pump_noise(corner, band, trim, vctrl)
    duty = reset_s * fref_hz
    sources = {name: ("current", windowed(freq_hz, pump["freq_hz"], pump[name], duty, fref_hz))
               for name in ("pump", "iunit")}
    sources["r1"] = ("r1", np.full(np.shape(freq_hz), noise.resistor_noise(r1_ohm, corner.temp)))
    points = run_edges(corner)
    sources.update(block_jitter(freq_hz, points, corner.vdd, fref_hz, n * fref_hz))
    return {"sources": sources, "duty": duty, "pump": pump, "points": points}


def oscillator_sources(result, freq_hz, taken=()):
    """The free-running oscillator's sources from its noise stage, each as injected at the oscillator.

    Its L(1 MHz) must agree with the sum of its sources there, so that both sides read the
    spectra in the same convention.
    """
    grid = np.asarray(freq_hz, dtype=float)
    try:
        freq = np.asarray(result["freq_hz"], dtype=float)
        given = result["sources"]
        reported = float(result["pn_1mhz_dbc"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"oscillator noise: garbled result ({error!r})") from None
    if freq.shape != grid.shape or not np.allclose(freq, grid, rtol=1e-9, atol=0):
        raise MeasureError("oscillator noise: not on the loop's offset grid")
    if not isinstance(given, dict) or set(given) != set(OSC_SOURCES):
        names = sorted(given) if isinstance(given, dict) else given
        raise MeasureError(f"oscillator noise: sources {names}, expected {', '.join(OSC_SOURCES)}")
    clash = set(given) & set(taken)
    if clash:
        raise MeasureError(f"oscillator noise: {', '.join(sorted(clash))} named twice")
    sources = {}
    for name in OSC_SOURCES:
        try:
            _, values = noise.check_spectrum(grid, given[name], name)
        except ValueError as error:
            raise MeasureError(f"oscillator noise: {error}") from None
        sources[name] = ("oscillator", values)
    total = np.sum([values for _, values in sources.values()], axis=0)
    if not np.all(total > 0) or not math.isfinite(reported):
        raise MeasureError("oscillator noise: no noise, or no L(1 MHz)")
    at_1mhz = float(noise.dbc(np.exp(np.interp(np.log(1e6), np.log(grid), np.log(total)))))
    if abs(at_1mhz - reported) > OSC_CHECK_DB:
        raise MeasureError(f"oscillator noise: L(1 MHz) given as {reported:.2f} dBc/Hz, "
                           f"its sources sum to {at_1mhz:.2f}")
    return sources
