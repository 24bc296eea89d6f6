"""CPU seconds of every bench at every corner of a sign-off run, as a Markdown table.

    python3 benches/cpu_table.py RUN_FOLDER [RUN_FOLDER ...]

Each command bench prints 'cpu NAME SECONDS s' for every simulator run it makes; the
table sums them per bench and corner (the benches' own Python time is not counted), and
a bench's mismatch samples at a corner, or its runs at a corner with a setting of its own
(a folder such as ss_m40C_1v89_vdd_1.71), in a row of their own.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89", "ff_125C_1v71", "ss_m40C_1v89"]


def bench_seconds(text):
    """Sum of the 'cpu NAME SECONDS s' lines of one command log."""
    total, found = 0.0, False
    for line in text.splitlines():
        if line.startswith("cpu "):
            match = re.fullmatch(r"cpu (\S+) ([0-9.]+) s", line.strip())
            if not match:
                raise ValueError(f"garbled cpu line: {line!r}")
            total += float(match.group(2))
            found = True
    if not found:
        raise ValueError("no cpu lines")
    return total


def collect(folders):
    table = defaultdict(dict)
    for folder in folders:
        for log in sorted(Path(folder).glob("**/command.log")):
            corner, bench = log.parent.name, log.parent.parent.name
            sample = re.fullmatch(r"(.+)_sample_\d+", corner)
            if sample:
                corner, bench = sample.group(1), f"{bench} samples"
            setting = re.fullmatch(r"(.+?)((?:_[a-z]+_-?[0-9.]+)+)", corner)
            if setting and corner not in CORNERS:
                pairs = re.findall(r"_([a-z]+)_(-?[0-9.]+)", setting.group(2))
                corner = setting.group(1)
                bench = f"{bench} at " + ", ".join(f"{key} {value}" for key, value in pairs)
            if corner not in CORNERS:
                raise ValueError(f"{log}: unknown corner folder {log.parent.name}")
            table[bench][corner] = table[bench].get(corner, 0.0) + bench_seconds(log.read_text())
    if not table:
        raise ValueError("no command logs found")
    return table


def markdown(table):
    lines = ["| Bench | " + " | ".join(CORNERS) + " | Sum |", "|---" * (len(CORNERS) + 2) + "|"]
    everything = 0.0
    for bench in sorted(table):
        row = table[bench]
        cells = [f"{row[corner]:,.0f}" if corner in row else "" for corner in CORNERS]
        total = sum(row.values())
        everything += total
        lines.append(f"| `{bench}` | " + " | ".join(cells) + f" | {total:,.0f} |")
    lines.append("| all | " + " | " * (len(CORNERS) - 1) + f" | {everything:,.0f} ({everything / 60:.0f} CPU-minutes) |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    print(markdown(collect(sys.argv[1:])))
