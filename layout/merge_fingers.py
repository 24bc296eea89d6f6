"""Merges the parallel fingers of each transistor in an extracted netlist into one instance with nf.

Magic writes every finger as a device of its own, so the drawn core has about three times the
schematic's transistors and ngspice evaluates each of them at every step. Fingers that share gate,
bulk, length and the same pair of source and drain nets are one device with the summed width and
junctions; the wiring capacitors and the other devices pass through unchanged.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(tokens):
    values = {}
    for token in tokens:
        key, sep, value = token.partition("=")
        if not sep:
            raise NetlistError(f"unexpected token {token!r} among the parameters")
        try:
            values[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {token!r} is not a number") from error
    return values


def parse_mos(line):
    """(drain, gate, source, bulk, model, sizes) of a transistor line, or None for any other line."""
    tokens = line.split()
    if not tokens or not tokens[0].lower().startswith("x"):
        return None
    models = [index for index, token in enumerate(tokens) if MOS.fullmatch(token)]
    if not models:
        return None
    index = models[0]
    if index != 5:
        raise NetlistError(f"{tokens[0]}: {index - 1} terminals on a transistor")
    sizes = parameters(tokens[index + 1:])
    if "w" not in sizes or "l" not in sizes:
        raise NetlistError(f"{tokens[0]}: no w or l")
    sizes.setdefault("nf", 1.0)
    for key in ("ad", "as", "pd", "ps"):
        sizes.setdefault(key, 0.0)
    drain, gate, source, bulk = tokens[1:5]
    return drain, gate, source, bulk, tokens[index], sizes


def merge(lines):
    """The netlist's lines with each group of parallel fingers written as one transistor."""
    groups, order, others = {}, [], []
    for line in lines:
        found = parse_mos(line)
        if found is None:
            others.append(line)
            continue
        drain, gate, source, bulk, model, sizes = found
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(sizes["l"], 6))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk, "model": model,
                           "l": sizes["l"], "w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["w"] += sizes["w"]
        group["nf"] += sizes["nf"]
        group["ad"] += sizes["as"] if swapped else sizes["ad"]
        group["as"] += sizes["ad"] if swapped else sizes["as"]
        group["pd"] += sizes["ps"] if swapped else sizes["pd"]
        group["ps"] += sizes["pd"] if swapped else sizes["ps"]

    merged = []
    for number, key in enumerate(order):
        group = groups[key]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SIZES)
        merged.append(f"Xmerged{number} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                      f"{group['model']} {sizes}")

    ends = [index for index, line in enumerate(others) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError(f"{len(ends)} .ends lines, expected one subcircuit")
    return others[:ends[0]] + merged + others[ends[0]:]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = source.read_text()
        lines = merge(re.sub(r"\n\+", " ", text).splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel fingers merged by layout/merge_fingers.py; generated, not edited"
    target.write_text(header + "\n" + "\n".join(lines) + "\n")
    count = sum(1 for line in text.splitlines() if parse_mos(line))
    print(f"merge_fingers: {count} transistors into {sum(1 for line in lines if parse_mos(line))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
