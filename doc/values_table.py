#!/usr/bin/env python3
# ----------------------------------------------------------------------
# values_table.py   datasheet characteristics table from values.csv
# ----------------------------------------------------------------------
"""python3 doc/values_table.py [VALUES_CSV [OUTPUT_RST [CONFIG]]]

Writes the electrical characteristics table of the datasheet, min, typ
and max over the corners, from the values.csv of a sign-off run.
"""

import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer import MeasurementError, read_csv, run   # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
VALUES  = ROOT / "build/signoff/arrsteer/spec/values.csv"
OUTPUT  = ROOT / "doc/datasheet_values.rst"
CONFIG  = ROOT / "signoff/arrsteer.toml"
HEADER  = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
WHERE   = re.compile(r"^(\S+)(?: sample (\d+))?$")
DECIMALS = {"deg": 1, "dB": 2, "us": 2, "uA": 1, "%": 2}

# row: wording, view the figure comes from, bench
PARAMETERS = {
    "phase_range":        ("S21 phase range across the 64 codes, worst frequency in 2.40-2.50 GHz",
                           "extracted", "sp"),
    "insertion_loss":     ("Insertion loss, worst code and frequency in 2.40-2.50 GHz",
                           "extracted", "sp"),
    "loss_variation":     ("Insertion loss peak to peak across codes, worst frequency",
                           "extracted", "sp"),
    "return_loss":        ("Input return loss, worst code and frequency, 20 mismatch samples "
                           "per corner", "extracted", "sp"),
    "trim_rms":           ("RMS error of the eleven trimmed states at 2.45 GHz, worst of the "
                           "four supply-temperature ends", "extracted", "trim"),
    "settling":           ("Control settling within 5.5 mV after a full-scale code step",
                           "extracted", "settle"),
    "supply_current":     ("Supply current with the ladder's reference current, worst code",
                           "extracted", "idd"),
    "function_tt":        ("Carrier phase change from code 0 to 63, transient of the whole "
                           "circuit (typical row)", "extracted", "func"),
    "function":           ("Carrier phase change from code 0 to 63, transient of the whole "
                           "circuit", "extracted", "func"),
    "stability":          ("Worst phase margin of the control loops", "extracted", "stb"),
    "startup":            ("Start-up time of the bias block from 0 V", "schematic", "startup"),
    "model_agreement":    ("Largest difference of model and transistor phase at 2.45 GHz",
                           "model", "model"),
    "phase_range_360":    ("S21 phase range, stretch row", "extracted", "sp"),
    "trim_yield":         ("Share of 200 mismatch draws trimmed to 4 deg RMS or better, "
                           "stretch row", "model", "model"),
    "hybrid_return_loss": ("Return loss of the hybrid with reflecting loads, best centring "
                           "state", "schematic", "hybrid"),
    "span_scaling":       ("Span factor error over -40..105 C and 1.62..1.98 V",
                           "schematic", "bias"),
    "dac_inl":            ("Endpoint INL of the control DAC", "schematic", "dac"),
}


