# ----------------------------------------------------------------------
# test_tracking.py   VRET tracking figures of the bias bench
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from arrsteer import MeasurementError
from arrsteer import tracking

CASES = Path(__file__).resolve().parent / "cases" / "tracking"
ROOT  = Path(__file__).resolve().parents[1]


def command(folder):
    return subprocess.run([sys.executable, "-m", "arrsteer.tracking", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def log(errors, drifts):
    lines = ["Circuit: * bias"]
    lines += [f"track_err_{temp}_{supply}_mv = {value}" for (temp, supply), value in errors.items()]
    lines += [f"track_drift_{temp}_{supply}_mv = {value}" for (temp, supply), value in drifts.items()]
    return "\n".join(lines) + "\n"


ENDS_ZERO = {("m40c", "1v62"): 0, ("m40c", "1v98"): 0, ("105c", "1v62"): 0, ("105c", "1v98"): 0}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_known_log():
    result = tracking.figures(CASES / "known" / "run.log")
    assert result["track_supply_max_mv_per_v"] == pytest.approx(5.0)
    assert result["track_end_max_mv"] == pytest.approx(2.5)


def test_command_prints_both_figures():
    result = command(CASES / "known")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["track_supply_max_mv_per_v = 5.0000", "track_end_max_mv = 2.5000"]


def test_falling_error_counts_by_size():
    values = tracking.read_tracking(log({("m40c", "1v62"): 3.0, ("m40c", "1v98"): 1.2}, ENDS_ZERO))
    assert tracking.supply_max(values) == pytest.approx(5.0)


def test_negative_drift_counts_by_size():
    drifts = {**ENDS_ZERO, ("105c", "1v98"): -1.8, ("m40c", "1v62"): 0.9}
    values = tracking.read_tracking(log({("27c", "1v62"): 0, ("27c", "1v98"): 0}, drifts))
    assert tracking.end_max(values) == pytest.approx(1.8)


@pytest.mark.parametrize("first, second", [(0.72, 0.36), (0.36, 0.72)])
def test_worst_temperature_in_either_order(first, second):
    errors = {("m40c", "1v62"): 0.0, ("m40c", "1v98"): first, ("105c", "1v62"): 0.0, ("105c", "1v98"): second}
    assert tracking.supply_max(tracking.read_tracking(log(errors, ENDS_ZERO))) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(-2.0, 1.0), (1.0, -2.0)])
def test_worst_end_in_either_order(first, second):
    drifts = {**ENDS_ZERO, ("m40c", "1v62"): first, ("105c", "1v98"): second}
    values = tracking.read_tracking(log({("27c", "1v62"): 0, ("27c", "1v98"): 0}, drifts))
    assert tracking.end_max(values) == pytest.approx(2.0)


def test_27c_drift_is_not_an_end():
    drifts = {**ENDS_ZERO, ("27c", "1v98"): 9.0}
    values = tracking.read_tracking(log({("27c", "1v62"): 0, ("27c", "1v98"): 0}, drifts))
    assert tracking.end_max(values) == 0


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        tracking.figures(tmp_path / "run.log")
    result = command(tmp_path)
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_missing_end():
    with pytest.raises(MeasurementError, match="track_drift_105c_1v98"):
        tracking.figures(CASES / "no_end" / "run.log")
    assert command(CASES / "no_end").returncode == 2


def test_temperature_without_high_supply():
    text = log({("m40c", "1v62"): 1.0, ("27c", "1v62"): 1.0, ("27c", "1v98"): 1.0}, ENDS_ZERO)
    with pytest.raises(MeasurementError, match="m40c lacks"):
        tracking.supply_max(tracking.read_tracking(text))


@pytest.mark.parametrize("text", ["", "Circuit: * bias\nPK\x03\x04 binary\n",
                                  "track_err_27c_1v62_mv = nan\n", "track_err_27c_1v62_mv = 1.2.3\n"])
def test_garbled_input(text):
    with pytest.raises(MeasurementError):
        tracking.read_tracking(text)


def test_conflicting_repeat():
    text = "track_err_27c_1v62_mv = 1.0\ntrack_err_27c_1v62_mv = 2.0\n"
    with pytest.raises(MeasurementError, match="twice"):
        tracking.read_tracking(text)
