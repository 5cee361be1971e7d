# ----------------------------------------------------------------------
# test_plot_chain.py   readers of the chain and trim16 curve inputs
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_chain                                   # noqa: E402
from arrsteer import MeasurementError               # noqa: E402

STATES_CSV = ROOT / "tests/cases/trim16/trim16_states.csv"
SLOPE_DEG  = 5.0


def write(path, phase_deg):
    frequency = np.linspace(2.40e9, 2.50e9, 11)
    s21 = 0.4 * np.exp(1j * np.radians(phase_deg))
    rows = [f"{f:.6e} 0.05 0 {s21.real:.9f} {s21.imag:.9f} {s21.real:.9f} {s21.imag:.9f} 0.05 0"
            for f in frequency]
    path.write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")


def sweep(folder, step_deg, state=4):
    # 315 deg over the codes, so the phase wraps and must be unwrapped
    folder.mkdir(parents=True, exist_ok=True)
    for bit in (0, 1):
        for code in range(64):
            write(folder / f"chain_s{state}_f{bit}_{code}.s2p",
                  -150.0 + SLOPE_DEG * code + step_deg * bit)
    return folder


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("step", [170.0, 190.0])
def test_chain_phase_from_code_0_with_the_step_on_either_side_of_180(tmp_path, step):
    state, codes, clear, set_ = plot_chain.chain_phases(sweep(tmp_path, step))
    assert state == 4
    assert list(codes) == list(range(64))
    assert clear == pytest.approx(SLOPE_DEG * codes, abs=1e-6)
    assert set_ == pytest.approx(step + SLOPE_DEG * codes, abs=1e-6)


def test_trim16_errors_known_answer():
    curves = plot_chain.trim16_errors(STATES_CSV)
    assert set(curves) == {plot_chain.NOMINAL, *plot_chain.ENDS}
    assert curves[("27", "1.8")][0] == pytest.approx([0.0, -0.75])
    assert curves[("105", "1.98")][15] == pytest.approx([337.5, 3.75])
    assert curves[("-40", "1.62")][:, 0] == pytest.approx(22.5 * np.arange(16))


def test_command_draws_both_curves(tmp_path):
    sweep(tmp_path / "runs/chain/tt", 181.0)
    (tmp_path / "runs/trim16/tt").mkdir(parents=True)
    shutil.copy(STATES_CSV, tmp_path / "runs/trim16/tt")
    plot_chain.main(["--runs", str(tmp_path / "runs"), "--corners", "tt",
                     "--output", str(tmp_path)])
    assert (tmp_path / "chain_phase_vs_code.png").stat().st_size > 0
    assert (tmp_path / "trim16_error.png").stat().st_size > 0


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def edited(tmp_path, old, new, count=1):
    path = tmp_path / "trim16_states.csv"
    path.write_text(STATES_CSV.read_text().replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("temp_c,vdd_v", "temp,vdd_v"),
    ("27,1.8,1,0,22,22.5,-0.6500", "27,1.8,1,0,22,22.5,x"),
    ("27,1.8,1,0,22,22.5,-0.6500", "27,1.8,1,0,22,22.5,nan"),
    ("27,1.8,1,0,22,22.5,-0.6500", "27,1.8,1,0,22,22.5"),
    ("27,1.8,1,0,22,22.5,-0.6500", "27,1.8,0,0,20,0.0,-0.6500"),
    ("27,1.8,1,0,22,22.5,-0.6500", "27,1.8,1,0,22,45.0,-0.6500"),
    ("27,1.8,1,0,22,22.5,-0.6500", "27,1.8,1,2,22,22.5,-0.6500"),
    ("105,1.98,3,0,26,67.5", "105,1.98,3,1,26,67.5"),
    ("105,1.98,", "105,1.9,"),
], ids=["header", "text", "nan", "fields", "twice", "target", "bit", "table", "end"])
def test_garbled_trim16_states_are_refused(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        plot_chain.trim16_errors(edited(tmp_path, old, new))


def test_missing_inputs_are_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        plot_chain.trim16_errors(tmp_path / "trim16_states.csv")
    with pytest.raises(MeasurementError, match="no chain run folder"):
        plot_chain.chain_phases(tmp_path / "chain/tt")

    folder = sweep(tmp_path / "short", 180.0)
    (folder / "chain_s4_f1_63.s2p").unlink()
    with pytest.raises(MeasurementError, match="63 codes"):
        plot_chain.chain_phases(folder)
    (folder / "chain_s4_f1_63.s2p").write_text("# Hz S RI R 50\n2.4e9 garbled\n")
    with pytest.raises(MeasurementError):
        plot_chain.chain_phases(folder)


def test_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc/plot_chain.py"),
                             "--runs", str(tmp_path), "--output", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no chain run folder" in result.stderr
    assert not list(tmp_path.glob("*.png"))
