#!/usr/bin/env python3
# ----------------------------------------------------------------------
# func_stimulus.py   register frames and LOAD steps of the func bench
# ----------------------------------------------------------------------
"""Writes the d_source vectors that drive the register in the func bench.

    python3 benches/func_stimulus.py build/cosim/func_stimulus.txt
    python3 benches/func_stimulus.py build/cosim/func_stimulus.txt --lists

--lists also prints the post's windows, the deck's tolerance edges and
its carrier gate, which all move with the plateaus.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, run                        # noqa: E402
from arrsteer.table import (ADDR_CFG, STATES, Table, decode,     # noqa: E402
                            entry_word, write_frame, write_frames)

#==== schedule, in ps ====================================================
NS            = 1000
SCK_PERIOD    = 20 * NS
FRAME_BITS    = 16
RESET_END     = 10 * NS
WRITES_START  = 20 * NS
LOAD_HIGH     = 50 * NS
LOAD_GUARD    = 2 * SCK_PERIOD
FIRST_LOAD    = 800 * NS
START         = 4100 * NS                 # plateau 0
PLATEAU       = 1670 * NS
BIT_LOAD      = 1496 * NS
STATE_AFTER   = 100 * NS                  # STATE moves this long after a LOAD
REWRITE_START = 100 * NS                  # into plateau 1
CODES         = (0, 8, 16, 24, 32, 40, 48, 56, 63)

#==== carrier, relative to a plateau's start, in ps ======================
GATES     = ((1486000, 1494600), (1656000, 1664600))
EDGE      = 1000                          # gate pwl edges
WINDOWS   = ((1491529.2, 1493590.0), (1661529.2, 1663590.0))
STAGES    = ((1486000, 1490000, 1493600), (1656000, 1660000, 1663600))
TAIL      = 5400                          # after the last gate

COLUMNS = ("RSTB", "SCK", "CSB", "SDI", "LOAD", "STATE3", "STATE2", "STATE1", "STATE0",
           "CFG2", "CFG1", "CFG0")


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def plateau_table():
    """Entries 2k and 2k+1 hold plateau k's code with F180 = 0 and 1 (k = 0 to 7)."""
    states = []
    for code in CODES[:STATES // 2]:
        states += [(0, code), (1, code)]
    return Table(cen=0, states=tuple(states))


def plateau_states():
    """(state, f180, code) loaded for each plateau's two windows."""
    steps = []
    for number, code in enumerate(CODES):
        first = 2 * number if number < STATES // 2 else 0
        steps.append(((first, 0, code), (first + 1, 1, code)))
    return steps


# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------

class Schedule:
    """Pin changes in time order and the writes that they make."""

    def __init__(self):
        self.changes = {}
        self.commits = []                 # (time, address, data)
        self.loads   = []                 # (time, state)

    def set(self, time, **pins):
        self.changes.setdefault(time, {}).update(pins)

    def frames(self, start, frames):
        """Frames back to back with CSB low; CFG marks the CEN data bits."""
        self.set(start, CSB=0)
        time = start
        for frame in frames:
            read, address, data = decode(frame)
            for bit in range(FRAME_BITS - 1, -1, -1):
                slot = {f"CFG{cen}": int(not read and address == ADDR_CFG and bit == cen)
                        for cen in range(3)}
                self.set(time, SDI=(frame >> bit) & 1, **slot)
                self.set(time + SCK_PERIOD // 2, SCK=1)
                self.set(time + SCK_PERIOD, SCK=0)
                time += SCK_PERIOD
            if not read:
                self.commits.append((time - SCK_PERIOD // 2, address, data))
        self.set(time, SDI=0, CFG2=0, CFG1=0, CFG0=0)
        self.set(time + SCK_PERIOD // 2, CSB=1)
        return time + SCK_PERIOD // 2

    def load(self, time, state):
        self.set(time, LOAD=1)
        self.set(time + LOAD_HIGH, LOAD=0)
        self.loads.append((time, state))

    def state(self, time, state):
        self.set(time, **{f"STATE{bit}": (state >> bit) & 1 for bit in range(4)})

    def vectors(self):
        level = dict.fromkeys(COLUMNS, 0)
        level["CSB"] = 1
        rows = []
        for time in sorted(self.changes):
            level.update(self.changes[time])
            rows.append((time, tuple(level[name] for name in COLUMNS)))
        return rows


def plateau_start(number):
    return START + number * PLATEAU


def schedule():
    table = plateau_table()
    steps = plateau_states()
    plan = Schedule()
    plan.set(0)
    plan.set(RESET_END, RSTB=1)

    # The configuration and plateau 0 are loaded early, so the chain
    # settles from the CEN step while the rest of the table is written.
    writes_end = plan.frames(WRITES_START, write_frames(table))
    plan.load(FIRST_LOAD, steps[0][0][0])

    for number, (clear, set_) in enumerate(steps):
        begin = plateau_start(number)
        if number:
            plan.load(begin, clear[0])
        plan.state(begin + STATE_AFTER, set_[0])
        plan.load(begin + BIT_LOAD, set_[0])
        if number + 1 < len(steps):
            plan.state(begin + BIT_LOAD + STATE_AFTER, steps[number + 1][0][0])

    # Plateau 8 reuses entries 0 and 1, rewritten once plateau 0 is done.
    rewrite = [write_frame(state, entry_word(f180, code)) for state, f180, code in steps[-1]]
    plan.frames(plateau_start(1) + REWRITE_START, rewrite)
    check(plan, steps, writes_end)
    return plan


def gates():
    for number in range(len(CODES)):
        for on, off in GATES:
            yield plateau_start(number) + on, plateau_start(number) + off


def check(plan, steps, writes_end):
    """Refuses a schedule that breaks the LOAD rule, loads a wrong setting or
    moves a pin while the carrier is on."""
    for time, state in plan.loads:
        for commit, address, _ in plan.commits:
            if address in (state, ADDR_CFG) and abs(time - commit) < LOAD_GUARD:
                raise MeasurementError(f"LOAD at {time / NS:g} ns is within two SCK periods "
                                       f"of the write to address {address} at {commit / NS:g} ns")

    expected = [setting for pair in steps for setting in pair]
    loads = sorted(plan.loads)
    if len(loads) != len(expected):
        raise MeasurementError(f"{len(loads)} LOADs for {len(expected)} settings")
    for (time, state), (want, f180, code) in zip(loads, expected):
        words = {address: data for commit, address, data in sorted(plan.commits) if commit < time}
        if state != want or words.get(state) != entry_word(f180, code):
            raise MeasurementError(f"LOAD at {time / NS:g} ns takes state {state} "
                                   f"holding {words.get(state)}, not code {code} with F180 = {f180}")

    first_gate = min(on for on, _ in gates())
    if writes_end >= first_gate:
        raise MeasurementError(f"the writes end at {writes_end / NS:g} ns, after the first "
                               f"carrier window at {first_gate / NS:g} ns")
    for on, off in gates():
        if any(on <= time <= off for time in plan.changes):
            raise MeasurementError(f"a pin changes during the carrier window at {on / NS:g} ns")


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def write_vectors(plan, path):
    lines = ["* func_stimulus.txt   d_source vectors of the func bench (generated)",
             "* written by benches/func_stimulus.py; do not edit by hand",
             "* time " + " ".join(COLUMNS)]
    for time, levels in plan.vectors():
        lines.append(f"{time * 1e-12:.7e} " + " ".join(f"{level}s" for level in levels))
    Path(path).write_text("\n".join(lines) + "\n")


def lists():
    windows = [[], []]
    for number in range(len(CODES)):
        for index, (t0, t1) in enumerate(WINDOWS):
            begin = plateau_start(number)
            windows[index].append(f"{(begin + t0) * 1e-12:.7e}:{(begin + t1) * 1e-12:.7e}")
    edges = [f"{(plateau_start(number) + edge) / 1e6:.4f}u"
             for number in range(len(CODES)) for stage in STAGES for edge in stage]
    gate = ["0.0000u 0"]
    for on, off in gates():
        gate += [f"{on / 1e6:.4f}u 0", f"{(on + EDGE) / 1e6:.4f}u 1",
                 f"{(off - EDGE) / 1e6:.4f}u 1", f"{off / 1e6:.4f}u 0"]
    stop = max(off for _, off in gates()) + TAIL
    print("--windows " + ",".join(windows[0]))
    print("--bit-windows " + ",".join(windows[1]))
    print("set edges = ( " + " ".join(edges) + " )")
    print("Vgate gate 0 pwl(" + " ".join(gate) + ")")
    print(f".tran 1n {stop / 1e6:.4f}u 0 10n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="d_source vectors of the func bench")
    parser.add_argument("output", help="vector file to write")
    parser.add_argument("--lists", action="store_true",
                        help="print the windows, tolerance edges and carrier gate")
    arguments = parser.parse_args(argv)

    plan = schedule()
    write_vectors(plan, arguments.output)
    if arguments.lists:
        lists()


if __name__ == "__main__":
    run(main)
