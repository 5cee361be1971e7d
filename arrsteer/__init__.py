# ----------------------------------------------------------------------
# __init__.py   arrsteer measurement and trim package
# ----------------------------------------------------------------------

import csv
import sys
from pathlib import Path


class MeasurementError(ValueError):
    """Input that a measurement or the trim cannot use."""


def report(figures):
    """Print figures as `name = number`, one per line."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def run(main):
    """Run a command-line entry point and turn refusals into exit code 2."""
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


def read_csv(path, header, hint):
    """Data rows of a CSV file whose first line must be `header`.

    Each row is checked for its field count; `hint` tells how the file
    is made, for the error when it is missing.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found; {hint}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [word.strip() for word in lines[0]] != list(header):
        raise MeasurementError(f"{path}: header is not {','.join(header)}")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(line)} fields, {len(header)} expected")
    return lines[1:]
