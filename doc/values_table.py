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
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer import MeasurementError, read_csv, run   # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
VALUES   = ROOT / "build/signoff/arrsteer/spec/values.csv"
OUTPUT   = ROOT / "doc/datasheet_values.rst"
CONFIG   = ROOT / "signoff/arrsteer.toml"
HEADER   = ["row", "where", "value", "unit", "netlist"]
CORNERS  = ["tt", "ss_cold", "ff_hot"]
WHERE    = re.compile(r"^(\S+)(?: sample (\d+))?$")
DECIMALS = {"deg": 1, "dB": 2, "us": 2, "uA": 1, "%": 2, "ns": 3}
CHAIN    = "loads and bit extracted"
REGISTER = "loads and bit extracted, driven by the register"

# Every bench's op_fallbacks_BENCH row is a count that must stay zero, so
# they share one line, the worst bench at each corner and sample.
FALLBACK  = re.compile(r"^op_fallbacks_(\w+)$")
FALLBACKS = "op_fallbacks"


class Parameter(NamedTuple):
    """Datasheet wording of a row, the view its figure comes from and its bench."""
    wording:  str
    view:     str
    bench:    str
    decimals: int = None


PARAMETERS = {
    # continuous shifter
    "phase_range":          Parameter("S21 phase range across the 64 codes, worst frequency in "
                                      "2.40-2.50 GHz", "extracted", "sp"),
    "phase_range_mismatch": Parameter("S21 phase range across the 64 codes, worst frequency, "
                                      "20 mismatch samples per corner", "extracted", "sp"),
    "insertion_loss":       Parameter("Insertion loss, worst code and frequency in 2.40-2.50 GHz",
                                      "extracted", "sp"),
    "loss_variation":       Parameter("Insertion loss peak to peak across codes, worst frequency",
                                      "extracted", "sp"),
    "return_loss":          Parameter("Input return loss, worst code and frequency, 20 mismatch "
                                      "samples per corner", "extracted", "sp"),
    "trim_rms":             Parameter("RMS error of the eleven trimmed states at 2.45 GHz, worst "
                                      "of the four supply-temperature ends", "extracted", "trim"),
    "settling":             Parameter("Control settling within 5.5 mV after a full-scale code step",
                                      "extracted", "settle"),
    "supply_current":       Parameter("Supply current with the ladder's reference current, worst "
                                      "code", "extracted", "idd"),
    "function_tt":          Parameter("Carrier phase change from code 0 to 63, transient of the "
                                      "whole circuit (typical row)", REGISTER, "func"),
    "function":             Parameter("Carrier phase change from code 0 to 63, transient of the "
                                      "whole circuit", REGISTER, "func"),
    "stability":            Parameter("Worst phase margin of the control loops", "extracted", "stb"),
    "startup":              Parameter("Start-up time of the bias block from 0 V", "schematic",
                                      "startup"),

    # model
    "model_agreement":      Parameter("Largest difference of model and transistor phase at "
                                      "2.45 GHz", "model", "model"),
    "yield_6deg":           Parameter("Share of 2000 mismatch draws, spreads x1.37, trimmed to "
                                      "6 deg RMS or better at every end", "model", "model", 4),
    "trim_yield_vret_only": Parameter("Share of 200 draws of the VRET driver's mismatch alone "
                                      "trimmed to 4 deg RMS or better at every end", "model",
                                      "model"),
    "yield16_6deg":         Parameter("Share of 2000 mismatch draws, spreads x1.37, of the chain "
                                      "trimmed to 6 deg RMS or better at every end",
                                      "model, bit extracted", "model", 4),
    "trim16_yield":         Parameter("Share of 200 mismatch draws of the chain trimmed to 4 deg "
                                      "RMS or better at every end", "model, bit extracted",
                                      "model"),
    "agree16_deg":          Parameter("Largest difference of model and transistor phase of the "
                                      "chain at its sixteen trimmed states, 2.45 GHz",
                                      "model, bit extracted", "model"),

    # blocks
    "hybrid_return_loss":   Parameter("Return loss of the hybrid with reflecting loads, best "
                                      "centring state", "schematic", "hybrid"),
    "trim_rms_nominal":     Parameter("RMS error of the eleven trimmed states of the nominal part, "
                                      "worst end, against the 2.5 deg budget", "extracted", "trim"),
    "vret_supply":          Parameter("VRET tracking error against supply, worst temperature",
                                      "schematic", "bias"),
    "vret_centre":          Parameter("VRET tracking error at the four ends from 27 C, 1.8 V",
                                      "schematic", "bias"),
    "span_scaling":         Parameter("Span factor error over -40..105 C and 1.62..1.98 V",
                                      "schematic", "bias"),
    "dac_inl":              Parameter("Endpoint INL of the control DAC", "schematic", "dac"),

    # 180 deg bit alone
    "bit_loss":             Parameter("Insertion loss of the 180 deg bit, either state, worst "
                                      "frequency", "extracted", "bit"),
    "bit_imbalance":        Parameter("Loss difference of the bit's two states, worst frequency",
                                      "extracted", "bit"),
    "bit_return_loss_in":   Parameter("Input return loss of the bit, both states, worst frequency",
                                      "extracted", "bit"),
    "bit_return_loss_out":  Parameter("Output return loss of the bit, both states, worst "
                                      "frequency", "extracted", "bit"),
    "bit_step_drift":       Parameter("Change of the bit's step from 27 C, 1.8 V to the four "
                                      "supply-temperature ends, worst frequency", "extracted",
                                      "bit"),

    # chain of the shifter and the bit
    "bit_step_min":         Parameter("Smallest step of the bit in the chain, modulo 360 deg, "
                                      "over codes and band", CHAIN, "chain"),
    "bit_step_max":         Parameter("Largest step of the bit in the chain, modulo 360 deg, "
                                      "over codes and band", CHAIN, "chain"),
    "chain_overlap":        Parameter("Overlap of the two bit states' arcs at the smaller seam, "
                                      "worst frequency", CHAIN, "chain"),
    "chain_loss":           Parameter("Insertion loss of the chain, worst code, bit state and "
                                      "frequency", CHAIN, "chain"),
    "chain_loss_variation": Parameter("Insertion loss of the chain peak to peak across codes and "
                                      "both bit states, worst frequency", CHAIN, "chain"),
    "trim16_rms":           Parameter("RMS error of the sixteen trimmed states of the chain at "
                                      "2.45 GHz, worst of the four ends", CHAIN, "trim16"),
    "function_360":         Parameter("Carrier phase covered on the circle by both bit states, "
                                      "transient of the whole circuit", REGISTER, "func"),

    # trim-table register
    "logic_bench":          Parameter("Mismatches of the trim-table register against its "
                                      "reference model", "RTL", "logic", 0),
    "logic_reset":          Parameter("Register outputs other than 0 or 1 in reset, every other "
                                      "input unknown", "RTL", "logic", 0),
    "logic_setup_slow":     Parameter("Setup slack of the routed register, slow Liberty, 5 % "
                                      "derate", "routed", "flow"),
    "logic_setup_fast":     Parameter("Setup slack of the routed register, fast Liberty, 5 % "
                                      "derate", "routed", "flow"),
    "logic_hold_slow":      Parameter("Hold slack of the routed register, slow Liberty, 5 % "
                                      "derate", "routed", "flow"),
    "logic_hold_fast":      Parameter("Hold slack of the routed register, fast Liberty, 5 % "
                                      "derate", "routed", "flow"),
    "logic_route":          Parameter("DRC and antenna violations of the routed register",
                                      "routed", "flow", 0),

    # every simulated bench
    FALLBACKS:              Parameter("Operating points that fell back to true gmin stepping, "
                                      "worst bench", "each bench's view", "every bench", 0),

    # stretch rows
    "phase_range_360":      Parameter("S21 phase range of the chain over both bit states, worst "
                                      "frequency, stretch row", CHAIN, "chain"),
    "trim_yield":           Parameter("Share of 200 mismatch draws trimmed to 4 deg RMS or "
                                      "better, stretch row", "model", "model"),
}


