#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_post.py   tester's trim replayed on the trim bench
# ----------------------------------------------------------------------
"""Post script of the trim bench: python3 benches/trim_post.py RUN_FOLDER

The centring state is chosen again from the tester's measurement and
must be the one the deck swept. The trim is fitted on the measured codes
alone (benches/trim_codes.inc), at 2.45 GHz in that state, and the
eleven states are checked against the full curves at 27 C, 1.8 V and at
the four ends.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run                      # noqa: E402
from arrsteer.sparams import load, load_states, measurement, s21_at     # noqa: E402
from arrsteer.trim import (choose, choose_state, fit, read_codes, rms_error,   # noqa: E402
                           state_errors)

ROOT      = Path(__file__).resolve().parents[1]
CENTRE_HZ = 2.45e9
NOMINAL   = ("27", "1.8")
ENDS      = [("-40", "1.62"), ("105", "1.62"), ("-40", "1.98"), ("105", "1.98")]
END_FILE  = re.compile(r"^end_t(-?\d+)_v([\d.]+)_s(\d+)_(\d+)$")
STATE_CSV = "trim_states.csv"


def label(temp, vdd):
    return f"{temp.replace('-', 'm')}_{vdd.replace('.', '')}"


def phase_at_centre(networks):
    return np.degrees(np.angle(s21_at(networks, CENTRE_HZ)))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        raise MeasurementError("usage: trim_post.py RUN_FOLDER")
    folder = Path(arguments[0])

    measured = load_states(folder, "meas")
    state, _ = choose_state({key: measurement(value) for key, value in measured.items()})

    grouped = {}
    for path in sorted(folder.glob("end_*.s2p")):
        match = END_FILE.match(path.stem)
        if match is None:
            raise MeasurementError(f"{path}: name is not end_tTEMP_vVDD_sSTATE_CODE.s2p")
        if int(match.group(3)) != state:
            raise MeasurementError(f"{path}: state {match.group(3)} swept, the trim chooses {state}")
        grouped.setdefault((match.group(1), match.group(2)), []).append(path)
    curves = {}
    for condition in [NOMINAL] + ENDS:
        if condition not in grouped:
            raise MeasurementError(f"{folder}: no curve at {condition[0]} C, {condition[1]} V")
        networks = load(grouped[condition])
        if len(networks) != 64:
            raise MeasurementError(f"{condition}: {len(networks)} codes, 64 are needed")
        curves[condition] = phase_at_centre(networks)

    # the tester sees its measured codes only
    codes = read_codes(ROOT / "benches" / "trim_codes.inc")
    taken = dict(measured[state])
    if sorted(taken) != list(codes):
        raise MeasurementError(f"measured codes {sorted(taken)} differ from the trim's {list(codes)}")
    phases = phase_at_centre([(code, taken[code]) for code in codes])
    fitted = fit(codes, phases)
    table, predicted = choose(fitted)

    print(f"# centring state {state}")
    print(f"# trim codes measured: {' '.join(str(code) for code in codes)}")
    print(f"# trim table (state 0 first): {' '.join(str(code) for code in table.codes)}")
    print(f"# predicted RMS at 27 C: {predicted:.2f} deg")

    figures = {"state": state, "rms_27c_180_deg": rms_error(table, curves[NOMINAL])}
    for condition in ENDS:
        figures[f"rms_{label(*condition)}_deg"] = rms_error(table, curves[condition])
    figures["rms_worst_deg"] = max(figures[f"rms_{label(*condition)}_deg"] for condition in ENDS)
    nominal = np.degrees(np.unwrap(np.radians(curves[NOMINAL])))
    figures["range_27c_deg"] = float(np.ptp(nominal))

    # error of every phase state, for the datasheet curve
    lines = ["temp_c,vdd_v,phase_state,code,target_deg,error_deg"]
    for temp, vdd in [NOMINAL] + ENDS:
        errors = state_errors(table, curves[(temp, vdd)])
        for index, (code, target) in enumerate(zip(table.codes, table.targets_deg)):
            lines.append(f"{temp},{vdd},{index},{code},{target:.1f},{errors[index]:.4f}")
    (folder / STATE_CSV).write_text("\n".join(lines) + "\n")

    report(figures)


if __name__ == "__main__":
    run(main)
