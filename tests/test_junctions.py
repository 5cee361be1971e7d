# ----------------------------------------------------------------------
# test_junctions.py   per-finger junctions of the extracted loads
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import junctions                                     # noqa: E402

FINGER = "X12 A1V VRET A1V VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.09 ps=7.9 w=5 l=0.55"


def test_finger_gets_its_own_source_and_split_squares():
    line, touched = junctions.spread(FINGER)
    assert touched
    assert "as=0.725" in line and "ps=5.29" in line
    assert "nrd=0.02828" in line and "nrs=0.02772" in line


def test_other_devices_are_kept():
    other = "X3 OUT G IN VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15"
    assert junctions.spread(other) == (other, False)


def test_finger_without_width_or_with_squares_stops():
    with pytest.raises(SystemExit):
        junctions.spread(FINGER.replace(" w=5", ""))
    with pytest.raises(SystemExit):
        junctions.spread(FINGER + " nrd=0.1")
