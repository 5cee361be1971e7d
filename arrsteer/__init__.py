# ----------------------------------------------------------------------
# __init__.py   arrsteer measurement and trim package
# ----------------------------------------------------------------------

import sys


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
