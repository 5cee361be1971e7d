# ----------------------------------------------------------------------
# oplog.py   gmin fallbacks counted in an ngspice log
# ----------------------------------------------------------------------
"""python3 -m arrsteer.oplog RUN_FOLDER

Prints `gmin_fallbacks = N`, the number of operating points in
RUN_FOLDER/run.log that fell back from dynamic to true gmin stepping.
"""

import argparse
from pathlib import Path

from arrsteer import MeasurementError, run

FALLBACK = "Dynamic gmin stepping failed"

# Lines that every ngspice batch run prints once it has read a circuit.
# A log with none of them is not taken as a clean run, because an empty
# or foreign file would otherwise count as zero fallbacks.
NGSPICE_MARKS = ("Circuit: ", "Doing analysis at TEMP", "Using SPARSE", "Using KLU",
                 "No. of Data Rows")


def count_fallbacks(text, source="log"):
    """Number of fallback lines in the text of one ngspice log."""
    if not any(mark in text for mark in NGSPICE_MARKS):
        raise MeasurementError(f"{source}: not an ngspice log (no circuit or analysis line)")
    return sum(1 for line in text.splitlines() if FALLBACK in line)


def count_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found; is this a bench run folder?")
    text = path.read_text(errors="replace")
    return count_fallbacks(text, str(path))


def main():
    parser = argparse.ArgumentParser(description="gmin fallbacks in a run folder's ngspice log")
    parser.add_argument("run_folder")
    arguments = parser.parse_args()
    print(f"gmin_fallbacks = {count_file(Path(arguments.run_folder) / 'run.log')}")


if __name__ == "__main__":
    run(main)
