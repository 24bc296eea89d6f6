"""The free-running oscillator's phase noise by source, an estimate from device noise and the ISF."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, stage_bias, stage_osc  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError  # noqa: E402
from benches.stage_start import with_control  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ISF_DECK = BENCHES / "osc_isf.sp"
NOISE_DECK = BENCHES / "osc_noise.sp"
CORE = "osc_core"
# the core's ports in the order of its instance in both decks
PORT_NETS = ("tp", "tn", "vctrl", "vb_var0", "vb_var1", "vb_var2", "vb_temp",
             "band0", "band1", "band2", "band3", "nbias", "en", "vdd_core", "0")
HELD_PORTS = ("vctrl", "vb_var0", "vb_var1", "vb_var2", "vb_temp", "nbias", "en",
              "band0", "band1", "band2", "band3")
CORE_SOURCES = ("pair", "tail", "varactor_bias", "coil", "switches", "other_core")
SLOW_NODES = ("vb_temp", "vb_var0", "vb_var1", "vb_var2", "nbias")
PN_BUDGET_DBC = -112.0

# kick train, 20 kicks at 18 degree steps and 5 cycles apart, each read over the last 2 crossings
# before the next. A 10 fC kick is about 0.5 % of the 1.8 pC that a tank node swings (4.5 pF at
# 0.4 V at tt), and kicks of either sign agree to about 1 %.
KICKS = 20
KICK_SPACING = 5
KICK_READ = 2
KICK_CHARGE = 10e-15
KICK_EDGE = 5e-12
KICK_START = 7e-9
ISF_TMAX = 2e-12
# the reference run is sized before its frequency is known, for a tank no slower than this
F_SLOWEST = 2.3e9

# .noise output: one point at the carrier for the white part, where the sensitivity's fundamental
# picks up its noise, and a low sweep for flicker
FLICKER_SWEEP = "dec 2 5k 200meg"
FORCE_HENRY = 1e6
HOLD_HENRY = 1e-12
# the core's slow nets that set the tail current are held still in the frozen runs, because the
# amplitude loop would be open there and its peak node floats between peaks. The tail mirror's gate
# and the amplitude loop's reference count instead as slow nodes (df/dV times noise), with the
# loop's noise at its output referred to its reference. Entries are (group, nets left free for the
# net's noise, output).
CORE_SLOW = {"gate_tail": ("tail", ("gate_tail", "gate_ref"), "gate_tail"),
             "rest": ("other_core", ("rest", "peak", "gate_sw", "cmp_tail"), "gate_sw"),
             "tfeed": ("varactor_bias", ("tfeed", "tbmir", "tbtail"), "tfeed")}
HELD_NETS = {"gate_tail", "gate_ref", "gate_sw", "peak_hold", "peak", "rest", "cmp_tail",
             "tfeed", "tbmir", "tbtail"}
# VB_TEMP reaches the compensation channels through the follower onto tfeed, which the slope runs
# hold apart, so VB_TEMP's own noise tunes the tank through both slopes
FOLLOWS = {"vb_temp": "tfeed"}
# flicker is taken as one slow noise current a device, scaled at each instant by its density there.
# These groups' transistors add it coherently, with the sign of each one's transfer from a current
# across it at a low frequency, and every other device adds its mean square, an upper bound
SIGNED_GROUPS = ("pair", "tail")
SIGN_HZ = 100e3

# slow nodes, forced either side of their level in short tuning runs
DFDV_STEP = 10e-3
DFDV_STOP = 16e-9
DFDV_WINDOW = (8e-9, 16e-9)
BIAS_SWEEP = "dec 10 5k 200meg"

TANK = {"tp", "tn"}
VARACTOR_NET = re.compile(r"^(var[pn]\w*|tcomp[pn]\d+)$")
SWITCH_NET = re.compile(r"^(bank[pn]\d+|bank_off\w*|pull[pn]\d+)$")
TAIL_NETS = {"tail", "tail_var", "gate_tail", "gate_ref"}
NODE_COUNT = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2}


# netlist

def logical_lines(text):
    """Netlist lines with comments removed and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and devices (name, kind, nets) of one subcircuit of a netlist."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            if ports is not None:
                raise MeasureError(f"netlist defines {name} twice")
            ports = [token for token in tokens[2:] if "=" not in token]
            inside = True
        elif inside and tokens[0] == ".ends":
            inside = False
        elif inside and tokens[0].startswith("."):
            raise MeasureError(f"{name}: {tokens[0]} inside the subcircuit is not read here")
        elif inside:
            devices.append(device(tokens))
    if ports is None:
        raise MeasureError(f"netlist has no subcircuit {name}")
    if inside:
        raise MeasureError(f"{name}: no .ends")
    if not devices:
        raise MeasureError(f"{name}: no devices")
    return ports, devices


