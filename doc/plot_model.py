#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_model.py   model against transistors and phase noise curves
# ----------------------------------------------------------------------
"""Draws doc/model_vs_path.png and doc/phase_noise.png from the model bench.

Reads model_phase.csv and model_noise.csv from
build/signoff/arrsteer/spec/model/tt/. The agreement row is judged at
typical, so only that corner is drawn.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer import MeasurementError, noise, read_csv, run   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/arrsteer/spec/model/tt"
PHASE_HEADER = ["code", "state", "path_deg", "model_deg", "model_loss_db"]
NOISE_HEADER = ["code", "freq_hz", "l_dbc_hz"]
CODES = 64
AGREE_DEG = 4.0


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def table(path, header):
    """Rows of a CSV file as float arrays by column, header checked."""
    rows = read_csv(path, header, "run the model bench first")
    values = []
    for number, row in enumerate(rows, start=2):
        try:
            values.append([float(word) for word in row])
        except ValueError as problem:
            raise MeasurementError(f"{path}, line {number}: {problem}") from problem
    array = np.array(values)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{path}: non-finite value")
    return {name: array[:, index] for index, name in enumerate(header)}


def phase_table(path):
    columns = table(path, PHASE_HEADER)
    codes = columns["code"]
    if sorted(codes) != list(range(CODES)):
        raise MeasurementError(f"{path}: codes must be 0..{CODES - 1}, each once")
    states = np.unique(columns["state"])
    if states.size != 1 or states[0] != round(states[0]) or not 0 <= states[0] <= 7:
        raise MeasurementError(f"{path}: one centring state 0..7 expected, found {states}")
    order = np.argsort(codes)
    return {name: values[order] for name, values in columns.items()}


def noise_table(path):
    columns = table(path, NOISE_HEADER)
    curves = {}
    for code in np.unique(columns["code"]):
        if code != round(code) or not 0 <= code < CODES:
            raise MeasurementError(f"{path}: code {code:g} outside 0..{CODES - 1}")
        picked = columns["code"] == code
        frequency, level = columns["freq_hz"][picked], columns["l_dbc_hz"][picked]
        if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise MeasurementError(f"{path}: code {int(code)} needs two or more rising "
                                   "positive offsets")
        curves[int(code)] = (frequency, level)
    return curves


def worst_code(curves):
    """Code with the highest phase noise at 100 kHz, by the model bench's own rule."""
    spectra = {code: (frequency, 2 * 10 ** (level / 10))
               for code, (frequency, level) in curves.items()}
    try:
        code, _ = noise.worst(spectra)
    except ValueError as error:
        raise MeasurementError(f"phase noise curves: {error}") from error
    return code


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def draw_phase(columns, path_png):
    path = np.degrees(np.unwrap(np.radians(columns["path_deg"])))
    model = np.degrees(np.unwrap(np.radians(columns["model_deg"])))
    difference = (columns["model_deg"] - columns["path_deg"] + 180) % 360 - 180
    offset = path[0]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(columns["code"], path - offset, label="transistors")
    upper.plot(columns["code"], model - offset, linestyle="--", label="model")
    upper.set_ylabel("S21 phase - path at code 0 (deg)")
    upper.set_title(f"Phase at 2.45 GHz, tt, centring state {int(columns['state'][0])}",
                    fontsize=10)
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)

    lower.plot(columns["code"], difference, color="C3")
    for limit in (-AGREE_DEG, AGREE_DEG):
        lower.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("model - path (deg)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path_png)
    plt.close(figure)


def draw_noise(curves, path_png):
    code = worst_code(curves)
    frequency, level = curves[code]
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.semilogx(frequency, level)
    axis.set_xlabel("offset from carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Additive phase noise from control noise, tt, code {code} (worst)",
                   fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path_png)
    plt.close(figure)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 2:
        raise MeasurementError("usage: plot_model.py [RUN_FOLDER [PICTURE_FOLDER]]")
    folder = Path(arguments[0]) if arguments else RUN
    pictures = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc"
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no model run folder; run `make signoff` first")
    phase = phase_table(folder / "model_phase.csv")
    noise = noise_table(folder / "model_noise.csv")
    draw_phase(phase, pictures / "model_vs_path.png")
    draw_noise(noise, pictures / "phase_noise.png")


if __name__ == "__main__":
    run(main)
