#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_chain.py   chain phase and sixteen-state trim curves
# ----------------------------------------------------------------------
"""python3 doc/plot_chain.py [--runs ROOT] [--corners tt,ss_cold,ff_hot] [--output DIR]

Draws doc/chain_phase_vs_code.png from the chain bench's Touchstone files
in ROOT/chain/CORNER/ and doc/trim16_error.png from
ROOT/trim16/CORNER/trim16_states.csv. ROOT is the spec folder of a
sign-off run, build/signoff/arrsteer/spec unless given.
"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer import MeasurementError, read_csv, run     # noqa: E402
from arrsteer.chain import FULL_DEG, load_sweep          # noqa: E402
from arrsteer.sparams import s21_at                      # noqa: E402
from plot_trim import ENDS, NOMINAL, error_panels        # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
RUNS     = ROOT / "build/signoff/arrsteer/spec"
CORNERS  = ["tt", "ss_cold", "ff_hot"]
VIEW     = "loads and bit extracted"
F0       = 2.45e9
HEADER   = ["temp_c", "vdd_v", "phase_state", "bit", "code", "target_deg", "error_deg"]
STATES   = 16
STEP_DEG = 22.5
CODES    = 64


# ----------------------------------------------------------------------
# Chain phase against code
# ----------------------------------------------------------------------

def chain_phases(folder):
    """Centring state and S21 phase at 2.45 GHz of both bit states against code.

    Both curves are unwrapped along the code and taken from F180 = 0 at
    code 0. The F180 = 1 curve starts at the bit's step, in [0, 360).
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no chain run folder; run the chain bench first")
    state, sweep = load_sweep(folder)
    codes = [code for code, _ in sweep[0]]
    if codes != list(range(CODES)) or [code for code, _ in sweep[1]] != codes:
        raise MeasurementError(f"{folder}: codes 0..{CODES - 1} are needed in both bit states")

    clear, set_ = (np.degrees(np.unwrap(np.angle(s21_at(sweep[bit], F0)))) for bit in (0, 1))
    step = (set_[0] - clear[0]) % FULL_DEG
    return state, np.array(codes), clear - clear[0], set_ - set_[0] + step


def draw_phase(data, runs, output):
    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, (state, codes, clear, set_)) in zip(colours, data.items()):
        axis.plot(codes, clear, color=colour, label=f"{corner} (state {state})")
        axis.plot(codes, set_, color=colour, linestyle="--")
    axis.plot([], [], color="k", label="F180 = 0")
    axis.plot([], [], color="k", linestyle="--", label="F180 = 1")
    axis.axhline(FULL_DEG, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("phase from code 0, F180 = 0 (deg)")
    axis.set_yticks(np.arange(0, 451, 90))
    axis.set_title(f"Chain S21 phase at 2.45 GHz, {VIEW}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    caption(figure, "chain", runs)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output / "chain_phase_vs_code.png")
    plt.close(figure)


# ----------------------------------------------------------------------
# Sixteen-state trim error
# ----------------------------------------------------------------------

def trim16_errors(path):
    """{(temp, vdd): [target, error] of states 0..15} at 27 C, 1.8 V and the four ends.

    The table is trimmed once, so every condition must hold the same
    bit and code for each state.
    """
    rows = read_csv(path, HEADER, "run the trim16 bench first")
    curves, tables = {}, {}
    for number, row in enumerate(rows, start=2):
        temp, vdd = (word.strip() for word in row[:2])
        try:
            state, bit, code = (int(word) for word in row[2:5])
            target, error = float(row[5]), float(row[6])
        except ValueError as problem:
            raise MeasurementError(f"{path}, line {number}: {problem}") from problem
        if not (np.isfinite(target) and np.isfinite(error)):
            raise MeasurementError(f"{path}, line {number}: non-finite target or error")
        if not 0 <= state < STATES or bit not in (0, 1) or not 0 <= code < CODES:
            raise MeasurementError(f"{path}, line {number}: state {state}, bit {bit}, code {code} "
                                   f"outside 0..{STATES - 1}, 0..1, 0..{CODES - 1}")
        if abs(target - state * STEP_DEG) > 0.05:
            raise MeasurementError(f"{path}, line {number}: target {target} deg for state {state}, "
                                   f"{state * STEP_DEG} expected")
        states = curves.setdefault((temp, vdd), {})
        if state in states:
            raise MeasurementError(f"{path}, line {number}: state {state} at {temp} C, {vdd} V "
                                   "is given twice")
        states[state] = (target, error)
        tables.setdefault((temp, vdd), {})[state] = (bit, code)

    for condition in [NOMINAL] + ENDS:
        if sorted(curves.get(condition, {})) != list(range(STATES)):
            raise MeasurementError(f"{path}: states at {condition[0]} C, {condition[1]} V are "
                                   f"{sorted(curves.get(condition, {}))}, 0..{STATES - 1} needed")
        if tables[condition] != tables[NOMINAL]:
            raise MeasurementError(f"{path}: the table at {condition[0]} C, {condition[1]} V "
                                   "differs from the one at 27 C, 1.8 V")
    return {condition: np.array([curves[condition][state] for state in range(STATES)])
            for condition in [NOMINAL] + ENDS}


def draw_trim16(data, runs, output):
    figure, axes = plt.subplots(1, len(data), figsize=(3.0 * len(data) + 0.6, 3.4), dpi=100,
                                sharey=True, squeeze=False)
    error_panels(axes[0], data, np.arange(0, 361, 90))
    figure.suptitle(f"Error of the sixteen trimmed states at 2.45 GHz, trimmed at 27 C and "
                    f"1.8 V\n({VIEW})", fontsize=9)
    caption(figure, "trim16", runs)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output / "trim16_error.png")
    plt.close(figure)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def caption(figure, bench, runs):
    try:
        where = runs.resolve().relative_to(ROOT)
    except ValueError:
        where = runs
    figure.text(0.01, 0.01, f"{bench} bench, runs in {where}", fontsize=6.5, color="grey")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_chain.py",
                                     description="chain phase and sixteen-state trim curves")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="spec folder of the run, holding chain/ and trim16/")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners to draw, comma separated")
    parser.add_argument("--output", type=Path, default=ROOT / "doc",
                        help="folder for the two PNG files")
    arguments = parser.parse_args(argv)

    corners = [corner.strip() for corner in arguments.corners.split(",") if corner.strip()]
    if not corners or not set(corners) <= set(CORNERS):
        raise MeasurementError(f"corners {arguments.corners!r}: choose from {', '.join(CORNERS)}")
    if not arguments.output.is_dir():
        raise MeasurementError(f"{arguments.output}: output folder not found")

    # read everything before drawing, so a bad input leaves no half set
    phases = {corner: chain_phases(arguments.runs / "chain" / corner) for corner in corners}
    errors = {corner: trim16_errors(arguments.runs / "trim16" / corner / "trim16_states.csv")
              for corner in corners}
    draw_phase(phases, arguments.runs, arguments.output)
    draw_trim16(errors, arguments.runs, arguments.output)


if __name__ == "__main__":
    run(main)