def device(tokens):
    letter = tokens[0][0]
    if letter == "x":
        plain = []
        for token in tokens[1:]:
            if "=" in token:
                break
            plain.append(token)
        if len(plain) < 2:
            raise MeasureError(f"instance {tokens[0]} has no nets")
        return tokens[0], plain[-1], plain[:-1]
    if letter == "k":
        return tokens[0], "k", []
    if letter not in NODE_COUNT:
        raise MeasureError(f"element {tokens[0]} of an unknown kind")
    count = NODE_COUNT[letter]
    if len(tokens) <= count:
        raise MeasureError(f"element {tokens[0]} has too few fields")
    kind = tokens[count + 1] if letter in "md" else letter
    return tokens[0], kind, tokens[1:count + 1]


def inner_nets(ports, devices):
    """Nets of the subcircuit that are not its ports or ground, in order of first use."""
    seen = []
    outside = set(ports) | {"0", "gnd"}
    for _, _, nets in devices:
        for net in nets:
            if net not in outside and net not in seen:
                seen.append(net)
    return seen


def plain_net(net):
    """A net's name without the instance prefixes that extraction adds (x1/n becomes x1_n)."""
    return re.sub(r"^(?:x[a-z0-9]*_)+(?=[a-z])", "", net)


def source_group(kind, nets):
    """The source group of one core device, from its kind and terminal nets alone."""
    names = [plain_net(net) for net in nets]
    if "fet" in kind and len(names) >= 3:
        drain, gate, source = names[:3]
        if gate in TANK and {drain, source} & (TANK - {gate}):
            return "pair"
    if any(VARACTOR_NET.match(net) for net in names):
        return "varactor_bias"
    if any(SWITCH_NET.match(net) for net in names):
        return "switches"
    if any(net in TAIL_NETS for net in names):
        return "tail"
    return "other_core"


def renamed_core(text, ports, added, name):
    """The core's own subcircuit text under another name, with some inner nets added as ports."""
    match = re.search(rf"^[ \t]*\.subckt[ \t]+{CORE}\s.*?^[ \t]*\.ends\b[^\n]*", text, re.M | re.I | re.S)
    if not match:
        raise MeasureError(f"netlist has no subcircuit {CORE}")
    body = match.group(0).splitlines()[1:]
    while body and body[0].lstrip().startswith("+"):
        body.pop(0)
    head = f".subckt {name} " + " ".join(list(ports) + list(added))
    return "\n".join([head] + body[:-1] + [".ends"]) + "\n"


# impulse sensitivity

def kick_train(first_crossing, period, count=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Kick centres: one every spacing cycles from the first crossing after start, each a further
    1/count of a cycle on, so that the train covers one cycle."""
    cycles = int(np.ceil((start - first_crossing) / period)) if start > first_crossing else 0
    origin = first_crossing + cycles * period
    index = np.arange(count)
    return origin + (index * spacing + index / count) * period


def kick_wave(times, charge, edge=KICK_EDGE):
    """A PWL current of triangular pulses, each of the given charge."""
    if len(times) == 0 or np.any(np.diff(times) <= 2 * edge) or times[0] <= edge:
        raise MeasureError("kick_wave: kicks overlap or start at zero")
    peak = charge / edge
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - edge:.9e} 0", f"{centre:.9e} {peak:.6e}", f"{centre + edge:.9e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_steps(reference, kicked, kicks, period, read=KICK_READ):
    """Phase step in radians that each kick leaves in one kicked run.

    Every crossing of the kicked run is set against the nearest crossing of the reference, so its
    phase is -2 pi (t_kicked - t_reference) / period. A kick's step is the mean phase of the read
    crossings just before the next kick (or the run's end) less that of the read crossings just
    before it."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.size < 2 or kicked.size < 2 or kicks.size < 1:
        raise MeasureError("kick_steps: too few crossings or kicks")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked)) and np.all(np.isfinite(kicks))):
        raise MeasureError("kick_steps: non-finite times")
    if np.any(np.diff(kicks) <= 0) or np.any(np.diff(kicked) <= 0) or not period > 0:
        raise MeasureError("kick_steps: kicks, crossings or period out of order")
    if kicked[-1] > reference[-1] + period / 2:
        raise MeasureError("kick_steps: the reference run ends before the kicked run")
    nearest = np.clip(np.searchsorted(reference, kicked), 1, reference.size - 1)
    pick = np.where(np.abs(reference[nearest - 1] - kicked) < np.abs(reference[nearest] - kicked),
                    nearest - 1, nearest)
    shift = kicked - reference[pick]
    if np.max(np.abs(shift)) > period / 4:
        raise MeasureError("kick_steps: a kicked crossing lies a quarter cycle from the reference")
    phase = -2 * np.pi * shift / period
    guard = 0.1 * period
    bounds = np.searchsorted(kicked, kicks - guard)
    ends = np.r_[bounds[1:], kicked.size]
    steps = []
    for index, (before, after) in enumerate(zip(bounds, ends)):
        if before < read or after - before < read + 2:
            raise MeasureError(f"kick_steps: kick {index} has too few crossings around it")
        steps.append(np.mean(phase[after - read:after]) - np.mean(phase[before - read:before]))
    return np.array(steps)


