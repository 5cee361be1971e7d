#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_sp.py   datasheet curves from the sp bench's Touchstone files
# ----------------------------------------------------------------------
"""Draws doc/phase_vs_code.png, doc/loss_vs_code.png and doc/rl_vs_code.png.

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
from arrsteer import MeasurementError, run          # noqa: E402
from arrsteer.sparams import load_states, s21_at    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/arrsteer/spec/sp"
CORNERS = ["tt", "ss_cold", "ff_hot"]
F0 = 2.45e9
BAND_HZ = (2.40e9, 2.50e9)


def curves(corner):
    folder = RUNS / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no sp run folder; run `make signoff` first")
    swept = load_states(folder, "sp")
    if len(swept) != 1:
        raise MeasurementError(f"{folder}: expected the sweep of one state, found {sorted(swept)}")
    state, networks = next(iter(swept.items()))
    if len(networks) != 64:
        raise MeasurementError(f"{folder}: {len(networks)} codes, 64 are needed")
    codes = np.array([code for code, _ in networks])
    s21 = s21_at(networks, F0)
    phase = np.degrees(np.unwrap(np.angle(s21)))

    # worst match over the band at each code
    frequency = networks[0][1].f
    band = (frequency >= BAND_HZ[0] - 1e3) & (frequency <= BAND_HZ[1] + 1e3)
    match = np.array([(-20 * np.log10(np.abs(network.s[band, 0, 0]))).min()
                      for _, network in networks])
    return {"state": state, "codes": codes, "phase": np.abs(phase - phase[0]),
            "loss": -20 * np.log10(np.abs(s21)), "match": match}


def draw(data, key, ylabel, title, name, limit=None):
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, values in data.items():
        axis.plot(values["codes"], values[key], label=f"{corner} (state {values['state']})")
    if limit is not None:
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


def main():
    data = {corner: curves(corner) for corner in CORNERS}
    draw(data, "phase", "|phase - phase at code 0| (deg)", "S21 phase at 2.45 GHz, loads extracted",
         "phase_vs_code.png")
    draw(data, "loss", "insertion loss (dB)", "Insertion loss at 2.45 GHz, loads extracted",
         "loss_vs_code.png", limit=7.0)
    draw(data, "match", "input return loss (dB)",
         "Input return loss, worst over 2.40-2.50 GHz, loads extracted", "rl_vs_code.png", limit=10.0)


if __name__ == "__main__":
    run(main)
