#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_post.py   tester's trim replayed on the trim bench
# ----------------------------------------------------------------------
"""Post script of the trim bench: python3 benches/trim_post.py RUN_FOLDER

The centring state and the table are chosen again from the tester's
measurement, and the deck must have simulated exactly the table's codes
in that state. With --table the deck calls it during the run to choose
the table and write its codes to table.raw.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run                      # noqa: E402
from arrsteer.sparams import load, load_states, measurement, s21_at, write_vector  # noqa: E402
from arrsteer.trim import (choose, choose_state, fit, read_codes, rms_error,   # noqa: E402
                           state_errors)

ROOT      = Path(__file__).resolve().parents[1]
CENTRE_HZ = 2.45e9
NOMINAL   = ("27", "1.8")
ENDS      = [("-40", "1.62"), ("105", "1.62"), ("-40", "1.98"), ("105", "1.98")]
END_FILE  = re.compile(r"^end_t(-?\d+)_v([\d.]+)_s(\d+)_(\d+)$")
STATE_CSV = "trim_states.csv"
TABLE_RAW = "table.raw"


def label(temp, vdd):
    return f"{temp.replace('-', 'm')}_{vdd.replace('.', '')}"


def phase_at_centre(networks):
    return np.degrees(np.angle(s21_at(networks, CENTRE_HZ)))


def trim_of(folder):
    """Centring state, measured codes, their networks and the eleven-state table."""
    measured = load_states(folder, "meas")
    state, _ = choose_state({key: measurement(value) for key, value in measured.items()})

    # the tester sees its measured codes only
    codes = read_codes(ROOT / "benches" / "trim_codes.inc")
    taken = dict(measured[state])
    if sorted(taken) != list(codes):
        raise MeasurementError(f"measured codes {sorted(taken)} differ from the trim's {list(codes)}")
    phases = phase_at_centre([(code, taken[code]) for code in codes])
    table, predicted = choose(fit(codes, phases))
    return state, codes, taken, table, predicted


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) == 2 and arguments[0] == "--table":
        table = trim_of(Path(arguments[1]))[3]
        write_vector(Path(arguments[1]) / TABLE_RAW, "code", sorted(set(table.codes)))
        return
    if len(arguments) != 1:
        raise MeasurementError("usage: trim_post.py [--table] RUN_FOLDER")
    folder = Path(arguments[0])
    state, codes, _, table, predicted = trim_of(folder)
    wanted = sorted(set(table.codes))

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
        simulated = [code for code, _ in networks]
        if simulated != wanted:
            raise MeasurementError(f"{condition[0]} C, {condition[1]} V: codes {simulated} simulated, "
                                   f"the table chosen from the measurement holds {wanted}")
        curves[condition] = phase_at_centre(networks)

    print(f"# centring state {state}")
    print(f"# trim codes measured: {' '.join(str(code) for code in codes)}")
    print(f"# trim table (state 0 first): {' '.join(str(code) for code in table.codes)}")
    print(f"# predicted RMS at 27 C: {predicted:.2f} deg")

    figures = {"state": state, "rms_27c_180_deg": rms_error(table, curves[NOMINAL], wanted)}
    for condition in ENDS:
        figures[f"rms_{label(*condition)}_deg"] = rms_error(table, curves[condition], wanted)
    figures["rms_worst_deg"] = max(figures[f"rms_{label(*condition)}_deg"] for condition in ENDS)

    # error of every phase state, for the datasheet curve
    lines = ["temp_c,vdd_v,phase_state,code,target_deg,error_deg"]
    for temp, vdd in [NOMINAL] + ENDS:
        errors = state_errors(table, curves[(temp, vdd)], wanted)
        for index, (code, target) in enumerate(zip(table.codes, table.targets_deg)):
            lines.append(f"{temp},{vdd},{index},{code},{target:.1f},{errors[index]:.4f}")
    (folder / STATE_CSV).write_text("\n".join(lines) + "\n")

    report(figures)


if __name__ == "__main__":
    run(main)
