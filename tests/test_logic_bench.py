# ----------------------------------------------------------------------
# test_logic_bench.py   log reading and Icarus runs of the logic bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_bench                                  # noqa: E402
from arrsteer import MeasurementError               # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"
NAMES = ("failures", "checks")

LOG = """\
WARNING: arrsteer_ctrl_tb.sv:213: $readmemh(frames.hex): Not enough words in the file.
part 1: 34 frames from frames.hex
FAIL at 6420.0 ns: product frame 17, read of address 0: expected 01b, seen 049
part 2: seed 1
failures = 3
checks = 1234
arrsteer_ctrl_tb.sv:334: $finish called at 946913000 (1ps)
"""


# ----------------------------------------------------------------------
# Counts from a log
# ----------------------------------------------------------------------

def test_counts_known_answer():
    assert logic_bench.read_counts(LOG, NAMES, "log") == {"failures": 3, "checks": 1234}
    assert logic_bench.read_counts("reset_unknowns = 11\n", ("reset_unknowns",), "log") == {"reset_unknowns": 11}


def test_counts_in_either_order():
    swapped = "checks = 1001\nfailures = 0\n"
    assert logic_bench.read_counts(swapped, NAMES, "log") == {"failures": 0, "checks": 1001}


def test_missing_line_fails():
    with pytest.raises(MeasurementError, match="no 'checks = N' line"):
        logic_bench.read_counts(LOG.replace("checks = 1234\n", ""), NAMES, "log")
    with pytest.raises(MeasurementError, match="no 'failures = N' line"):
        logic_bench.read_counts("", NAMES, "log")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = ", "failures = 2.5",
                                  "failures=many"])
def test_garbled_number_fails(line):
    with pytest.raises(MeasurementError, match="unparsed 'failures' line"):
        logic_bench.read_counts(LOG.replace("failures = 3", line), NAMES, "log")


def test_repeated_line_fails():
    with pytest.raises(MeasurementError, match="'checks' printed twice"):
        logic_bench.read_counts(LOG + "checks = 1234\n", NAMES, "log")


def test_too_few_checks_fail():
    assert logic_bench.enough_checks(1000) == 1000
    with pytest.raises(MeasurementError, match="only 999 checks"):
        logic_bench.enough_checks(999)


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def test_compile_failure(tmp_path):
    broken = tmp_path / "arrsteer_ctrl_tb.sv"
    text = logic_bench.BENCH_TB.read_text()
    assert "endtask" in text
    broken.write_text(text.replace("endtask", "endtsak", 1))
    with pytest.raises(MeasurementError, match="does not compile"):
        logic_bench.compile_bench([broken, logic_bench.RTL], tmp_path / "broken.vvp")
    assert (tmp_path / "broken.compile.log").is_file()


def test_missing_tool(monkeypatch):
    monkeypatch.setattr(logic_bench, "TOOLS", ("iverilog", "nokit_iverilog"))
    with pytest.raises(MeasurementError, match="nokit_iverilog not found"):
        logic_bench.need_tools()


def test_real_run(tmp_path):
    counts = logic_bench.run_benches(tmp_path, CASES / "frames.hex", CASES / "expect.hex")
    assert counts["failures"] == 0
    assert counts["checks"] >= logic_bench.MIN_CHECKS
    assert counts["reset_unknowns"] == 0
    log = (tmp_path / "logic_tb.log").read_text()
    assert "part 1: 23 frames" in log
