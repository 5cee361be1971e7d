#!/usr/bin/env python3
# ----------------------------------------------------------------------
# nodesets.py   control-block nodesets for the RF benches
# ----------------------------------------------------------------------
"""Writes benches/nodesets.inc from the operating point at tt, -40 C, 1.62 V.

The RF benches solve one operating point per code and state. Without a
first guess for the bias and buffer loops ngspice falls back to gmin or
source stepping at every point, which takes two to three times as long.
The nodesets are only a first guess: every point is still solved to
convergence, and the startup bench shows that the loops start alone.

The guess is taken at the cold, low-supply end. At -40 C and 1.62 V the
span cell's mirror node sits 0.4 V below its 27 C value, and from the
27 C guess every point there failed dynamic gmin stepping and fell back
to true gmin stepping, at every process corner. From this guess the
points at 27 C and at the other ends still converge directly or by
dynamic gmin stepping.

    make nodesets        (op of the sp deck at tt, then this script)
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
OUTPUT  = ROOT / "benches" / "nodesets.inc"
CHAIN   = ROOT / "benches" / "nodesets_chain.inc"
STB     = ROOT / "benches" / "nodesets_stb.inc"
STB_COPIES = ("buf", "vret", "fol")
KEEP    = re.compile(r"^v\(xdut\.(xbias\.|xbuf\.|vctl\)|vret\)|vmid\)|vdac\)|ib\))")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
GUESS_TEMP = -40
GUESS_VDD  = 1.62

HEADER = f"""* nodesets.inc   first guess for the control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, {GUESS_TEMP} C, {GUESS_VDD} V, code 0; do not edit by hand.
"""
CHAIN_HEADER = f"""* nodesets_chain.inc   first guess for the chain's control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, {GUESS_TEMP} C, {GUESS_VDD} V, code 0, with the shifter
* at xdut.xshift; do not edit by hand.
"""
STB_HEADER = f"""* nodesets_stb.inc   first guess for the stb bench's bias copies (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, {GUESS_TEMP} C, {GUESS_VDD} V, code 0, for the copies
* xbias_{", xbias_".join(STB_COPIES)}; do not edit by hand.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="nodesets from the sp deck's operating point")
    parser.add_argument("run_deck", help="run.sp of an sp run at tt (signoff sim ... sp --corner tt)")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--chain-output", default=str(CHAIN),
                        help="the same guess for decks of the chain, whose shifter is xdut.xshift")
    parser.add_argument("--stb-output", default=str(STB),
                        help="the bias block's guess for each of the stb bench's three copies")
    arguments = parser.parse_args(argv)

    deck = Path(arguments.run_deck).resolve()
    # the circuit alone: no control blocks, no .end, and none of the
    # deck's own nodesets, so that the guess is fresh
    kept, inside = [], False
    for line in deck.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not word.startswith(".nodeset") and word != ".end":
            kept.append(line)
    netlist = "\n".join(kept)

    work = deck.parent / "nodesets"
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "op.sp").write_text(netlist.replace(".include cells.spice", f".include {deck.parent}/cells.spice")
                                + f"\n.control\nset num_threads=1\noption temp={GUESS_TEMP}\nalter vdd dc = {GUESS_VDD}\n"
                                + "op\nwrnodev op.ns\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    found = work / "op.ns"
    if result.returncode != 0 or not found.is_file():
        sys.exit(f"ngspice op failed in {work}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    lines = []
    for line in found.read_text().splitlines():
        if not line.startswith(".ic "):
            continue
        node, value = line[4:].split("=")
        node = node.strip()
        if KEEP.match(node):
            lines.append(f".nodeset {node} = {float(value):.6g}")
    if len(lines) < 10:
        sys.exit(f"only {len(lines)} control nodes found in {found}")
    Path(arguments.output).write_text(HEADER + "\n".join(lines) + "\n")
    print(f"{len(lines)} nodesets written to {arguments.output}")

    # ngspice ignores a nodeset on a node that the deck does not have, with
    # no more than a warning, so the chain's decks need their own names
    chained = [line.replace("v(xdut.", "v(xdut.xshift.", 1) for line in lines]
    Path(arguments.chain_output).write_text(CHAIN_HEADER + "\n".join(chained) + "\n")
    print(f"{len(chained)} nodesets written to {arguments.chain_output}")

    # stb has three bias copies and no top cell; without a guess the ss_cold
    # operating point fell back to true gmin stepping once
    copies = [line.replace("v(xdut.xbias.", f"v(xbias_{copy}.", 1)
              for copy in STB_COPIES for line in lines if line.startswith(".nodeset v(xdut.xbias.")]
    Path(arguments.stb_output).write_text(STB_HEADER + "\n".join(copies) + "\n")
    print(f"{len(copies)} nodesets written to {arguments.stb_output}")


if __name__ == "__main__":
    main()
