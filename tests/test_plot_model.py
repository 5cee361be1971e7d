# ----------------------------------------------------------------------
# test_plot_model.py   readers of the model bench's curve files
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plot_model                                   # noqa: E402
from arrsteer import MeasurementError               # noqa: E402

OFFSETS = np.array([1e4, 1e5, 1e6])


def test_worst_code_is_the_highest_at_100k_in_either_order():
    quiet = (OFFSETS, np.array([-80.0, -110.0, -120.0]))
    loud = (OFFSETS, np.array([-100.0, -105.0, -125.0]))
    assert plot_model.worst_code({3: quiet, 9: loud}) == 9
    assert plot_model.worst_code({3: loud, 9: quiet}) == 3


def test_worst_code_needs_the_100k_point():
    with pytest.raises(MeasurementError):
        plot_model.worst_code({3: (np.array([1e4, 1e6]), np.array([-80.0, -90.0]))})


def test_missing_or_garbled_phase_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        plot_model.phase_table(tmp_path / "model_phase.csv")
    garbled = tmp_path / "model_phase.csv"
    garbled.write_text("code,state,path_deg,model_deg,model_loss_db\n0,3,1.0,x,6.0\n")
    with pytest.raises(MeasurementError):
        plot_model.phase_table(garbled)
