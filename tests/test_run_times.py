# ----------------------------------------------------------------------
# test_run_times.py   sign-off CPU-minutes from run folders
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import run_times                                     # noqa: E402
from arrsteer import MeasurementError                # noqa: E402


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds / 2), ("out.s2p", start + seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_sums_runs_and_finds_the_longest_in_either_order(tmp_path):
    make_run(tmp_path / "a/spec/sp/tt", 1000.0, 60.0)
    make_run(tmp_path / "a/spec/sp/ss_cold", 5000.0, 180.0)
    make_run(tmp_path / "a/spec/trim/ff_hot", 9000.0, 30.0)
    make_run(tmp_path / "a/spec/trim/tt", 2000.0, 90.0)
    make_run(tmp_path / "a/faults/slip/run/spec/sp/tt", 3000.0, 120.0)
    times = {(item.config, item.bench): item for item in run_times.bench_times(tmp_path)}
    assert times[("a", "sp")].runs == 2
    assert times[("a", "sp")].minutes == pytest.approx(4.0)
    assert times[("a", "sp")].longest == pytest.approx(3.0)
    assert times[("a", "sp")].slowest == "ss_cold"
    assert times[("a", "trim")].longest == pytest.approx(1.5)
    assert times[("a", "trim")].slowest == "tt"
    assert times[("a:slip", "sp")].minutes == pytest.approx(2.0)


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(MeasurementError):
        run_times.bench_times(tmp_path)
    (tmp_path / "a/spec/sp").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no run folders"):
        run_times.bench_times(tmp_path)
    (tmp_path / "a/spec/sp/tt").mkdir()
    (tmp_path / "a/spec/sp/tt/run.sp").write_text("x")
    with pytest.raises(MeasurementError, match="fewer than two files"):
        run_times.bench_times(tmp_path)
