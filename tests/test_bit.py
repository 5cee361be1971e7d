# ----------------------------------------------------------------------
# test_bit.py   tests of the 180 deg bit's figures
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arrsteer import MeasurementError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "bit" / "pair"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

sys.path.insert(0, str(ROOT / "benches"))
import bit_post                                    # noqa: E402


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bit_post.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def printed(output):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, output.splitlines()) if match}


def states(loss_clear, loss_set, step_deg, match_in=(20.0, 18.0), match_out=(25.0, 15.0)):
    """S [frequency, 2, 2] of both states: known loss, match and step."""
    count = len(step_deg)
    clear = np.zeros((count, 2, 2), complex)
    set_ = np.zeros((count, 2, 2), complex)
    clear[:, 1, 0] = 10 ** (-np.asarray(loss_clear) / 20) * np.exp(-0.5j * np.pi)
    set_[:, 1, 0] = clear[:, 1, 0] * 10 ** ((np.asarray(loss_clear) - np.asarray(loss_set)) / 20) \
        * np.exp(1j * np.radians(step_deg))
    clear[:, 0, 0], set_[:, 0, 0] = [10 ** (-db / 20) for db in match_in]
    clear[:, 1, 1], set_[:, 1, 1] = [10 ** (-db / 20) for db in match_out]
    return clear, set_


# ----------------------------------------------------------------------
# Ideal pi pair
# ----------------------------------------------------------------------

def test_ideal_pair_gives_its_loss_match_and_step():
    # low-pass pi at 1.0 dB, high-pass pi at 1.3 dB turned by 10 +- 4 deg;
    # the ideal pair alone steps by exactly 180 deg at every frequency
    result = printed(run_post(CASES).stdout)
    assert result["il_max_db"] == pytest.approx(1.3, abs=1e-3)
    assert result["imbalance_db"] == pytest.approx(0.3, abs=1e-3)
    assert result["rl_in_min_db"] == pytest.approx(18.0, abs=1e-3)
    assert result["rl_out_min_db"] == pytest.approx(15.0, abs=1e-3)
    assert result["step_min_deg"] == pytest.approx(186.0, abs=1e-3)
    assert result["step_max_deg"] == pytest.approx(194.0, abs=1e-3)
    assert result["step_drift_deg"] == pytest.approx(2.5, abs=1e-3)


def test_every_figure_is_printed():
    result = run_post(CASES)
    assert result.returncode == 0
    assert set(printed(result.stdout)) == {"il_max_db", "imbalance_db", "rl_in_min_db",
                                           "rl_out_min_db", "step_min_deg", "step_max_deg",
                                           "step_drift_deg"}


# ----------------------------------------------------------------------
# Worst of two, in both orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("loss_clear, loss_set", [(1.1, 1.4), (1.4, 1.1)])
def test_loss_is_the_worse_state(loss_clear, loss_set):
    clear, set_ = states([loss_clear] * 3, [loss_set] * 3, [180.0] * 3)
    result, _ = bit_post.figures(clear, set_)
    assert result["il_max_db"] == pytest.approx(1.4, abs=1e-9)
    assert result["imbalance_db"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("match_in, match_out", [((20.0, 16.0), (25.0, 15.0)),
                                                 ((16.0, 20.0), (15.0, 25.0))])
def test_match_is_the_worse_state_at_each_port(match_in, match_out):
    clear, set_ = states([1.0] * 3, [1.0] * 3, [180.0] * 3, match_in, match_out)
    result, _ = bit_post.figures(clear, set_)
    assert result["rl_in_min_db"] == pytest.approx(16.0, abs=1e-9)
    assert result["rl_out_min_db"] == pytest.approx(15.0, abs=1e-9)


def test_imbalance_is_taken_at_each_frequency():
    # the states' worst losses are equal but fall at different frequencies
    clear, set_ = states([1.0, 1.4], [1.4, 1.0], [180.0, 180.0])
    result, _ = bit_post.figures(clear, set_)
    assert result["imbalance_db"] == pytest.approx(0.4, abs=1e-9)


def test_step_is_set_against_clear_and_kept_past_the_wrap():
    # a sign swap would read 160 and 170 deg, a wrap to [-180, 180) -175 deg
    clear, set_ = states([1.0] * 3, [1.0] * 3, [200.0, 190.0, 185.0])
    result, step = bit_post.figures(clear, set_)
    assert step == pytest.approx([200.0, 190.0, 185.0], abs=1e-9)
    assert result["step_min_deg"] == pytest.approx(185.0, abs=1e-9)
    assert result["step_max_deg"] == pytest.approx(200.0, abs=1e-9)


@pytest.mark.parametrize("ends", [[[181.0], [178.5], [180.2], [180.0]],
                                  [[180.0], [180.2], [178.5], [181.0]]])
def test_drift_is_the_largest_change_from_nominal(ends):
    assert bit_post.drift(np.array([180.0]), [np.array(end) for end in ends]) \
        == pytest.approx(1.5, abs=1e-9)


def test_drift_across_zero_is_the_short_way_round():
    assert bit_post.drift(np.array([359.5]), [np.array([0.5])]) == pytest.approx(1.0, abs=1e-9)


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    (tmp_path / "run" / "drift_t105_v1.98_f1.s2p").unlink()
    result = run_post(tmp_path / "run")
    assert result.returncode == 2
    assert "drift_t105_v1.98_f1.s2p" in result.stderr
    assert "step_drift_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    path = tmp_path / "run" / "bit_f1.s2p"
    lines = path.read_text().splitlines()
    lines[6] = " 2.420000e+09   1.2e-01   abc"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path / "run")
    assert result.returncode == 2
    assert "bit_f1.s2p" in result.stderr


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        bit_post.main([str(tmp_path / "absent")])


def test_zero_transmission_fails():
    clear, set_ = states([1.0] * 2, [1.0] * 2, [180.0] * 2)
    set_[1, 1, 0] = 0
    with pytest.raises(MeasurementError):
        bit_post.figures(clear, set_)