def kick_phases(reference, kicks, period):
    """Phase of each kick in radians after the rising crossing before it."""
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    index = np.searchsorted(reference, kicks) - 1
    if np.any(index < 0):
        raise MeasureError("kick_phases: a kick before the first crossing")
    return 2 * np.pi * ((kicks - reference[index]) / period % 1.0)


def isf(reference, plus, minus, kicks, period, charge):
    """h(phase) in rad/C from runs kicked with +charge and -charge, and the even part of their
    steps against the odd part (a measure of nonlinearity)."""
    if not charge > 0:
        raise MeasureError("isf: the kick charge must be positive")
    up = kick_steps(reference, plus, kicks, period)
    down = kick_steps(reference, minus, kicks, period)
    odd = (up - down) / 2
    even = (up + down) / 2
    scale = np.sqrt(np.mean(odd ** 2))
    if scale == 0:
        raise MeasureError("isf: the kicks left no phase step")
    return {"phase_rad": kick_phases(reference, kicks, period), "h_rad_per_c": odd / charge,
            "even_ratio": float(np.sqrt(np.mean(even ** 2)) / scale)}


def fourier_fit(phase, values, harmonics=None):
    """Least-squares Fourier series of a periodic function sampled at the given phases."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.size < 3:
        raise MeasureError("fourier_fit: need three or more matched samples")
    harmonics = (phase.size - 1) // 2 if harmonics is None else harmonics
    return np.linalg.lstsq(fourier_basis(phase, harmonics), values, rcond=None)[0]


def fourier_basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def fourier_value(coefficients, phase):
    phase = np.atleast_1d(np.asarray(phase, dtype=float))
    return fourier_basis(phase, (len(coefficients) - 1) // 2) @ coefficients


# noise

def read_vectors(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such noise file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable noise data ({error})") from error
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns against {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    # the scale is written once as the scale and once among all the vectors
    vectors = {}
    for index, name in enumerate(names):
        name = name.lower()
        if name in vectors and not np.array_equal(vectors[name], data[:, index]):
            raise MeasureError(f"{path}: two different vectors named {name}")
        vectors[name] = data[:, index]
    return vectors


def leaf_sources(names):
    """Noise vectors that are single generators: not the spectrum, and not a device's total."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    ordered = sorted(names)
    leaves = []
    for index, name in enumerate(ordered):
        following = ordered[index + 1] if index + 1 < len(ordered) else ""
        if not (following.startswith(name + ".") or following.startswith(name + "_")):
            leaves.append(name)
    return leaves


def instance_of(name):
    """(top instance, device inside it) of a noise generator's vector name."""
    path = re.sub(r"^onoise[._]", "", name)
    path = re.sub(r"^[a-z]\.", "", path)
    parts = path.split(".")
    return parts[0], (parts[1] if len(parts) > 2 else "")


def device_powers(vectors, flicker):
    """Squared density of each device's white or flicker generators, keyed by (top instance,
    device inside it).

    vectors holds root densities (V/rtHz) as ngspice writes them. The dummy input's resistor is
    dropped, and the sum of every generator must match the total output."""
    if "onoise_spectrum" not in vectors:
        raise MeasureError("noise data without onoise_spectrum")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    found = np.zeros_like(total)
    powers = {}
    leaves = leaf_sources(list(vectors))
    if not leaves:
        raise MeasureError("noise data without generators")
    for name in leaves:
        power = np.asarray(vectors[name], dtype=float) ** 2
        found += power
        key = instance_of(name)
        if key[0].startswith("rnzin") or name.endswith("1overf") != flicker:
            continue
        powers[key] = powers.get(key, 0.0) + power
    if not np.allclose(found, total, rtol=2e-3, atol=0):
        raise MeasureError("noise generators do not add up to the output noise")
    return powers


