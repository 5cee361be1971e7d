# ----------------------------------------------------------------------
# tracking.py   VRET tracking against supply and at the ends
# ----------------------------------------------------------------------
"""python3 -m arrsteer.tracking RUN_FOLDER

Reads the bias bench's `track_err_<T>_<VDD>_mv` and
`track_drift_<T>_<VDD>_mv` lines from RUN_FOLDER/run.log and prints
`track_supply_max_mv_per_v` and `track_end_max_mv`.
"""

import argparse
import re
from pathlib import Path

from arrsteer import MeasurementError, report, run

LOW_SUPPLY  = "1v62"
HIGH_SUPPLY = "1v98"
SUPPLY_STEP_V = 0.36
ENDS = [("m40c", LOW_SUPPLY), ("m40c", HIGH_SUPPLY), ("105c", LOW_SUPPLY), ("105c", HIGH_SUPPLY)]

LINE = re.compile(r"^\s*track_(err|drift)_(m?\d+c)_(\dv\d\d)_mv\s*=\s*(\S+)\s*$")


def read_tracking(text, source="log"):
    """Tracking error and drift of every condition, keyed (kind, temp, supply)."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match is None:
            continue
        kind, temp, supply, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise MeasurementError(f"{source}: '{line.strip()}' holds no number") from None
        if value != value:
            raise MeasurementError(f"{source}: '{line.strip()}' is not a number")
        key = (kind, temp, supply)
        if key in values and values[key] != value:
            raise MeasurementError(f"{source}: track_{kind}_{temp}_{supply}_mv printed twice with different values")
        values[key] = value
    if not values:
        raise MeasurementError(f"{source}: no track_err or track_drift lines")
    return values


def supply_max(values, source="log"):
    """Largest |error at 1.98 V - error at 1.62 V| / 0.36 V over the temperatures."""
    temps = sorted({temp for kind, temp, _ in values if kind == "err"})
    if not temps:
        raise MeasurementError(f"{source}: no track_err lines")
    worst = 0.0
    for temp in temps:
        pair = [values.get(("err", temp, supply)) for supply in (LOW_SUPPLY, HIGH_SUPPLY)]
        if None in pair:
            raise MeasurementError(f"{source}: track_err at {temp} lacks 1.62 V or 1.98 V")
        worst = max(worst, abs(pair[1] - pair[0]) / SUPPLY_STEP_V)
    return worst


def end_max(values, source="log"):
    """Largest |drift from 27 C, 1.8 V| over -40 and 105 C at 1.62 and 1.98 V."""
    drifts = []
    for temp, supply in ENDS:
        key = ("drift", temp, supply)
        if key not in values:
            raise MeasurementError(f"{source}: no track_drift_{temp}_{supply}_mv")
        drifts.append(abs(values[key]))
    return max(drifts)


def figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found; is this a bias bench run folder?")
    values = read_tracking(path.read_text(errors="replace"), str(path))
    return {"track_supply_max_mv_per_v": supply_max(values, str(path)),
            "track_end_max_mv":          end_max(values, str(path))}


def main():
    parser = argparse.ArgumentParser(description="VRET tracking against supply in a bias bench log")
    parser.add_argument("run_folder")
    arguments = parser.parse_args()
    report(figures(Path(arguments.run_folder) / "run.log"))


if __name__ == "__main__":
    run(main)
