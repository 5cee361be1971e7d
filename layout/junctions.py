#!/usr/bin/env python3
# ----------------------------------------------------------------------
# junctions.py   per-finger junctions in the extracted loads
# ----------------------------------------------------------------------
"""Writes build/extracted_own/arrsteer_loads.spice from Magic's netlist.

Each varactor finger has its source and drain on one net. Magic gives
every finger its drain-side share of that net's diffusion and then
gives one finger's source the whole net again, which is 1.5 times the
drawn area on a single instance. The kit's body resistance is a fixed
value per instance, so that one finger's lumped junction sets the Q of
the whole varactor. Here each such finger's source gets the share its
drain already has, which restores the drawn total and spreads it the
way the fingers are drawn. Every other line is kept as Magic wrote it.

Such a finger also gets drain and source squares 1 % apart around the
kit's 0.14/W. With both on one net the solver leaves Vds at exactly 0 or
at one rounding step, depending on its path, and BSIM4's charges differ
by 0.3 % between the two. The junctions' gmin current through the
difference holds Vds at a fraction of a picovolt instead, so S21 no
longer follows the operating point's first guess.

    signoff extract layout/extract.toml && python3 layout/junctions.py
"""

import re
import sys
from pathlib import Path

SOURCE = Path("build/extracted/arrsteer_loads.spice")
OUTPUT = Path("build/extracted_own/arrsteer_loads.spice")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
VALUE  = re.compile(r"\b(ad|as|pd|ps)=(\S+)", re.I)
WIDTH  = re.compile(r"\bw=(\S+)", re.I)
SQUARES = 0.14
SPLIT   = 0.01


def spread(line):
    match = DEVICE.match(line)
    if match is None or match.group(2).lower() != match.group(4).lower():
        return line, False
    values = {key.lower(): value for key, value in VALUE.findall(match.group(7))}
    if not {"ad", "pd"} <= set(values):
        sys.exit(f"{SOURCE}: no ad or pd on {match.group(1)}")
    shared = {"as": values["ad"], "ps": values["pd"]}
    line = VALUE.sub(lambda item: f"{item.group(1)}={shared.get(item.group(1).lower(), item.group(2))}",
                     line)

    width = WIDTH.search(match.group(7))
    if width is None or re.search(r"\bnr[ds]=", line, re.I):
        sys.exit(f"{SOURCE}: no w, or nrd and nrs already set, on {match.group(1)}")
    squares = SQUARES / float(width.group(1))
    return f"{line} nrd={squares * (1 + SPLIT):.6g} nrs={squares * (1 - SPLIT):.6g}", True


def main():
    if not SOURCE.is_file():
        sys.exit(f"{SOURCE}: not found; run signoff extract layout/extract.toml first")
    lines, changed = [], 0
    for line in SOURCE.read_text().splitlines():
        line, touched = spread(line)
        lines.append(line)
        changed += touched
    if changed == 0:
        sys.exit(f"{SOURCE}: no finger with source and drain on one net")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    header = ["* arrsteer_loads, extracted by Magic; junctions spread per finger by layout/junctions.py"]
    OUTPUT.write_text("\n".join(header + lines) + "\n")
    print(f"{changed} fingers given their own source junction in {OUTPUT}")


if __name__ == "__main__":
    main()
