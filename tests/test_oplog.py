# ----------------------------------------------------------------------
# test_oplog.py   gmin fallback count of an ngspice log
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from arrsteer import MeasurementError
from arrsteer import oplog

CASES = Path(__file__).resolve().parent / "cases" / "oplog"
ROOT  = Path(__file__).resolve().parents[1]


def command(folder):
    return subprocess.run([sys.executable, "-m", "arrsteer.oplog", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------
# Known counts
# ----------------------------------------------------------------------

def test_three_fallbacks():
    assert oplog.count_file(CASES / "three" / "run.log") == 3


def test_clean_log_is_zero():
    assert oplog.count_file(CASES / "none" / "run.log") == 0


def test_each_line_counts_once():
    text = "Circuit: * deck\n" + "Warning: Dynamic gmin stepping failed\n" * 2
    assert oplog.count_fallbacks(text) == 2
    assert oplog.count_fallbacks(text + "Note: True gmin stepping completed\n") == 2


def test_command_prints_figure():
    result = command(CASES / "three")
    assert result.returncode == 0
    assert result.stdout.strip() == "gmin_fallbacks = 3"


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        oplog.count_file(tmp_path / "run.log")
    result = command(tmp_path)
    assert result.returncode == 2
    assert "not found" in result.stderr


@pytest.mark.parametrize("text", ["", "PK binary\nWarning: Dynamic gmin stepping failed\n"])
def test_not_an_ngspice_log(text):
    with pytest.raises(MeasurementError, match="not an ngspice log"):
        oplog.count_fallbacks(text)


def test_garbled_file():
    with pytest.raises(MeasurementError, match="not an ngspice log"):
        oplog.count_file(CASES / "garbled" / "run.log")
    assert command(CASES / "garbled").returncode == 2
