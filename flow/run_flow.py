#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_flow.py   stock OpenROAD flow of the trim-table register
# ----------------------------------------------------------------------
"""Command bench `flow`: python3 flow/run_flow.py [FOLDER] [--report-only]

Runs the kit's stock flow (ORFS, sky130hd) on arrsteer_ctrl in FOLDER,
or in $SIGNOFF_DIR when signoff runs it, then times the routed design
with OpenROAD at the slow and the fast Liberty, one corner a session.
Every result, log and report stays in FOLDER, which must lie under the
project's build/ when it lies inside the project. --report-only reads
the figures of a finished run again without running the flow.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run                       # noqa: E402

ROOT      = Path(__file__).resolve().parents[1]
DESIGN    = "arrsteer_ctrl"
CONFIG    = ROOT / "flow" / DESIGN / "config.mk"
SDC       = ROOT / "flow" / DESIGN / "constraint.sdc"
STA       = ROOT / "flow" / "final_sta.tcl"
CORES     = 2
LIBERTY   = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
             "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CROSSINGS = (("SCK", "LOAD"), ("LOAD", "SCK"))
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHYSICAL  = ("Fill cell", "Tap cell")


# ----------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------

def sections(text, source):
    """Blocks of an STA log, keyed by their `==== title` lines."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("==== "):
            title = line[5:].strip()
            if title in found:
                raise MeasurementError(f"{source}: section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    if "end" not in found:
        raise MeasurementError(f"{source}: no '==== end' line; the STA session stopped early")
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(blocks, title, source):
    if title not in blocks:
        raise MeasurementError(f"{source}: no '{title}' section")
    return blocks[title]


def to_float(word, what, source):
    if not re.fullmatch(NUMBER, word):
        raise MeasurementError(f"{source}: {what} '{word}' is not a number")
    return float(word)


# ----------------------------------------------------------------------
# Slack and violations
# ----------------------------------------------------------------------

def worst_slack(text, check, source):
    """The value of OpenSTA's `worst slack max|min X` line."""
    lines = [line for line in text.splitlines() if line.strip().startswith("worst slack")]
    if len(lines) != 1:
        raise MeasurementError(f"{source}: {len(lines)} 'worst slack' lines, one expected")
    match = re.fullmatch(r"worst slack (max|min) (\S+)", lines[0].strip())
    if not match or match.group(1) != check:
        raise MeasurementError(f"{source}: unparsed line {lines[0]!r}, 'worst slack {check} X' expected")
    return to_float(match.group(2), f"worst {check} slack", source)


def crossing_slack(text, source):
    """Worst slack of the paths in a report_checks excerpt under set_max_delay.

    A crossing without a path, or one timed without its max_delay bound,
    means the constraint has gone and the crossing is untimed.
    """
    if "No paths found" in text:
        raise MeasurementError(f"{source}: no path found; the crossing is untimed")
    slacks = [line.split() for line in text.splitlines() if re.search(r"slack \((MET|VIOLATED)\)", line)]
    if not slacks:
        raise MeasurementError(f"{source}: no slack line")
    if not re.search(r"^\s*\S+\s+\S+\s+max_delay\s*$", text, re.MULTILINE):
        raise MeasurementError(f"{source}: path not bounded by set_max_delay")
    return min(to_float(words[0], "slack", source) for words in slacks)


def antenna_violations(text, source):
    """Violating pins (at least the violating nets) from check_antennas."""
    counts = {}
    for kind in ("net", "pin"):
        match = re.search(rf"Found (\S+) {kind} violations\.", text)
        if not match:
            raise MeasurementError(f"{source}: no 'Found N {kind} violations' line")
        counts[kind] = to_float(match.group(1), f"{kind} violation count", source)
    return int(max(counts.values()))


def drc_violations(report_text, log_text, source):
    """Markers of the detailed router's last DRC report.

    The router's log gives the count too, and the larger is taken, so
    that a report left short never hides a violation.
    """
    markers = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise MeasurementError(f"{source}: no 'Number of violations' line in the router's log")
    return max(markers, int(to_float(counts[-1], "violation count", source)))


def corner_figures(text, source):
    """Setup, hold, crossing slack and antenna count of one STA log."""
    blocks = sections(text, source)
    crossing = [crossing_slack(section(blocks, f"crossing {start} to {end}", source),
                               f"{source}, crossing {start} to {end}")
                for start, end in CROSSINGS]
    return {"setup": worst_slack(section(blocks, "worst setup", source), "max", source),
            "hold":  worst_slack(section(blocks, "worst hold", source), "min", source),
            "crossing": min(crossing),
            "antennas": antenna_violations(section(blocks, "antennas", source), source)}


# ----------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------

def cell_usage(text, source):
    """Counts of report_cell_usage's `Cell type report` table."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise MeasurementError(f"{source}: no 'Cell type report' table")
    counts = {}
    for line in lines[starts[-1] + 1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            break
        counts[match.group(1)] = int(to_float(match.group(2), f"count of '{match.group(1)}'", source))
    for row in ("Total", "Sequential cell"):
        if row not in counts:
            raise MeasurementError(f"{source}: no '{row}' row in the cell type report")
    return counts


def logic_cells(counts):
    return counts["Total"] - sum(counts.get(row, 0) for row in PHYSICAL)


def core_area(metrics, source):
    key = "finish__design__core__area"
    if key not in metrics:
        raise MeasurementError(f"{source}: no '{key}' metric")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise MeasurementError(f"{source}: '{key}' is {value!r}, not an area")
    return float(value)


# ----------------------------------------------------------------------
# Running the flow
# ----------------------------------------------------------------------

def tool_paths():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not hold the stock flow's Makefile")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    liberty = {corner: library / name for corner, name in LIBERTY.items()}
    for path in liberty.values():
        if not path.is_file():
            raise MeasurementError(f"{path}: Liberty not found")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    return Path(flow_home), liberty


def run_folder(argument):
    if argument:
        folder = Path(argument).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise MeasurementError("give a run folder, or run under signoff with SIGNOFF_DIR set")
    build = (ROOT / "build").resolve()
    if folder.is_relative_to(ROOT.resolve()) and not folder.is_relative_to(build):
        raise MeasurementError(f"{folder}: a run folder inside the project must lie under build/")
    return folder


def tail(path, count=20):
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    return "\n".join(lines[-count:])


def run_logged(command, folder, log, environment=None):
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, stdin=subprocess.DEVNULL)
    return result.returncode


def run_orfs(folder, flow_home):
    """The stock flow through the final report, with its work under FOLDER/orfs."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    log = folder / "flow.log"
    status = run_logged(command, folder, log)
    if status != 0:
        print(tail(log), file=sys.stderr)
        raise MeasurementError(f"stock flow failed with exit status {status}; see {log}")


def run_sta(folder, corner, liberty, results):
    environment = dict(os.environ,
                       STA_LIBERTY=str(liberty), STA_CORNER=corner, STA_SDC=str(SDC),
                       STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"))
    log = folder / f"sta_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)]
    status = run_logged(command, folder, log, environment)
    if status != 0:
        print(tail(log), file=sys.stderr)
        raise MeasurementError(f"STA at the {corner} corner failed with exit status {status}; see {log}")
    return log


def read_text(path, hint):
    if not path.is_file():
        raise MeasurementError(f"{path}: not found; {hint}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(folder, corners):
    tag = Path(DESIGN) / "base"
    reports = folder / "orfs" / "reports" / "sky130hd" / tag
    logs = folder / "orfs" / "logs" / "sky130hd" / tag
    hint = "the flow did not finish"

    timing = {corner: corner_figures(read_text(log, "the STA session did not run"), str(log))
              for corner, log in corners.items()}
    drc = drc_violations(read_text(reports / "5_route_drc.rpt", hint),
                         read_text(logs / "5_2_route.log", hint), str(reports / "5_route_drc.rpt"))
    usage = cell_usage(read_text(logs / "6_report.log", hint), str(logs / "6_report.log"))
    metrics_path = logs / "6_report.json"
    try:
        metrics = json.loads(read_text(metrics_path, hint))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{metrics_path}: not JSON ({error})") from None

    return {"setup_slack_slow_ns":  timing["slow"]["setup"],
            "setup_slack_fast_ns":  timing["fast"]["setup"],
            "hold_slack_slow_ns":   timing["slow"]["hold"],
            "hold_slack_fast_ns":   timing["fast"]["hold"],
            "route_violations":     drc + max(item["antennas"] for item in timing.values()),
            "sck_to_load_slack_ns": min(item["crossing"] for item in timing.values()),
            "cells":                logic_cells(usage),
            "flip_flops":           usage["Sequential cell"],
            "core_area_um2":        core_area(metrics, str(metrics_path))}


def main():
    arguments = [word for word in sys.argv[1:] if word != "--report-only"]
    if len(arguments) > 1 or any(word.startswith("-") for word in arguments):
        raise MeasurementError("usage: run_flow.py [FOLDER] [--report-only]")
    folder = run_folder(arguments[0] if arguments else None)
    flow_home, liberty = tool_paths()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "orfs" / "results" / "sky130hd" / DESIGN / "base"

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "--report-only" not in sys.argv[1:]:
        run_orfs(folder, flow_home)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise MeasurementError(f"{results / name}: not found; the flow did not finish")
    corners = {corner: run_sta(folder, corner, path, results) for corner, path in liberty.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    wall = time.monotonic() - start

    print(f"# flow: ORFS sky130hd on {CORES} threads in {folder}, "
          f"wall {wall:.0f} s, CPU {cpu:.0f} s")
    report(figures(folder, corners))


if __name__ == "__main__":
    run(main)
