# ----------------------------------------------------------------------
# test_state.py   tests of the centring-state choice and trim codes
# ----------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from arrsteer import MeasurementError
from arrsteer.sparams import load_states, main as sparams_main, measurement, s21_at
from arrsteer.trim import (choose, choose_state, fit, measurement_codes, read_codes,
                           rms_error, score_state)

EDGES = np.array([2.40e9, 2.45e9, 2.50e9])


def state_data(edge_loss_db, centre_loss_db=3.0, match_db=15.0, codes=4):
    """Measured codes with the given loss at both band edges and at centre."""
    loss = np.tile([edge_loss_db, centre_loss_db, edge_loss_db], (codes, 1))
    loss[-1, 2] = edge_loss_db - 0.5
    s21 = 10 ** (-loss / 20) * np.exp(1j * 0.7)
    s11 = np.full(loss.shape, 10 ** (-match_db / 20), complex)
    return {"frequency_hz": EDGES, "s21": s21, "s11": s11}


# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------

def test_score_is_the_worst_edge_loss_not_the_centre():
    score = score_state(3, state_data(edge_loss_db=6.5, centre_loss_db=9.0, match_db=12.0))
    assert score.state == 3
    assert score.edge_loss_db == pytest.approx(6.5, abs=1e-9)
    assert score.match_db == pytest.approx(12.0, abs=1e-9)


def test_state_with_the_smaller_edge_loss_wins_even_if_its_centre_is_worse():
    # the detuned state is better at centre and worse at an edge
    measured = {0: state_data(edge_loss_db=8.6, centre_loss_db=5.8),
                3: state_data(edge_loss_db=6.8, centre_loss_db=6.2)}
    state, scores = choose_state(measured)
    assert state == 3
    assert [score.state for score in scores] == [0, 3]


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_two_states_in_both_orders(order):
    losses = {2: 7.4, 5: 6.9}
    measured = {state: state_data(losses[state]) for state in order}
    assert choose_state(measured)[0] == 5
    losses = {2: 6.9, 5: 7.4}
    measured = {state: state_data(losses[state]) for state in order}
    assert choose_state(measured)[0] == 2


def test_tie_goes_to_the_better_match_then_the_lower_state():
    measured = {1: state_data(7.0, match_db=11.0), 6: state_data(7.0, match_db=14.0)}
    assert choose_state(measured)[0] == 6
    measured = {6: state_data(7.0, match_db=14.0), 1: state_data(7.0, match_db=14.0)}
    assert choose_state(measured)[0] == 1


def test_choice_by_match():
    measured = {1: state_data(6.0, match_db=11.0), 4: state_data(7.0, match_db=14.0)}
    assert choose_state(measured, by="loss")[0] == 1
    assert choose_state(measured, by="match")[0] == 4


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured", [
    {},
    {8: state_data(6.0)},
    {"x": state_data(6.0)},
    {0: {"frequency_hz": EDGES, "s21": np.ones((2, 3))}},
    {0: {**state_data(6.0), "frequency_hz": np.array([2.41e9, 2.45e9, 2.49e9])}},
    {0: {**state_data(6.0), "s21": np.full((4, 3), np.nan)}},
    {0: {**state_data(6.0), "s21": np.ones((4, 2))}},
])
def test_garbled_measurements_fail(measured):
    with pytest.raises(MeasurementError):
        choose_state(measured)


def test_unknown_rule_fails():
    with pytest.raises(MeasurementError):
        choose_state({0: state_data(6.0)}, by="centre")


# ----------------------------------------------------------------------
# Trim codes file
# ----------------------------------------------------------------------

def test_codes_file_reads_back(tmp_path):
    path = tmp_path / "codes.inc"
    path.write_text("* codes\n.control\nset trim_codes = ( 63 0 6 12 17 22 26 29 32 35 38 41 44 48 52 57 )\n.endc\n")
    assert list(read_codes(path)) == [0, 6, 12, 17, 22, 26, 29, 32, 35, 38, 41, 44, 48, 52, 57, 63]


