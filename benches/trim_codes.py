#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_codes.py   tester's measurement codes from the design table
# ----------------------------------------------------------------------
"""Writes benches/trim_codes.inc from a typical run of the sp bench.

The design table is the S21 phase at 2.45 GHz against all 64 codes in
the centring state that the trim chose at tt. The codes are fixed here,
before any part is measured, and the tester measures only them.

    make trim-codes      (sp at tt, then this script on its run folder)
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, run                      # noqa: E402
from arrsteer.sparams import load_states, measurement, s21_at   # noqa: E402
from arrsteer.trim import choose_state, measurement_codes       # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
OUTPUT   = ROOT / "benches" / "trim_codes.inc"
COUNT    = 16
CENTRE_HZ = 2.45e9

HEADER = """* trim_codes.inc   tester's trim measurement codes (generated)
* Written by benches/trim_codes.py from the typical design table
* (sp bench at tt, state {state}); do not edit by hand.
.control
set trim_codes = ( {codes} )
.endc
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim measurement codes from a tt sp run")
    parser.add_argument("folder", help="run folder of the sp bench at tt")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    measured = load_states(folder, "meas")
    state, _ = choose_state({key: measurement(value) for key, value in measured.items()})
    swept = load_states(folder, "sp")[state]
    if len(swept) != 64:
        raise MeasurementError(f"{folder}: state {state} has {len(swept)} codes, 64 are needed")

    phase = np.degrees(np.angle(s21_at(swept, CENTRE_HZ)))
    codes = measurement_codes(phase, COUNT)

    Path(arguments.output).write_text(HEADER.format(state=state,
                                                    codes=" ".join(str(code) for code in codes)))
    print(f"state {state}: {' '.join(str(code) for code in codes)}")


if __name__ == "__main__":
    run(main)