def group_of(key, groups):
    top, inside = key
    if top == "xcoil":
        return "coil"
    if top == "xosc" and inside in groups:
        return groups[inside]
    raise MeasureError(f"noise generator of {'.'.join(key)} belongs to no known device")


def white_average(rows, groups):
    """Each group's squared density averaged over the cycle's instants: the white noise of a
    source modulated over the cycle, through a sensitivity that varies over the cycle."""
    if not rows:
        raise MeasureError("white_average: no instants")
    sums = {name: 0.0 for name in CORE_SOURCES}
    for row in rows:
        for key, power in row.items():
            sums[group_of(key, groups)] = sums[group_of(key, groups)] + np.asarray(power) / len(rows)
    return sums


def flicker_average(rows, groups, signs):
    """Each group's flicker as the cycle's mean sensitivity passes it. A device with the sign of
    its transfer at every instant adds coherently, |mean(sign x density)|^2; any other device adds
    its mean square, an upper bound on that."""
    if not rows:
        raise MeasureError("flicker_average: no instants")
    sums = {name: 0.0 for name in CORE_SOURCES}
    keys = set().union(*[row.keys() for row in rows])
    length = len(np.atleast_1d(next(iter(rows[0].values()))))
    for key in sorted(keys):
        powers = np.array([np.broadcast_to(row.get(key, 0.0), (length,)) for row in rows])
        if key in signs:
            if len(signs[key]) != len(rows):
                raise MeasureError(f"{'.'.join(key)}: {len(signs[key])} signs for {len(rows)} instants")
            part = np.mean(np.asarray(signs[key], dtype=float)[:, None] * np.sqrt(powers), axis=0) ** 2
        else:
            part = np.mean(powers, axis=0)
        sums[group_of(key, groups)] = sums[group_of(key, groups)] + part
    return sums


def phase_from_frequency(s_omega, freq_hz):
    """Single-sided phase noise in rad^2/Hz from frequency noise in (rad/s)^2/Hz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    if np.any(freq_hz <= 0):
        raise MeasureError("phase_from_frequency: offsets must be positive")
    return np.asarray(s_omega, dtype=float) / (2 * np.pi * freq_hz) ** 2


def phase_from_node(dfdv, s_volts, freq_hz):
    """Phase noise in rad^2/Hz of a node that tunes the tank by dfdv Hz/V, from its V^2/Hz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    if np.any(freq_hz <= 0):
        raise MeasureError("phase_from_node: offsets must be positive")
    return dfdv ** 2 * np.asarray(s_volts, dtype=float) / freq_hz ** 2


def on_grid(freq, values, grid):
    """Values at the grid's offsets, interpolated on log axes; the grid must lie in the sweep."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("on_grid: the sweep must rise")
    if grid.min() < freq[0] * (1 - 1e-9) or grid.max() > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"on_grid: the grid leaves the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(values < 0):
        raise MeasureError("on_grid: negative density")
    floor = np.log(np.maximum(values, 1e-300))
    return np.exp(np.interp(np.log(grid), np.log(freq), floor))


def pn_dbc(sources, at_hz, freq_hz):
    """L(f) in dBc/Hz at one offset from the sum of the sources' S_phi on the grid."""
    total = np.sum([np.asarray(value, dtype=float) for value in sources.values()], axis=0)
    if np.any(total <= 0):
        raise MeasureError("pn_dbc: the sources sum to nothing")
    return float(10 * np.log10(on_grid(freq_hz, total, [at_hz])[0] / 2))


# runs

def reference_run(corner, band, vctrl, inner):
    """The run without kicks: its crossings, period and every vector the noise deck needs."""
    stop = KICK_START + (KICKS * KICK_SPACING + 4) / F_SLOWEST
    saves = ["v(tp)", "v(tn)"] + [f"v({net})" for net in HELD_PORTS] + [f"v(xosc.{net})" for net in inner]
    data = isf_run(corner, "osc_isf_ref", band, vctrl, "dc 0", stop, saves)
    edges = measure.differential_crossings(data["time"], data["v(tp)"], data["v(tn)"])
    edges = edges[edges > KICK_START / 2]
    stage_osc.check_swing(data["time"], data["v(tp)"], data["v(tn)"], KICK_START / 2, stop)
    period = 1 / measure.frequency(edges)
    return data, edges, period


