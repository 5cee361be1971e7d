#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic_bench.py   Icarus benches of the trim-table register
# ----------------------------------------------------------------------
"""Command bench `logic`: python3 benches/logic_bench.py

Runs in $SIGNOFF_DIR. The product's frames for tests/cases/table_case.json
come from arrsteer.table; both testbenches are compiled and run there with
Icarus, and their logs are kept beside them.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run                       # noqa: E402
from arrsteer.table import (format_expect, format_frames, read_case,     # noqa: E402
                            read_frames, write_frames)

ROOT       = Path(__file__).resolve().parents[1]
RTL        = ROOT / "rtl" / "arrsteer_ctrl.sv"
BENCH_TB   = ROOT / "rtl" / "tb" / "arrsteer_ctrl_tb.sv"
RESET_TB   = ROOT / "rtl" / "tb" / "arrsteer_ctrl_reset_tb.sv"
CASE       = Path("tests/cases/table_case.json")
SEED       = 1
MIN_CHECKS = 1000
TOOLS      = ("iverilog", "vvp")


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

def read_counts(text, names, source):
    """The integers printed as `name = N`, each exactly once, from a log."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.strip()
        for name in names:
            if not re.match(rf"{name}\s*=", words):
                continue
            match = re.fullmatch(rf"{name}\s*=\s*(\d+)", words)
            if not match:
                raise MeasurementError(f"{source}, line {number}: unparsed '{name}' line: {line!r}")
            if name in found:
                raise MeasurementError(f"{source}, line {number}: '{name}' printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no '{missing[0]} = N' line; the run did not finish")
    return found


def enough_checks(checks):
    if checks < MIN_CHECKS:
        raise MeasurementError(f"only {checks} checks made, {MIN_CHECKS} needed")
    return checks


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def need_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} not found on PATH; Icarus Verilog is needed")


def compile_bench(sources, output):
    """iverilog -g2012 of `sources` into `output`; the log goes beside it."""
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    log = Path(output).with_suffix(".compile.log")
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not Path(output).is_file():
        lines = (result.stderr + result.stdout).strip().splitlines()
        first = lines[0] if lines else f"exit code {result.returncode}"
        raise MeasurementError(f"{Path(sources[0]).name} does not compile: {first} (see {log})")
    return output


def run_bench(compiled, plusargs):
    """vvp of a compiled bench; returns its log, also kept beside it."""
    command = ["vvp", "-n", str(compiled)] + [f"+{key}={value}" for key, value in plusargs.items()]
    log = Path(compiled).with_suffix(".log")
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise MeasurementError(f"{Path(compiled).name}: vvp exited with {result.returncode} (see {log})")
    return text


def run_benches(folder, frames, expect):
    """Compile and run both testbenches in `folder`; returns the three counts."""
    need_tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    bench = compile_bench([BENCH_TB, RTL], folder / "logic_tb.vvp")
    text = run_bench(bench, {"frames": Path(frames).resolve(), "expect": Path(expect).resolve(),
                             "seed": SEED})
    counts = read_counts(text, ("failures", "checks"), folder / "logic_tb.log")
    enough_checks(counts["checks"])

    reset = compile_bench([RESET_TB, RTL], folder / "reset_tb.vvp")
    text = run_bench(reset, {"seed": SEED})
    counts.update(read_counts(text, ("reset_unknowns",), folder / "reset_tb.log"))
    return counts


# ----------------------------------------------------------------------
# Product frames
# ----------------------------------------------------------------------

def product_frames(folder):
    """The product's frames of the case table and the outputs each LOAD must give."""
    table = read_case(ROOT / CASE)
    frames, expect = Path(folder) / "frames.hex", Path(folder) / "expect.hex"
    frames.write_text(format_frames(write_frames(table) + read_frames()))
    expect.write_text(format_expect(table))
    return frames, expect


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasurementError("SIGNOFF_DIR is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    frames, expect = product_frames(folder)
    counts = run_benches(folder, frames, expect)
    print(f"# logic: Icarus, product frames of {CASE} and a random sequence with seed {SEED}")
    report(counts)


if __name__ == "__main__":
    run(main)
