# ----------------------------------------------------------------------
# test_flow.py   report reading of the register's stock flow
# ----------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow                                      # noqa: E402
from arrsteer import MeasurementError                # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def lay_out_run(folder):
    """A finished run's folder, made of the excerpts in tests/cases/flow."""
    tag = Path("sky130hd") / "arrsteer_ctrl" / "base"
    reports = folder / "orfs" / "reports" / tag
    logs = folder / "orfs" / "logs" / tag
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    for name in ("5_2_route.log", "6_report.log", "6_report.json"):
        shutil.copy(CASES / name, logs)
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"sta_{corner}.log", folder)
    return {corner: folder / f"sta_{corner}.log" for corner in ("slow", "fast")}


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def test_figures_known_answer(tmp_path):
    figures = run_flow.figures(tmp_path, lay_out_run(tmp_path))
    assert figures == {"setup_slack_slow_ns":  7.0935,
                       "setup_slack_fast_ns":  8.9380,
                       "hold_slack_slow_ns":   0.6411,
                       "hold_slack_fast_ns":   0.1624,
                       "route_violations":     4,
                       "sck_to_load_slack_ns": 6.9475,
                       "cells":                574,
                       "flip_flops":           154,
                       "core_area_um2":        12619.6}


@pytest.mark.parametrize("missing", ["orfs/reports/sky130hd/arrsteer_ctrl/base/5_route_drc.rpt",
                                     "orfs/logs/sky130hd/arrsteer_ctrl/base/6_report.log",
                                     "orfs/logs/sky130hd/arrsteer_ctrl/base/6_report.json",
                                     "sta_fast.log"])
def test_missing_report_fails(tmp_path, missing):
    corners = lay_out_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasurementError, match="not found"):
        run_flow.figures(tmp_path, corners)


def test_garbled_metrics_fail(tmp_path):
    corners = lay_out_run(tmp_path)
    (tmp_path / "orfs/logs/sky130hd/arrsteer_ctrl/base/6_report.json").write_text("{\"finish__")
    with pytest.raises(MeasurementError, match="not JSON"):
        run_flow.figures(tmp_path, corners)


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def test_corner_known_answer():
    figures = run_flow.corner_figures(case("sta_slow.log"), "slow")
    assert figures == {"setup": 7.0935, "hold": 0.6411, "crossing": 6.9475, "antennas": 2}


def test_worst_of_two_paths_in_both_orders():
    text = case("crossing_two_paths.rpt")
    split = text.index("Startpoint: STATE[0]")
    swapped = text[split:] + "\n" + text[:split]
    assert run_flow.crossing_slack(text, "case") == -0.44
    assert run_flow.crossing_slack(swapped, "case") == -0.44


def test_worst_crossing_of_both_directions():
    text = case("sta_slow.log")
    swapped = (text.replace("10.0773   slack", "TEMP   slack")
                   .replace("6.9475   slack", "10.0773   slack")
                   .replace("TEMP   slack", "6.9475   slack"))
    assert swapped != text
    assert run_flow.corner_figures(swapped, "slow")["crossing"] == 6.9475


def test_worst_slack_lines():
    assert run_flow.worst_slack("worst slack max -1.25\n", "max", "case") == -1.25
    assert run_flow.worst_slack("worst slack min 0.0300\n", "min", "case") == 0.03
    with pytest.raises(MeasurementError, match="'worst slack max X' expected"):
        run_flow.worst_slack("worst slack min 0.03\n", "max", "case")


def test_untimed_crossing_fails():
    with pytest.raises(MeasurementError, match="untimed"):
        run_flow.crossing_slack("No paths found.\n", "case")
    unbounded = case("crossing_two_paths.rpt").replace("max_delay", "clock LOAD (rise edge)")
    with pytest.raises(MeasurementError, match="set_max_delay"):
        run_flow.crossing_slack(unbounded, "case")


@pytest.mark.parametrize("title", ["worst setup", "worst hold", "crossing LOAD to SCK", "antennas"])
def test_missing_section_fails(title):
    text = case("sta_fast.log").replace(f"==== {title}\n", "")
    with pytest.raises(MeasurementError):
        run_flow.corner_figures(text, "fast")


def test_session_cut_short_fails():
    text = case("sta_fast.log").replace("==== end\n", "")
    with pytest.raises(MeasurementError, match="stopped early"):
        run_flow.corner_figures(text, "fast")


@pytest.mark.parametrize("old, new", [("worst slack max 8.9380", "worst slack max 8.93.80"),
                                      ("10.2600   slack", "1O.2600   slack"),
                                      ("Found 0 pin", "Found O pin")])
def test_garbled_number_fails(old, new):
    text = case("sta_fast.log").replace(old, new)
    assert text != case("sta_fast.log")
    with pytest.raises(MeasurementError, match="not a number"):
        run_flow.corner_figures(text, "fast")


# ----------------------------------------------------------------------
# Violations and size
# ----------------------------------------------------------------------

def test_drc_counts():
    assert run_flow.drc_violations(case("5_route_drc.rpt"), case("5_2_route.log"), "case") == 2
    assert run_flow.drc_violations("", "Number of violations = 0.\n", "case") == 0
    assert run_flow.drc_violations("", case("5_2_route.log"), "case") == 2
    with pytest.raises(MeasurementError, match="Number of violations"):
        run_flow.drc_violations(case("5_route_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n", "case")


def test_antenna_count_needs_both_lines():
    assert run_flow.antenna_violations("Found 3 net violations.\nFound 5 pin violations.\n", "case") == 5
    with pytest.raises(MeasurementError, match="pin violations"):
        run_flow.antenna_violations("Found 0 net violations.\n", "case")


def test_cell_usage_known_answer():
    counts = run_flow.cell_usage(case("6_report.log"), "case")
    assert counts["Sequential cell"] == 154
    assert run_flow.logic_cells(counts) == 574


def test_cell_usage_without_flip_flops_fails():
    text = "\n".join(line for line in case("6_report.log").splitlines() if "Sequential" not in line)
    with pytest.raises(MeasurementError, match="Sequential cell"):
        run_flow.cell_usage(text, "case")
    with pytest.raises(MeasurementError, match="Cell type report"):
        run_flow.cell_usage("Report metrics stage 6, finish...\n", "case")


def test_core_area():
    assert run_flow.core_area(json.loads(case("6_report.json")), "case") == 12619.6
    with pytest.raises(MeasurementError, match="no 'finish__design__core__area'"):
        run_flow.core_area({"finish__design__die__area": 13900.4}, "case")
    with pytest.raises(MeasurementError, match="not an area"):
        run_flow.core_area({"finish__design__core__area": "12619.6"}, "case")


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def test_run_folder_stays_under_build(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_flow.run_folder(str(ROOT / "build" / "flow" / "x")) == (ROOT / "build" / "flow" / "x").resolve()
    with pytest.raises(MeasurementError, match="under build/"):
        run_flow.run_folder(str(ROOT / "flow"))
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        run_flow.run_folder(None)
    monkeypatch.setenv("SIGNOFF_DIR", str(ROOT / "build" / "flow" / "y"))
    assert run_flow.run_folder(None).name == "y"
