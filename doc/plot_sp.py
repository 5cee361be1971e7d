#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_sp.py   datasheet curves from the sp bench's Touchstone files
# ----------------------------------------------------------------------
"""Draws doc/phase_vs_code.png and doc/loss_vs_code.png at 2.45 GHz.

Reads the sp runs that `signoff run signoff/arrsteer.toml` leaves in
build/signoff/arrsteer/spec/sp/CORNER/.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer.sparams import load                   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/arrsteer/spec/sp"
CORNERS = ["tt", "ss_cold", "ff_hot"]
F0 = 2.45e9


def curves(corner):
    networks = load(RUNS / corner)
    codes = np.array([code for code, _ in networks])
    index = int(np.argmin(np.abs(networks[0][1].f - F0)))
    s21 = np.array([network.s[index, 1, 0] for _, network in networks])
    phase = np.degrees(np.unwrap(np.angle(s21)))
    return codes, phase - phase[0], -20 * np.log10(np.abs(s21))


def main():
    data = {corner: curves(corner) for corner in CORNERS}

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, (codes, phase, _) in data.items():
        axis.plot(codes, np.abs(phase), label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("|phase - phase at code 0| (deg)")
    axis.set_title("S21 phase at 2.45 GHz (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/phase_vs_code.png")

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, (codes, _, loss) in data.items():
        axis.plot(codes, loss, label=corner)
    axis.axhline(7.0, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("insertion loss (dB)")
    axis.set_title("Insertion loss at 2.45 GHz (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/loss_vs_code.png")


if __name__ == "__main__":
    main()