@pytest.mark.parametrize("text", [
    "* nothing here\n",
    "set trim_codes = ( 0 1 2 3 )\n",
    "set trim_codes = ( 0 1 2 3 4 5 6 7 8 9 10 x )\n",
    "set trim_codes = 0 1 2 3 4 5 6 7 8 9 10 11\n",
    "set trim_codes = ( 0 1 2 3 4 5 6 7 8 9 10 64 )\n",
    "set trim_codes = ( 0 1 2 3 4 5 6 7 8 9 10 10 )\n",
])
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.inc"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "absent.inc")


def test_committed_codes_are_usable():
    codes = read_codes("benches/trim_codes.inc")
    assert codes[0] == 0 and codes[-1] == 63 and codes.size >= 12


# ----------------------------------------------------------------------
# Codes fixed from the typical curve, part curve different
# ----------------------------------------------------------------------

def logistic(width, centre, span=265.0):
    code = np.arange(64)
    shape = 1 / (1 + np.exp(-(code - centre) / width))
    return span * (shape - shape[0]) / (shape[-1] - shape[0])


def test_codes_from_typical_trim_a_different_part():
    typical = logistic(7.0, 31.5)
    part = logistic(5.5, 36.0, span=250.0)
    codes = measurement_codes(typical, 16)
    table, predicted = choose(fit(codes, part[codes]))
    error = rms_error(table, part)
    assert error < 2.5
    assert error == pytest.approx(predicted, abs=1.0)


# ----------------------------------------------------------------------
# Run folder: state choice written for ngspice
# ----------------------------------------------------------------------

def write_state(folder, state, edge_loss_db, codes=(0, 20, 40, 63), kind="meas"):
    for code in codes:
        data = state_data(edge_loss_db, codes=1)
        s = np.zeros((3, 2, 2), complex)
        s[:, 1, 0] = data["s21"][0]
        s[:, 0, 0] = data["s11"][0]
        s[:, 0, 1] = s[:, 1, 0]
        s[:, 1, 1] = 0.1
        network = skrf.Network(frequency=skrf.Frequency.from_f(EDGES, unit="hz"), s=s, z0=50)
        network.write_touchstone(filename=f"{kind}_s{state}_{code}", dir=str(folder))


def test_run_folder_choice_is_written(tmp_path, capsys):
    write_state(tmp_path, 2, 7.5)
    write_state(tmp_path, 4, 6.5)
    sparams_main([str(tmp_path), "--choose"])
    text = (tmp_path / "state.raw").read_text()
    assert "Values:\n 0\t4\n" in text
    assert "state = 4" in capsys.readouterr().out

    measured = load_states(tmp_path, "meas")
    assert sorted(measured) == [2, 4]
    assert list(measurement(measured[4])["codes"]) == [0, 20, 40, 63]


def test_run_folder_without_measurement_fails(tmp_path):
    write_state(tmp_path, 2, 7.5, kind="sp")
    with pytest.raises(MeasurementError):
        sparams_main([str(tmp_path), "--choose"])


def test_sweep_in_another_state_fails(tmp_path):
    write_state(tmp_path, 2, 7.5)
    write_state(tmp_path, 4, 6.5)
    write_state(tmp_path, 2, 7.5, kind="sp")
    with pytest.raises(MeasurementError):
        sparams_main([str(tmp_path)])


def test_s21_at_picks_the_named_point_and_refuses_a_missing_one(tmp_path):
    write_state(tmp_path, 1, 6.0, codes=(0, 63))
    networks = load_states(tmp_path, "meas")[1]
    s21 = s21_at(networks, 2.50e9)
    assert np.allclose(-20 * np.log10(np.abs(s21)), 5.5)
    assert np.allclose(-20 * np.log10(np.abs(s21_at(networks, 2.40e9))), 6.0)
    with pytest.raises(MeasurementError):
        s21_at(networks, 2.46e9)
