#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim16_post.py   sixteen-state trim of the chain replayed
# ----------------------------------------------------------------------
"""Post script of the trim16 bench: python3 benches/trim16_post.py RUN_FOLDER

The centring state, the bit step and the sixteen-state table are chosen
again from the tester's measurement, and the deck must have simulated
exactly the table's entries. With --table the deck calls it during the
run to choose the table and write its entries (64 x bit + code) to
table.raw.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run                      # noqa: E402
from arrsteer.chain import step_deg                                     # noqa: E402
from arrsteer.sparams import load, s21_at, write_vector                 # noqa: E402
from arrsteer.table import Table, write_case                            # noqa: E402
from arrsteer.trim import CODES, chain_errors, choose_chain, fit        # noqa: E402
from trim_post import CENTRE_HZ, ENDS, NOMINAL, label, phase_at_centre, trim_of  # noqa: E402

END_FILE   = re.compile(r"^end_t(-?\d+)_v([\d.]+)_s(\d+)_e(\d+)$")
STEP_FILE  = re.compile(r"^step_s(\d+)_(\d+)$")
STATE_CSV  = "trim16_states.csv"
TABLE_JSON = "trim16_table.json"
TABLE_RAW  = "table.raw"


def trim16_of(folder):
    """Centring state, bit steps and sixteen-state table from the tester's measurement."""
    state, codes, measured, _, _ = trim_of(folder)

    steps = []
    for path in sorted(Path(folder).glob("step_*.s2p")):
        match = STEP_FILE.match(path.stem)
        if match is None:
            raise MeasurementError(f"{path}: name is not step_sSTATE_CODE.s2p")
        if int(match.group(1)) != state:
            raise MeasurementError(f"{path}: step measured in state {match.group(1)}, "
                                   f"the trim chooses {state}")
        steps.append((int(match.group(2)), path))
    if not steps:
        raise MeasurementError(f"{folder}: no step_sSTATE_CODE.s2p files")
    step_codes = sorted(code for code, _ in steps)
    if not set(step_codes) <= set(measured):
        raise MeasurementError(f"step codes {step_codes} are not among the measured codes")
    if len(steps) < 2:
        raise MeasurementError(f"{folder}: {len(steps)} step file, three or more are needed")
    with_bit = load([path for _, path in steps])
    clear = [(code, measured[code]) for code in step_codes]
    step = step_deg(s21_at(with_bit, CENTRE_HZ), s21_at(clear, CENTRE_HZ))

    fitted = fit(codes, phase_at_centre([(code, measured[code]) for code in codes]))
    table, predicted = choose_chain(fitted, step_codes, step)
    return state, step_codes, step, table, predicted


def entries(table):
    return sorted({CODES * bit + code for bit, code in table.entries})


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) == 2 and arguments[0] == "--table":
        table = trim16_of(Path(arguments[1]))[3]
        write_vector(Path(arguments[1]) / TABLE_RAW, "entry", entries(table))
        return
    if len(arguments) != 1:
        raise MeasurementError("usage: trim16_post.py [--table] RUN_FOLDER")
    folder = Path(arguments[0])
    state, step_codes, step, table, predicted = trim16_of(folder)
    wanted = entries(table)

    grouped = {}
    for path in sorted(folder.glob("end_*.s2p")):
        match = END_FILE.match(path.stem)
        if match is None:
            raise MeasurementError(f"{path}: name is not end_tTEMP_vVDD_sSTATE_eENTRY.s2p")
        if int(match.group(3)) != state:
            raise MeasurementError(f"{path}: state {match.group(3)} swept, the trim chooses {state}")
        grouped.setdefault((match.group(1), match.group(2)), []).append(path)
    phases = {}
    for condition in [NOMINAL] + ENDS:
        if condition not in grouped:
            raise MeasurementError(f"{folder}: no entries at {condition[0]} C, {condition[1]} V")
        networks = load(grouped[condition])
        simulated = [entry for entry, _ in networks]
        if simulated != wanted:
            raise MeasurementError(f"{condition[0]} C, {condition[1]} V: entries {simulated} simulated, "
                                   f"the table chosen from the measurement holds {wanted}")
        phases[condition] = {divmod(entry, CODES): phase
                             for entry, phase in zip(simulated, phase_at_centre(networks))}

    print(f"# centring state {state}")
    print(f"# bit step at codes {' '.join(str(code) for code in step_codes)}: "
          f"{' '.join(f'{value:.2f}' for value in step)} deg")
    print(f"# table (state 0 first), bit:code: "
          f"{' '.join(f'{bit}:{code}' for bit, code in table.entries)}")
    print(f"# predicted RMS at 27 C: {predicted:.2f} deg")

    def rms(condition):
        errors = chain_errors(table, phases[condition])
        return float((errors ** 2).mean() ** 0.5)

    figures = {"state": state, "step_27c_deg": float(step.mean()),
               "rms16_27c_180_deg": rms(NOMINAL)}
    for condition in ENDS:
        figures[f"rms16_{label(*condition)}_deg"] = rms(condition)
    figures["rms16_worst_deg"] = max(figures[f"rms16_{label(*condition)}_deg"] for condition in ENDS)

    # error of every phase state, for the datasheet curve
    lines = ["temp_c,vdd_v,phase_state,bit,code,target_deg,error_deg"]
    for temp, vdd in [NOMINAL] + ENDS:
        errors = chain_errors(table, phases[(temp, vdd)])
        for index, ((bit, code), target) in enumerate(zip(table.entries, table.targets_deg)):
            lines.append(f"{temp},{vdd},{index},{bit},{code},{target:.1f},{errors[index]:.4f}")
    (folder / STATE_CSV).write_text("\n".join(lines) + "\n")
    write_case(folder / TABLE_JSON, Table(cen=int(state), states=tuple(
        (int(bit), int(code)) for bit, code in table.entries)))

    report(figures)


if __name__ == "__main__":
    run(main)