def isf_run(corner, name, band, vctrl, kicks, stop, saves):
    raw = f"{name}.raw"
    (Path(corner.workdir) / raw).unlink(missing_ok=True)
    text = ISF_DECK.read_text().replace("KICKS", kicks).replace("SAVES", " ".join(saves))
    corner.run(text.replace("RAW", raw), name, {"band": band, "vctrl": f"{vctrl:.6f}",
                                                "tstop": f"{stop:.6e}", "tmax": f"{ISF_TMAX:.3e}"})
    data = measure.read_raw(Path(corner.workdir) / raw)
    missing = [vector for vector in saves if vector not in data]
    if missing:
        raise MeasureError(f"{name}: {', '.join(missing[:3])} not in the raw file")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: the run stops at {data['time'][-1]:.4g} s")
    return data


def kicked_edges(corner, name, band, vctrl, kicks, charge, period):
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period
    data = isf_run(corner, name, band, vctrl, kick_wave(kicks, charge), stop, ["v(tp)", "v(tn)"])
    edges = measure.differential_crossings(data["time"], data["v(tp)"], data["v(tn)"])
    return edges[edges > KICK_START / 2]


def sensitivity(corner, band, vctrl, inner):
    data, edges, period = reference_run(corner, band, vctrl, inner)
    kicks = kick_train(edges[0], period)
    if kicks[-1] + KICK_SPACING * period > edges[-1]:
        raise MeasureError("the reference run is shorter than the kick train")
    plus = kicked_edges(corner, "osc_isf_plus", band, vctrl, kicks, KICK_CHARGE, period)
    minus = kicked_edges(corner, "osc_isf_minus", band, vctrl, kicks, -KICK_CHARGE, period)
    found = isf(edges, plus, minus, kicks, period, KICK_CHARGE)
    found.update(data=data, edges=edges, period=period, kicks=kicks)
    return found


