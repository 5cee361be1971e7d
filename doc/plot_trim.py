#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_trim.py   trimmed error of every phase state, datasheet curve
# ----------------------------------------------------------------------
"""Draws doc/trim_error.png from trim_states.csv of each trim run.

Reads build/signoff/arrsteer/spec/trim/CORNER/trim_states.csv, which the
trim bench's post script writes.
"""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer import MeasurementError, run          # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/arrsteer/spec/trim"
CORNERS = ["tt", "ss_cold", "ff_hot"]
HEADER = ["temp_c", "vdd_v", "phase_state", "code", "target_deg", "error_deg"]
NOMINAL = ("27", "1.8")
ENDS = [("-40", "1.62"), ("105", "1.62"), ("-40", "1.98"), ("105", "1.98")]
STATES = 11


def read(corner):
    path = RUNS / corner / "trim_states.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found; run `make signoff` first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(HEADER)}")

    curves = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise MeasurementError(f"{path}, line {number}: {len(row)} fields, {len(HEADER)} expected")
        try:
            state, target, error = int(row[2]), float(row[4]), float(row[5])
        except ValueError as problem:
            raise MeasurementError(f"{path}, line {number}: {problem}") from problem
        curves.setdefault((row[0], row[1]), {})[state] = (target, error)

    for condition in [NOMINAL] + ENDS:
        states = curves.get(condition, {})
        if sorted(states) != list(range(STATES)):
            raise MeasurementError(f"{path}: states at {condition[0]} C, {condition[1]} V "
                                   f"are {sorted(states)}, 0..{STATES - 1} needed")
    return {condition: np.array([curves[condition][state] for state in range(STATES)])
            for condition in [NOMINAL] + ENDS}


def error_panels(axes, data, ticks):
    """One panel per corner of the trimmed error against target, 27 C and the four ends."""
    for axis, (corner, curves) in zip(axes, data.items()):
        target, error = curves[NOMINAL].T
        axis.plot(target, error, color="grey", linestyle="--", label="27 C, 1.8 V")
        for temp, vdd in ENDS:
            target, error = curves[(temp, vdd)].T
            rms = np.sqrt(np.mean(error ** 2))
            axis.plot(target, error, marker=".", label=f"{temp} C, {vdd} V ({rms:.1f} rms)")
        axis.axhline(0, color="k", linewidth=0.6)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("target phase (deg)")
        axis.set_xticks(ticks)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6.5)
    axes[0].set_ylabel("trimmed error (deg)")


def main():
    data = {corner: read(corner) for corner in CORNERS}
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.0, 3.2), dpi=100, sharey=True)
    error_panels(axes, data, np.arange(0, 226, 45))
    figure.suptitle("Error of the eleven trimmed states at 2.45 GHz, trimmed at 27 C and 1.8 V",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_error.png")
    plt.close(figure)


if __name__ == "__main__":
    run(main)
