# ----------------------------------------------------------------------
# test_trim_post.py   trim benches' table choice during the run
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim16_post                                   # noqa: E402
import trim_post                                     # noqa: E402
from arrsteer import MeasurementError                # noqa: E402
from arrsteer.trim import read_codes                 # noqa: E402

CODES    = np.arange(64)
MEASURED = read_codes(ROOT / "benches" / "trim_codes.inc")
CURVE    = 250.0 / (1 + np.exp(-(CODES - 31.5) / 8.0))
ENDS     = [("27", "1.8"), ("-40", "1.62"), ("105", "1.62"), ("-40", "1.98"), ("105", "1.98")]


def write(path, phase_deg, loss_db, points=3):
    frequency = np.linspace(2.40e9, 2.50e9, points) if points > 1 else [2.45e9]
    s21 = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg))
    rows = [f"{f:.6e} 0.05 0 {s21.real:.9f} {s21.imag:.9f} {s21.real:.9f} {s21.imag:.9f} 0.05 0"
            for f in frequency]
    path.write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")


def measurement(folder, chosen=3):
    # the chosen centring state has the lowest edge loss
    for state in range(8):
        for code in MEASURED:
            write(folder / f"meas_s{state}_{code}.s2p", CURVE[code], 6.0 + (state != chosen))


def test_table_written_during_the_run_and_checked_after(tmp_path, capsys):
    measurement(tmp_path)
    trim_post.main(["--table", str(tmp_path)])
    assert (tmp_path / "table.raw").is_file()
    table = trim_post.trim_of(tmp_path)[3]
    codes = sorted(set(table.codes))
    assert f"No. Points: {len(codes)}" in (tmp_path / "table.raw").read_text()

    for temp, vdd in ENDS:
        for code in codes:
            write(tmp_path / f"end_t{temp}_v{vdd}_s3_{code}.s2p", CURVE[code] + 2.0 * (code > 30), 6.0, 1)
    trim_post.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "state = 3" in printed and "rms_worst_deg" in printed

    extra = next(code for code in CODES if code not in codes)
    write(tmp_path / f"end_t-40_v1.62_s3_{extra}.s2p", CURVE[extra], 6.0, 1)
    with pytest.raises(MeasurementError, match="simulated"):
        trim_post.main([str(tmp_path)])


def test_sixteen_state_table_and_its_refusals(tmp_path, capsys):
    measurement(tmp_path)
    for code in (0, 21, 41, 63):
        write(tmp_path / f"step_s3_{code}.s2p", CURVE[code] + 181.0, 7.0, 1)
    trim16_post.main(["--table", str(tmp_path)])
    table = trim16_post.trim16_of(tmp_path)[3]
    entries = trim16_post.entries(table)
    assert {entry // 64 for entry in entries} == {0, 1}

    for temp, vdd in ENDS:
        for entry in entries:
            bit, code = divmod(entry, 64)
            write(tmp_path / f"end_t{temp}_v{vdd}_s3_e{entry}.s2p", CURVE[code] + 181.0 * bit, 7.0, 1)
    trim16_post.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "step_27c_deg = 181.0000" in printed
    assert "rms16_worst_deg" in printed

    (tmp_path / f"end_t105_v1.98_s3_e{entries[0]}.s2p").unlink()
    with pytest.raises(MeasurementError, match="simulated"):
        trim16_post.main([str(tmp_path)])


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim_post.main(["--table", str(tmp_path)])
    measurement(tmp_path)
    with pytest.raises(MeasurementError, match="step"):
        trim16_post.main(["--table", str(tmp_path)])
