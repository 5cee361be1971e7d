#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bit_post.py   loss, match and step of the 180 deg bit
# ----------------------------------------------------------------------
"""Post script of the bit bench: python3 benches/bit_post.py RUN_FOLDER"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run      # noqa: E402
from arrsteer.chain import step_deg                     # noqa: E402
from arrsteer.sparams import load                       # noqa: E402

BAND_HZ = (2.40e9, 2.50e9)
NOMINAL = ("27", "1.8")
ENDS    = [("-40", "1.62"), ("105", "1.62"), ("-40", "1.98"), ("105", "1.98")]


def pair(folder, stem):
    """S-parameters [frequency, 2, 2] with F180 = 0 and F180 = 1, in the band."""
    networks = load([folder / f"{stem}_f0.s2p", folder / f"{stem}_f1.s2p"])
    if [bit for bit, _ in networks] != [0, 1]:
        raise MeasurementError(f"{stem}: files for F180 = 0 and 1 are needed")
    frequency = networks[0][1].f
    slack = 1e-9 * BAND_HZ[1]
    band = (frequency >= BAND_HZ[0] - slack) & (frequency <= BAND_HZ[1] + slack)
    if frequency[band].size < 2 or frequency[band][0] > BAND_HZ[0] + slack \
            or frequency[band][-1] < BAND_HZ[1] - slack:
        raise MeasurementError(f"{stem}: the grid does not span 2.40-2.50 GHz")
    return networks[0][1].s[band], networks[1][1].s[band]


def decibels(values, name):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasurementError(f"zero {name}, its level is unbounded")
    return -20 * np.log10(magnitude)


def figures(clear, set_):
    """Band figures of one condition from S [frequency, 2, 2] in both states."""
    loss_clear = decibels(clear[:, 1, 0], "S21")
    loss_set = decibels(set_[:, 1, 0], "S21")
    step = step_deg(set_[:, 1, 0], clear[:, 1, 0])
    return {
        "il_max_db":     float(max(loss_clear.max(), loss_set.max())),
        "imbalance_db":  float(np.abs(loss_set - loss_clear).max()),
        "rl_in_min_db":  float(min(decibels(clear[:, 0, 0], "S11").min(),
                                   decibels(set_[:, 0, 0], "S11").min())),
        "rl_out_min_db": float(min(decibels(clear[:, 1, 1], "S22").min(),
                                   decibels(set_[:, 1, 1], "S22").min())),
        "step_min_deg":  float(step.min()),
        "step_max_deg":  float(step.max()),
    }, step


def drift(nominal, ends):
    """Largest change of the step (deg) from the nominal curve to any end's."""
    worst = 0.0
    for step in ends:
        if step.shape != nominal.shape:
            raise MeasurementError("the drift conditions have differing frequency grids")
        change = (step - nominal + 180.0) % 360.0 - 180.0
        worst = max(worst, float(np.abs(change).max()))
    return worst


def label(temp, vdd):
    return f"drift_t{temp}_v{vdd}"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        raise MeasurementError("usage: bit_post.py RUN_FOLDER")
    folder = Path(arguments[0])
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: folder not found")

    result, _ = figures(*pair(folder, "bit"))

    _, nominal = figures(*pair(folder, label(*NOMINAL)))
    ends = [figures(*pair(folder, label(*end)))[1] for end in ENDS]
    result["step_drift_deg"] = drift(nominal, ends)

    report(result)


if __name__ == "__main__":
    run(main)
