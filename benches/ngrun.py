"""Compose and run the project's ngspice decks.

Inside a signoff run the models and cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (block design, tests) the header is written here
for a corner of the locked limits, and the cells are read from spice/.
"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
STDCELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LIMITS = ROOT / "signoff" / "giatank.limits.toml"

RESCAP_NAMES = {"nom": "typical"}
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def corner_header(name, temp=None):
    corner = dict(corners()[name])
    if temp is not None:
        corner["temp"] = temp
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    cont = COMBINED / "continuous"
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{process}.spice",
             f".include {cont}/parameters_res_{res}.spice",
             f".include {cont}/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice"]
    # the kit names the nominal res and cap files "typical"; the extracted core's fixed-width
    # res_high_po models live only there
    res_name, cap_name = (RESCAP_NAMES.get(value, value) for value in (res, cap))
    for suffix in ("", "__lin"):
        rescap = COMBINED / "rescap" / f"res_{res_name}__cap_{cap_name}{suffix}.spice"
        if not rescap.exists():
            raise SimulationError(f"{rescap}: no such file in the kit")
        lines.append(f".include {rescap}")
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def with_temperature(header, temp):
    """A corner header with its one .temp line set to temp."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"^\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise SimulationError(f"header has {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temp}"
    return "\n".join(lines) + "\n"


def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def own_cells(leave_out=()):
    """The project's blocks from spice/, less those whose subcircuits are named in leave_out."""
    parts = []
    leave_out = {name.lower() for name in leave_out}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        if path.name == "pll.sp":
            continue
        text = path.read_text()
        if subckt_names(text) & leave_out:
            continue
        parts.append(text)
    return "\n".join(parts)


def with_core(corner, core):
    """The corner's cells with the oscillator core taken from an extracted netlist (runs outside
    sign-off, which puts the extracted core into the netlist itself)."""
    text = Path(core).read_text()
    if "osc_core" not in subckt_names(text):
        raise SimulationError(f"{core}: no osc_core subcircuit")
    Path(corner.netlist).write_text(own_cells(leave_out={"osc_core"}) + "\n" + text)
    return corner


class Corner:
    """Where a corner's models and cells come from."""

    def __init__(self, name=None, workdir=None, temp=None):
        signoff = os.environ.get("SIGNOFF_HEADER")
        if signoff and name in (None, os.environ.get("SIGNOFF_CORNER")):
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(signoff)
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.workdir = Path(workdir or os.environ.get("SIGNOFF_DIR", "."))
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            if temp is not None:
                self.workdir.mkdir(parents=True, exist_ok=True)
                self.header = self.workdir / "header.spice"
                self.header.write_text(with_temperature(Path(signoff).read_text(), temp))
                self.temp = float(temp)
            # a configuration that lists fewer cells (the core alone) gets the other blocks from spice/
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.others = self.workdir / "other_cells.spice"
            self.others.write_text(own_cells(subckt_names(self.netlist.read_text())))
        else:
            self.name = name or "tt_27C_1v80"
            corner = corners()[self.name]
            self.workdir = Path(workdir or ROOT / "build" / "design" / self.name)
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = self.workdir / "header.spice"
            self.header.write_text(corner_header(self.name, temp))
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text(own_cells())
            self.others = None
            self.vdd = float(corner["vdd"])
            self.temp = float(corner["temp"] if temp is None else temp)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT)
        self.cpu_seconds = {}

    def report_cpu(self, prefix=""):
        """One 'cpu NAME SECONDS s' line on stderr for every deck run so far."""
        for name, seconds in self.cpu_seconds.items():
            print(f"cpu {prefix}{name} {seconds} s", file=sys.stderr)

    def compose(self, deck, params=None, extra=""):
        """Deck text: title, models, cells, parameters, then the deck's body."""
        text = Path(deck).read_text() if isinstance(deck, Path) or "\n" not in deck else deck
        text = text.replace("{ROOT}", str(ROOT))
        lines = text.splitlines()
        title, body = lines[0], "\n".join(lines[1:])
        params = dict(params or {})
        params.setdefault("vdd", self.vdd)
        head = [title,
                f".include {self.header}",
                f".include {STDCELLS}",
                f".include {self.netlist}"]
        if self.others is not None:
            head.append(f".include {self.others}")
        head += [f".param {key}={value}" for key, value in params.items()]
        # klu runs the whole loop about 1.5 times as fast as sparse, but it breaks .noise
        if not re.search(r"^\s*\.?noise\b", body, re.M | re.I):
            head.append(".options klu")
        return "\n".join(head) + "\n" + extra + body + "\n"

    def run(self, deck, name, params=None, extra=""):
        """Run one deck in the corner's folder and return its log text.

        No wall-clock limit: a deck is bounded by its own simulated time, and a run that hangs
        is stopped by the sign-off bench's limit."""
        text = self.compose(deck, params, extra)
        path = self.workdir / f"{name}.cir"
        path.write_text(text)
        log = self.workdir / f"{name}.log"
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        log.write_text(output)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = round(end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime, 1)
        if result.returncode != 0 or re.search(r"^\s*(Error|error):", output, re.M) \
                or "simulation(s) aborted" in output or "Timestep too small" in output:
            tail = "\n".join(output.splitlines()[-15:])
            raise SimulationError(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
        return output


def printed(text):
    """Every 'name = number' line of a log, in order (the last one wins)."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="run one deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--dir")
    parser.add_argument("--param", action="append", default=[], help="name=value")
    args = parser.parse_args()
    corner = Corner(args.corner, args.dir)
    params = dict(item.split("=", 1) for item in args.param)
    try:
        log = corner.run(Path(args.deck), Path(args.deck).stem, params)
    except SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    print(log)
    print(f"cpu seconds: {corner.cpu_seconds}")


def netlist_text(path, seen=None):
    """A netlist's text with its .include files read in, so a cell can be found wherever it lies."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    parts = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if found:
            included = Path(found.group(1))
            parts.append(netlist_text(included if included.is_absolute() else path.parent / included, seen))
        else:
            parts.append(line)
    return "\n".join(parts)


def subckt_body(text, cell):
    """The instance lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\s*\.ends\b", joined, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"no subcircuit {cell} in the netlist")
    ports = found.group(1).split()
    lines = [line.strip() for line in found.group(2).splitlines()
             if line.strip() and not line.strip().startswith("*")]
    return ports, lines


def mos_devices(text, cell, model):
    """(instance, drain, gate, source) of every instance of a kit MOS model inside cell."""
    _, lines = subckt_body(text, cell)
    devices = []
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        names = [token.lower() for token in tokens]
        if model not in names:
            continue
        nodes = tokens[1:names.index(model)]
        if len(nodes) != 4:
            raise SimulationError(f"{tokens[0]}: {len(nodes)} terminals on a {model}")
        devices.append((tokens[0].lower(), *nodes[:3]))
    return devices


def mos_terminals(text, cell, pattern=r"sky130_fd_pr__[np]fet_\w+"):
    """(instance, model, drain, gate, source, bulk) of every MOS instance inside cell, any kit flavour."""
    _, lines = subckt_body(text, cell)
    devices = []
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        found = [index for index, token in enumerate(tokens) if re.fullmatch(pattern, token, re.I)]
        if not found:
            continue
        nodes = tokens[1:found[0]]
        if len(nodes) != 4:
            raise SimulationError(f"{tokens[0]}: {len(nodes)} terminals on a {tokens[found[0]]}")
        devices.append((tokens[0].lower(), tokens[found[0]].lower(), *nodes))
    return devices