@dataclass
class Limit:
    """A configured row: its bounds as text, unit, bench and whether the bench exists."""
    text:  str
    unit:  str
    bench: str
    built: bool = True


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
    samples when the row has samples only. The op_fallbacks_BENCH rows
    also give one summary under FALLBACKS, of the worst bench at each
    corner and sample.
    """
    summaries = {row: summary_of(row, points, units[row]) for row, points in values.items()}

    fallbacks = [row for row in values if FALLBACK.match(row)]
    if fallbacks:
        worst = {}
        for row in fallbacks:
            for key, value in values[row].items():
                worst[key] = max(worst.get(key, value), value)
        found = sorted({units[row] for row in fallbacks})
        if len(found) != 1:
            raise MeasurementError(f"op_fallbacks rows in units {found}, one unit expected")
        summaries[FALLBACKS] = summary_of(FALLBACKS, worst, found[0])
    return summaries


def summary_of(row, points, unit):
    typical = [value for (corner, sample), value in points.items()
               if corner == "tt" and sample == 0]
    if not typical:
        typical = [value for (corner, _), value in points.items() if corner == "tt"]
    corners = tuple(corner for corner in CORNERS if any(key[0] == corner for key in points))
    return Summary(
        row=row, unit=unit,
        least=min(points.values()), greatest=max(points.values()),
        typical=sum(typical) / len(typical) if typical else math.nan,
        corners=corners,
        samples=sum(1 for _, sample in points if sample))


def read_limits(config):
    """{row: Limit} of every [[spec]] row of a configuration and its includes.

    A row whose figure names a bench or cell that the configuration does
    not define is marked not built.
    """
    config = Path(config)
    specs, defined, pending = [], set(), [config]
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
        defined |= {bench["name"] for bench in data.get("bench", [])}
        defined |= {cell["name"] for cell in data.get("cell", [])}
        defined |= set(data.get("library", {}).get("cells", []))
        specs += [(path, spec) for spec in data.get("spec", [])]

    rows = {}
    for path, spec in specs:
        figure = spec.get("figure", "")
        if "name" not in spec or "." not in figure:
            raise MeasurementError(f"{path}: row {spec.get('name', '?')} has no BENCH.NAME figure")
        bounds = [f">= {spec['min']:g}"] if "min" in spec else []
        bounds += [f"<= {spec['max']:g}"] if "max" in spec else []
        text = ", ".join(bounds) + (" (stretch)" if spec.get("stretch") else "")
        bench = figure.split(".")[0]
        rows[spec["name"]] = Limit(text, spec.get("unit", ""), bench, bench in defined)
    return rows


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

def number(value, unit, decimals=None):
    if math.isnan(value):
        return ""
    if decimals is None:
        decimals = DECIMALS.get(unit, 3)
    return f"{value:.{decimals}f}"


def check_rows(summaries, limits):
    """Refuse rows that have no wording or whose figure is from another bench."""
    rows = (set(summaries) | set(limits)) - {FALLBACKS}
    unknown = sorted(row for row in rows if row not in PARAMETERS and not FALLBACK.match(row))
    if unknown:
        raise MeasurementError(f"rows without datasheet wording: {', '.join(unknown)}; "
                               "add them to PARAMETERS in doc/values_table.py")
    for row, limit in limits.items():
        match = FALLBACK.match(row)
        bench = match.group(1) if match else PARAMETERS[row].bench
        if limit.bench != bench:
            raise MeasurementError(f"row {row}: figure from bench {limit.bench}, "
                                   f"the datasheet gives bench {bench}")


def fallback_line(summaries, limits):
    """Limit and From cells of the one line that stands for every op_fallbacks row."""
    configured = {row: limit for row, limit in limits.items() if FALLBACK.match(row)}
    texts = sorted({limit.text for limit in configured.values()})
    if len(texts) > 1:
        raise MeasurementError(f"op_fallbacks rows with different limits ({'; '.join(texts)}) "
                               "cannot share one line")
    rows = sorted(set(configured) | {row for row in summaries if FALLBACK.match(row)})
    missing = [FALLBACK.match(row).group(1) for row in rows if row not in summaries]
    where = f"{len(rows)} benches, each in its own view"
    if missing:
        where += "; not measured: " + ", ".join(f"``{bench}``" for bench in missing)
    return (texts[0] if texts else ""), where


def render(summaries, limits, source):
    check_rows(summaries, limits)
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

    fallbacks = any(FALLBACK.match(row) for row in set(summaries) | set(limits))
    shown = [row for row in PARAMETERS
             if row in summaries or row in limits or (row == FALLBACKS and fallbacks)]
    for row in shown:
        wording, view, bench, decimals = PARAMETERS[row]
        limit = limits.get(row, Limit("", "", bench))
        source_cell = f"{view}, ``{bench}``"
        if row == FALLBACKS:
            text, source_cell = fallback_line(summaries, limits)
            limit = Limit(text, "", bench)
        unit = limit.unit
        summary = summaries.get(row)
        if summary is None:
            cells = ["", "not measured" if limit.built else "not built", "", unit]
        else:
            unit = summary.unit
            figures = [number(value, unit, decimals) for value in
                       (summary.least, summary.typical, summary.greatest)]
            if summary.corners == ("tt",) and not summary.samples:
                figures[0] = figures[2] = ""
            cells = figures + [unit]
        cells += [limit.text, source_cell]
        lines += [f"   * - {wording}"] + [f"     - {cell}".rstrip() for cell in cells]

    note = ("Min and Max are the least and greatest values over the corners tt, ss_cold "
            "and ff_hot, mismatch samples included. Typ is the tt run, or the mean of the tt "
            "samples for a row that runs samples only. A row judged at typical alone gives "
            "Typ only. A row marked not built has no bench in the configuration yet.")
    if fallbacks:
        note += (" The gmin line stands for the op_fallbacks row of every bench and gives "
                 "the worst bench at each corner.")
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
