#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_times.py   CPU-minutes of a sign-off from its run folders
# ----------------------------------------------------------------------
"""python3 doc/run_times.py [SIGNOFF_FOLDER]

Prints, for each configuration and bench, the number of runs, their
summed time in minutes and the longest run, from the run folders of a
sign-off (default build/signoff). A run's time is taken from its files:
the last one written less the first one written.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arrsteer import MeasurementError, run          # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build" / "signoff"


@dataclass
class BenchTime:
    """Runs of one bench in one configuration."""
    config:   str
    bench:    str
    runs:     int
    minutes:  float
    longest:  float
    slowest:  str


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise MeasurementError(f"{folder}: fewer than two files, the run's time is unknown")
    return max(times) - min(times)


def _config(bench):
    # CONFIG/spec/BENCH, or CONFIG/faults/FAULT/run/spec/BENCH for a planted fault
    parts = bench.parts
    if len(parts) >= 6 and parts[-5] == "faults":
        return f"{parts[-6]}:{parts[-4]}"
    return parts[-3]


def bench_times(signoff=SIGNOFF):
    """BenchTime of every bench under SIGNOFF/CONFIG/spec/BENCH/RUN and its faults' runs."""
    signoff = Path(signoff)
    benches = sorted(path for pattern in ("*/spec/*", "*/faults/*/run/spec/*")
                     for path in signoff.glob(pattern) if path.is_dir())
    if not benches:
        raise MeasurementError(f"{signoff}: no CONFIG/spec/BENCH folders; run the sign-off first")
    result = []
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise MeasurementError(f"{bench}: no run folders")
        seconds = {path.name: run_seconds(path) for path in runs}
        slowest = max(seconds, key=seconds.get)
        result.append(BenchTime(config=_config(bench), bench=bench.name, runs=len(runs),
                                minutes=sum(seconds.values()) / 60, longest=seconds[slowest] / 60,
                                slowest=slowest))
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        raise MeasurementError("usage: run_times.py [SIGNOFF_FOLDER]")
    times = bench_times(arguments[0] if arguments else SIGNOFF)
    print(f"{'configuration':28s} {'bench':8s} {'runs':>5s} {'CPU-min':>8s} {'longest':>8s}  slowest run")
    for item in times:
        print(f"{item.config:28s} {item.bench:8s} {item.runs:5d} {item.minutes:8.1f} {item.longest:8.1f}  {item.slowest}")
    total = sum(item.minutes for item in times)
    longest = max(times, key=lambda item: item.longest)
    print(f"total_cpu_min = {total:.1f}")
    print(f"longest_run_min = {longest.longest:.1f}")


if __name__ == "__main__":
    run(main)
