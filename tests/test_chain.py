# ----------------------------------------------------------------------
# test_chain.py   chain coverage, overlap and bit step
# ----------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from arrsteer import MeasurementError
from arrsteer.chain import covered_deg, figures, load_sweep, overlap_deg, step_deg


def phasor(degrees, magnitude=1.0):
    return magnitude * np.exp(1j * np.radians(degrees))


def arcs(range_deg, step, start=0.0, codes=64):
    clear = start - np.linspace(0.0, range_deg, codes)
    return clear, clear + step


# ==== step ============================================================

@pytest.mark.parametrize("step", [179.0, 181.0])
def test_step_near_the_wrap_reads_near_180(step):
    clear = phasor([30.0, -100.0])
    found = step_deg(clear * phasor(step), clear)
    assert found == pytest.approx([step, step], abs=1e-9)


def test_step_is_taken_from_set_over_clear():
    assert step_deg(phasor(90.0), phasor(0.0)) == pytest.approx(90.0)
    assert step_deg(phasor(0.0), phasor(90.0)) == pytest.approx(270.0)


def test_step_refuses_garbled_and_mismatched_input():
    with pytest.raises(MeasurementError):
        step_deg(["a", "b"], [1, 1])
    with pytest.raises(MeasurementError):
        step_deg([1, 1], [1])
    with pytest.raises(MeasurementError):
        step_deg([0j], [1])


# ==== coverage and overlap ============================================

def test_full_circle_when_the_step_fits_the_range():
    clear, set_ = arcs(242.0, 180.0)
    assert covered_deg([clear, set_]) == pytest.approx(360.0)
    assert overlap_deg(clear, set_) == pytest.approx(62.0)


@pytest.mark.parametrize("step", [179.0, 181.0])
def test_overlap_is_min_of_both_seams_in_either_order(step):
    clear, set_ = arcs(242.0, step)
    expected = min(242.0 - step, 242.0 + step - 360.0)
    assert overlap_deg(clear, set_) == pytest.approx(expected)
    assert overlap_deg(set_, clear) == pytest.approx(expected)


def test_gap_shows_as_negative_overlap_and_lost_coverage():
    clear, set_ = arcs(140.0, 180.0, start=10.0)
    assert overlap_deg(clear, set_) == pytest.approx(-40.0)
    assert covered_deg([clear, set_]) == pytest.approx(280.0)
    assert covered_deg([set_, clear]) == pytest.approx(280.0)


def test_coverage_of_one_arc_across_the_wrap():
    assert covered_deg([np.linspace(170.0, 190.0, 8)]) == pytest.approx(20.0)
    assert covered_deg([np.linspace(-100.0, 100.0, 8), np.linspace(50.0, 150.0, 8)]) == pytest.approx(250.0)


def test_coverage_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        covered_deg([])
    with pytest.raises(MeasurementError):
        covered_deg(np.linspace(0.0, 10.0, 5))
    with pytest.raises(MeasurementError):
        covered_deg([[1.0, float("nan")]])
    with pytest.raises(MeasurementError):
        overlap_deg([1.0], [2.0, 3.0])


# ==== figures from networks ===========================================

def networks(phases_deg, loss_db, match):
    frequency = skrf.Frequency(2.40, 2.50, 3, unit="ghz")
    made = []
    for code, (phase, loss) in enumerate(zip(phases_deg, loss_db)):
        s = np.zeros((3, 2, 2), complex)
        s[:, 1, 0] = s[:, 0, 1] = phasor(phase, 10 ** (-loss / 20))
        s[:, 0, 0] = s[:, 1, 1] = match
        made.append((code, skrf.Network(frequency=frequency, s=s, z0=50)))
    return made


def test_figures_of_two_known_arcs():
    clear, set_ = arcs(250.0, 185.0, codes=6)
    result = figures(networks(clear, [6.0, 6.5, 7.0, 6.2, 6.1, 6.0], 0.1),
                     networks(set_, [7.5, 7.0, 7.0, 7.2, 7.1, 7.0], 0.05))
    assert result["range_deg"] == pytest.approx(360.0)
    assert result["overlap_deg"] == pytest.approx(min(250.0 - 185.0, 250.0 + 185.0 - 360.0))
    assert result["delta_min_deg"] == pytest.approx(185.0)
    assert result["delta_max_deg"] == pytest.approx(185.0)
    assert result["il_max_db"] == pytest.approx(7.5)
    assert result["il_pp_db"] == pytest.approx(1.5)
    assert result["rl_min_db"] == pytest.approx(20.0)


def test_figures_refuse_states_with_other_codes():
    clear, set_ = arcs(250.0, 185.0, codes=4)
    with pytest.raises(MeasurementError):
        figures(networks(clear, [6.0] * 4, 0.1), networks(set_, [6.0] * 4, 0.1)[:3])


def test_sweep_folder_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        load_sweep(tmp_path)
    (tmp_path / "chain_s3_f2_00.s2p").write_text("# Hz S RI R 50\n")
    with pytest.raises(MeasurementError):
        load_sweep(tmp_path)
