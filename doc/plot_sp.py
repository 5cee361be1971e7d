#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_sp.py   datasheet curves from the sp bench's Touchstone files
# ----------------------------------------------------------------------
"""Draws doc/phase_vs_code.png and doc/loss_vs_code.png at 2.45 GHz.

Reads the sp runs that `signoff run signoff/arrsteer.toml` leaves in
build/signoff/arrsteer/spec/sp/CORNER/, each in its trim state.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer.sparams import load_states, s21_at    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/arrsteer/spec/sp"
CORNERS = ["tt", "ss_cold", "ff_hot"]
F0 = 2.45e9


def curves(corner):
    swept = load_states(RUNS / corner, "sp")
    if len(swept) != 1:
        sys.exit(f"{RUNS / corner}: expected the sweep of one state, found {sorted(swept)}")
    networks = next(iter(swept.values()))
    codes = np.array([code for code, _ in networks])
    s21 = s21_at(networks, F0)
    phase = np.degrees(np.unwrap(np.angle(s21)))
    return codes, np.abs(phase - phase[0]), -20 * np.log10(np.abs(s21))


def draw(data, column, ylabel, title, name, limit=None):
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, values in data.items():
        axis.plot(values[0], values[column], label=corner)
    if limit is not None:
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def main():
    data = {corner: curves(corner) for corner in CORNERS}
    draw(data, 1, "|phase - phase at code 0| (deg)", "S21 phase at 2.45 GHz, loads extracted",
         "phase_vs_code.png")
    draw(data, 2, "insertion loss (dB)", "Insertion loss at 2.45 GHz, loads extracted",
         "loss_vs_code.png", limit=7.0)


if __name__ == "__main__":
    main()