def instants(edges, period, kicks, count):
    """Times of count instants over the reference cycle in the middle of the kick train."""
    middle = edges[np.argmin(np.abs(edges - kicks[len(kicks) // 2]))]
    return middle + np.arange(count) / count * period, middle


def cycle_mean(data, vector, start, period):
    time = data["time"]
    keep = (time > start) & (time < start + period)
    points = np.r_[start, time[keep], start + period]
    return float(np.trapezoid(np.interp(points, time, data[vector]), points) / period)


def noise_control(levels, gains, frequency, means, forced, signed):
    """At every instant a white and a flicker .noise, and the sign of each signed device's transfer
    from a unit current across it; then the noise of each of the core's slow nets at the cycle's
    mean levels."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (level, (gain_tp, gain_tn)) in enumerate(zip(levels, gains)):
        lines += [f"alter {source} = {value:.6f}" for source, value in level.items()]
        lines += [f"alter htp gain = {gain_tp:.6e}", f"alter htn gain = {gain_tn:.6e}",
                  f"noise v(fnoise) inoisein lin 1 {frequency:.6e} {frequency:.6e} 1",
                  f"wrdata oscnoise_white{index:02d}.txt all", "destroy all",
                  f"noise v(fnoise) inoisein {FLICKER_SWEEP} 1", "setplot noise1",
                  f"wrdata oscnoise_flicker{index:02d}.txt all", "destroy all"]
        for number in range(len(signed)):
            lines += [f"alter iac{number} acmag = 1", f"ac lin 1 {SIGN_HZ:g} {SIGN_HZ:g}",
                      "let transfer = real(v(fnoise))", f'echo "acsign {index} {number} $&transfer"',
                      "destroy all", f"alter iac{number} acmag = 0"]
    lines += [f"alter {source} = {value:.6f}" for source, value in means.items()]
    for name, (_, free, output) in CORE_SLOW.items():
        lines += [f"alter l{forced[net]} = {FORCE_HENRY:g}" for net in free]
        lines += [f"noise v({forced[output]}) inoisein {FLICKER_SWEEP}", "setplot noise1",
                  f"wrdata oscnoise_{name}.txt onoise_spectrum", "destroy all"]
        if output != name:
            # the output's noise referred to the forced net through the gain between the two
            lines += [f"alter l{forced[name]} = {HOLD_HENRY:g}", f"alter v{forced[name]} acmag = 1",
                      f"ac {FLICKER_SWEEP}", f"let gain = mag(v({forced[output]}))",
                      f"wrdata oscnoise_{name}_gain.txt gain", "destroy all",
                      f"alter v{forced[name]} acmag = 0"]
        lines += [f"alter l{forced[net]} = {HOLD_HENRY:g}" for net in free]
    return "\n".join(lines + [".endc"])


def transfer_signs(log, instants_count, signed):
    """The sign of each signed device's transfer at every instant, from the deck's echo lines."""
    values = {}
    for index, number, value in re.findall(r"^acsign (\d+) (\d+) (\S+)\s*$", log, re.M):
        try:
            values[(int(index), int(number))] = float(value)
        except ValueError as error:
            raise MeasureError(f"unreadable transfer {value!r}") from error
    signs = {}
    for number, key in enumerate(signed):
        row = [values.get((index, number)) for index in range(instants_count)]
        if any(value is None for value in row):
            raise MeasureError(f"no transfer for {'.'.join(key)} at every instant")
        signs[key] = np.sign(row)
    return signs


def device_noise(corner, text, ports, devices, inner, found, count=KICKS):
    """White and flicker frequency noise of each core source group, averaged over the cycle, and
    the voltage noise of the core's slow nets."""
    missing = [net for net in HELD_NETS if net not in inner]
    if missing:
        raise MeasureError(f"{CORE} has no net {', '.join(missing)}")
    data, period = found["data"], found["period"]
    times, start = instants(found["edges"], period, found["kicks"], count)
    coefficients = fourier_fit(found["phase_rad"], found["h_rad_per_c"])
    phases = 2 * np.pi * np.arange(count) / count
    gain_tp = fourier_value(coefficients, phases)
    # the kick into TN is taken as the kick into TP half a cycle later, by the tank's symmetry
    gain_tn = fourier_value(coefficients, phases + np.pi)

    forced = {net: f"fz{index}" for index, net in enumerate(inner)}
    top = dict(zip(ports, PORT_NETS)) | forced
    core = [f"Xosc {' '.join(PORT_NETS)} {' '.join(forced.values())} {CORE}_frozen"]
    # each inner net is held at its level through an inductor: a large one leaves the small-signal
    # network around the net free, a small one holds it still
    for net, name in forced.items():
        henry = HOLD_HENRY if net in HELD_NETS else FORCE_HENRY
        core += [f"L{name} {name} {name}s {henry:g}", f"V{name} {name}s 0 0"]
    groups = {name: source_group(kind, nets) for name, kind, nets in devices}
    signed = [(name, nets) for name, kind, nets in devices if "fet" in kind and groups[name] in SIGNED_GROUPS]
    core += [f"Iac{number} {top[nets[0]]} {top[nets[2]]} dc 0 ac 0" for number, (_, nets) in enumerate(signed)]

    levels = []
    for time in times:
        level = {"vtp": np.interp(time, data["time"], data["v(tp)"]),
                 "vtn": np.interp(time, data["time"], data["v(tn)"])}
        level.update({f"v{name}": np.interp(time, data["time"], data[f"v(xosc.{net})"])
                      for net, name in forced.items()})
        levels.append(level)
    means = {"vtp": cycle_mean(data, "v(tp)", start, period), "vtn": cycle_mean(data, "v(tn)", start, period)}
    means.update({f"v{name}": cycle_mean(data, f"v(xosc.{net})", start, period) for net, name in forced.items()})
    params = {f"lv_{net}": f"{cycle_mean(data, f'v({net})', start, period):.6f}" for net in HELD_PORTS}
    control = noise_control(levels, list(zip(gain_tp, gain_tn)), 1 / period, means, forced, signed)
    deck = with_control(NOISE_DECK.read_text().replace("CORE", "\n".join(core)), control)
    work = Path(corner.workdir)
    for stale in work.glob("oscnoise_*.txt"):
        stale.unlink()
    log = corner.run(deck, "osc_noise", params, extra=renamed_core(text, ports, inner, f"{CORE}_frozen"))
    signs = transfer_signs(log, count, [("xosc", name) for name, _ in signed])

    white, flicker, sweep = [], [], None
    for index in range(count):
        white.append(device_powers(read_vectors(work / f"oscnoise_white{index:02d}.txt"), False))
        vectors = read_vectors(work / f"oscnoise_flicker{index:02d}.txt")
        if sweep is not None and not np.allclose(vectors["frequency"], sweep):
            raise MeasureError("flicker sweeps of different instants differ")
        sweep = vectors["frequency"]
        flicker.append(device_powers(vectors, True))
    slow = {}
    for name, (_, _, output) in CORE_SLOW.items():
        vectors = read_vectors(work / f"oscnoise_{name}.txt")
        density = vectors["onoise_spectrum"] ** 2
        if output != name:
            gain = read_vectors(work / f"oscnoise_{name}_gain.txt")
            if np.any(gain["gain"] <= 0):
                raise MeasureError(f"oscnoise_{name}_gain.txt: no gain from {name} to {output}")
            density = density / on_grid(gain["frequency"], gain["gain"], vectors["frequency"]) ** 2
        slow[name] = (vectors["frequency"], density)
    return {"white": {key: float(np.atleast_1d(value)[0]) for key, value in white_average(white, groups).items()},
            "flicker": flicker_average(flicker, groups, signs), "sweep_hz": sweep, "slow": slow,
            "gain_tp": gain_tp, "gain_tn": gain_tn}


def dfdv_control(runs):
    lines = [".control", "set appendwrite"]
    for levels in runs:
        lines += [f"alterparam lv_{node} = {value:.6f}" for node, value in levels.items()]
        lines += ["reset", "run", "wrdata osc_dfdv_wave.txt v(tp) v(tn)"]
    return "\n".join(lines + [".endc"])


def slow_slopes(corner, text, ports, inner, band, vctrl, held, step=DFDV_STEP):
    """df/dV of each slow node and slow core net: every one held at its level by a source, one at
    a time moved by +-step, in short tuning runs."""
    nodes = list(held)
    runs = []
    for node in nodes:
        for sign in (-1, 1):
            runs.append({other: held[other] + (sign * step if other == node else 0.0) for other in nodes})
    outer = [node for node in nodes if node in SLOW_NODES]
    exposed = [node for node in nodes if node not in SLOW_NODES]
    force = "".join(f"Vforce_{node} {node} 0 dc {{lv_{node}}}\n" for node in outer)
    force += "".join(f"Vforce_{node} core_{node} 0 dc {{lv_{node}}}\n" for node in exposed)
    deck = ISF_DECK.read_text().replace("KICKS", "dc 0").replace("SAVES", "v(tp) v(tn)")
    instance = re.compile(rf"^(Xosc\s.*\s){CORE}\s*$", re.M | re.I)
    if len(instance.findall(deck)) != 1:
        raise MeasureError(f"{ISF_DECK.name}: expected one instance of {CORE}")
    deck = instance.sub(lambda match: match.group(1) + " ".join(f"core_{node}" for node in exposed)
                        + f" {CORE}_exposed", deck)
    path = Path(corner.workdir) / "osc_dfdv_wave.txt"
    path.unlink(missing_ok=True)
    params = {"band": band, "vctrl": f"{vctrl:.6f}", "tstop": f"{DFDV_STOP:.6e}",
              "tmax": f"{stage_osc.TMAX:.3e}"}
    params.update({f"lv_{node}": f"{held[node]:.6f}" for node in nodes})
    if any(net not in inner for net in exposed):
        raise MeasureError(f"{CORE} lacks a net among {', '.join(exposed)}")
    extra = renamed_core(text, ports, exposed, f"{CORE}_exposed") + force
    corner.run(with_control(deck, dfdv_control(runs)), "osc_dfdv", params, extra=extra)
    blocks = stage_osc.read_blocks(path, ["tp", "tn"], len(runs))
    freqs = []
    for block in blocks:
        stage_osc.check_swing(block["time"], block["tp"], block["tn"], *DFDV_WINDOW)
        edges = measure.differential_crossings(block["time"], block["tp"], block["tn"])
        freqs.append(measure.frequency(edges, *DFDV_WINDOW))
    return {node: (freqs[2 * index + 1] - freqs[2 * index]) / (2 * step) for index, node in enumerate(nodes)}


def bias_noise(corner, band):
    """Voltage noise density (V^2/Hz) of each slow node from .noise of the bias deck."""
    lines = [".control", "op"]
    for node in SLOW_NODES:
        lines += [f"noise v({node}) inoisein {BIAS_SWEEP}", "setplot previous",
                  f"wrdata oscnoise_bias_{node}.txt onoise_spectrum", "destroy all"]
    work = Path(corner.workdir)
    for node in SLOW_NODES:
        (work / f"oscnoise_bias_{node}.txt").unlink(missing_ok=True)
    deck = with_control(stage_bias.DECK.read_text(), "\n".join(lines + [".endc"]))
    corner.run(deck, "osc_bias_noise", {"band": band}, extra=stage_bias.NOISE_SOURCE)
    found = {}
    for node in SLOW_NODES:
        data = measure.read_wrdata(work / f"oscnoise_bias_{node}.txt", ["onoise"])
        if not (np.all(np.isfinite(data["onoise"])) and np.all(data["onoise"] > 0)):
            raise MeasureError(f"oscnoise_bias_{node}.txt: non-finite or non-positive noise")
        found[node] = (data["time"], data["onoise"] ** 2)
    return found


def oscillator_noise(corner, band, vctrl, freq_hz):
    """The free-running oscillator's phase noise by source on the grid freq_hz, an estimate."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    text = Path(corner.netlist).read_text()
    ports, devices = subcircuit(text, CORE)
    if len(ports) != len(PORT_NETS):
        raise MeasureError(f"{CORE} has {len(ports)} ports, the decks wire {len(PORT_NETS)}")
    inner = inner_nets(ports, devices)

    found = sensitivity(corner, band, vctrl, inner)
    noise = device_noise(corner, text, ports, devices, inner, found)
    data, period = found["data"], found["period"]
    _, start = instants(found["edges"], period, found["kicks"], KICKS)
    held = {node: cycle_mean(data, f"v({node})", start, period) for node in SLOW_NODES}
    held.update({net: cycle_mean(data, f"v(xosc.{net})", start, period) for net in CORE_SLOW})
    slopes = slow_slopes(corner, text, ports, inner, band, vctrl, held)
    densities = bias_noise(corner, band)

    sources = {}
    for group in CORE_SOURCES:
        flicker = on_grid(noise["sweep_hz"], noise["flicker"][group], freq_hz)
        sources[group] = phase_from_frequency(noise["white"][group] + flicker, freq_hz)
    for net, (group, _, _) in CORE_SLOW.items():
        sweep, density = noise["slow"][net]
        sources[group] = sources[group] + phase_from_node(slopes[net], on_grid(sweep, density, freq_hz), freq_hz)
    for node in SLOW_NODES:
        sweep, density = densities[node]
        slope = slopes[node] + sum(slopes[net] for net in [FOLLOWS.get(node)] if net)
        sources[node] = phase_from_node(slope, on_grid(sweep, density, freq_hz), freq_hz)
    swing = stage_osc.check_swing(data["time"], data["v(tp)"], data["v(tn)"], start, start + period)
    h = found["h_rad_per_c"]
    return {"freq_hz": freq_hz, "sources": sources, "pn_1mhz_dbc": pn_dbc(sources, 1e6, freq_hz),
            "isf": {"phase_rad": found["phase_rad"], "h_rad_per_c": h},
            "kicks": len(found["kicks"]), "kick_charge_c": KICK_CHARGE, "isf_even_ratio": found["even_ratio"],
            "isf_rms_rad_per_c": float(np.sqrt(np.mean(h ** 2))), "isf_mean_rad_per_c": float(np.mean(h)),
            "frequency_hz": 1 / period, "amplitude_v": swing, "white_rad2_s2_per_hz": noise["white"],
            "dfdv_hz_per_v": slopes, "levels_v": held}


def summary(result):
    lines = [("osc_pn_1mhz_dbc", result["pn_1mhz_dbc"]), ("osc_pn_budget_dbc", PN_BUDGET_DBC),
             ("osc_frequency_ghz", result["frequency_hz"] / 1e9), ("osc_amplitude_v", result["amplitude_v"]),
             ("isf_kicks", result["kicks"]), ("isf_kick_fc", result["kick_charge_c"] * 1e15),
             ("isf_even_pct", 100 * result["isf_even_ratio"]),
             ("isf_rms_grad_per_c", result["isf_rms_rad_per_c"] / 1e9),
             ("isf_mean_grad_per_c", result["isf_mean_rad_per_c"] / 1e9)]
    for name, values in result["sources"].items():
        level = on_grid(result["freq_hz"], values, [1e6])[0] / 2
        lines.append((f"pn_1mhz_{name}_dbc", 10 * np.log10(max(level, 1e-40))))
    lines += [(f"dfdv_{node}_mhz_per_v", value / 1e6) for node, value in result["dfdv_hz_per_v"].items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--dir")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vctrl", type=float, default=0.85)
    parser.add_argument("--json", help="also write the result here")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, Path(args.dir).resolve() if args.dir else None)
    grid = np.logspace(4, np.log10(50e6), 241)
    try:
        result = oscillator_noise(corner, args.band, args.vctrl, grid)
    except (SimulationError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        corner.report_cpu()
    for name, value in summary(result):
        print(f"{name} = {value:.6g}")
    if args.json:
        keep = {key: value for key, value in result.items() if key not in ("sources", "isf", "freq_hz")}
        keep.update(freq_hz=list(result["freq_hz"]),
                    sources={name: list(values) for name, values in result["sources"].items()},
                    isf={name: list(values) for name, values in result["isf"].items()})
        Path(args.json).write_text(json.dumps(keep, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