@dataclass
class Summary:
    """Least, typical and greatest value of one row over the corners."""
    row:      str
    unit:     str
    least:    float
    typical:  float
    greatest: float
    corners:  tuple
    samples:  int


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_values(path):
    """{row: {(corner, sample or 0): value}} and {row: unit} from values.csv."""
    lines = read_csv(path, HEADER, "run `make signoff` first")

    values, units = {}, {}
    for number, line in enumerate(lines, start=2):
        row, where, text, unit, _ = (word.strip() for word in line)
        match = WHERE.match(where)
        if not row or match is None or match.group(1) not in CORNERS:
            raise MeasurementError(f"{path}, line {number}: row {row!r} at {where!r} is not "
                                   f"a row at one of {', '.join(CORNERS)}")
        try:
            value = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: value {text!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: value {text!r} is not finite")

        key = (match.group(1), int(match.group(2) or 0))
        if key in values.setdefault(row, {}):
            raise MeasurementError(f"{path}, line {number}: {row} at {where} is given twice")
        if units.setdefault(row, unit) != unit:
            raise MeasurementError(f"{path}, line {number}: {row} in {unit!r} and {units[row]!r}")
        values[row][key] = value
    return values, units


def summarise(values, units):
    """Summary of each row: least and greatest of every value, typical at tt.

    The typical value is the tt run itself, or the mean of the tt
    samples when the row has samples only.
    """
    summaries = {}
    for row, points in values.items():
        typical = [value for (corner, sample), value in points.items()
                   if corner == "tt" and sample == 0]
        if not typical:
            typical = [value for (corner, _), value in points.items() if corner == "tt"]
        corners = tuple(corner for corner in CORNERS if any(key[0] == corner for key in points))
        summaries[row] = Summary(
            row=row, unit=units[row],
            least=min(points.values()), greatest=max(points.values()),
            typical=sum(typical) / len(typical) if typical else math.nan,
            corners=corners,
            samples=sum(1 for _, sample in points if sample))
    return summaries


def read_limits(config):
    """{row: (limit text, unit)} of every [[spec]] row of a configuration and its includes."""
    config = Path(config)
    rows, pending = {}, [config]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise MeasurementError(f"{path}: configuration not found")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from error
        included = data.get("include", [])
        pending.extend(ROOT / name for name in ([included] if isinstance(included, str) else included))
        for spec in data.get("spec", []):
            bounds = [f">= {spec['min']:g}"] if "min" in spec else []
            bounds += [f"<= {spec['max']:g}"] if "max" in spec else []
            text = ", ".join(bounds)
            rows[spec["name"]] = (text + (" (stretch)" if spec.get("stretch") else ""),
                                  spec.get("unit", ""))
    return rows


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

def number(value, unit):
    if math.isnan(value):
        return ""
    return f"{value:.{DECIMALS.get(unit, 3)}f}"


def render(summaries, limits, source):
    unknown = sorted((set(summaries) | set(limits)) - set(PARAMETERS))
    if unknown:
        raise MeasurementError(f"rows without datasheet wording: {', '.join(unknown)}; "
                               "add them to PARAMETERS in doc/values_table.py")
    lines = [f".. Generated by doc/values_table.py from {source}; do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 40 9 9 9 7 12 14",
             "",
             "   * - Parameter",
             "     - Min",
             "     - Typ",
             "     - Max",
             "     - Unit",
             "     - Limit",
             "     - From"]
    for row in (row for row in PARAMETERS if row in summaries or row in limits):
        wording, view, bench = PARAMETERS[row]
        limit, unit = limits.get(row, ("", ""))
        summary = summaries.get(row)
        if summary is None:
            cells = ["", "not measured", "", unit]
        else:
            unit = summary.unit
            figures = [number(value, unit) for value in
                       (summary.least, summary.typical, summary.greatest)]
            if summary.corners == ("tt",) and not summary.samples:
                figures[0] = figures[2] = ""
            cells = figures + [unit]
        cells += [limit, f"{view}, ``{bench}``"]
        lines += [f"   * - {wording}"] + [f"     - {cell}".rstrip() for cell in cells]

    note = ("Min and Max are the least and greatest values over the corners tt, ss_cold "
            "and ff_hot, mismatch samples included. Typ is the tt run, or the mean of the tt "
            "samples for a row that runs samples only. A row judged at typical alone gives "
            "Typ only.")
    lines += [""] + textwrap.wrap(note, 78) + [""]
    return "\n".join(lines)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 3:
        raise MeasurementError("usage: values_table.py [VALUES_CSV [OUTPUT_RST [CONFIG]]]")
    values_path = Path(arguments[0]) if arguments else VALUES
    output = Path(arguments[1]) if len(arguments) > 1 else OUTPUT
    config = Path(arguments[2]) if len(arguments) > 2 else CONFIG

    values, units = read_values(values_path)
    limits = read_limits(config)
    try:
        source = values_path.resolve().relative_to(ROOT)
    except ValueError:
        source = values_path
    output.write_text(render(summarise(values, units), limits, source))


if __name__ == "__main__":
    run(main)
