# ----------------------------------------------------------------------
# test_model_bench.py   yield figures of the model bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_bench                                  # noqa: E402
from arrsteer import MeasurementError               # noqa: E402
from arrsteer import model as m                     # noqa: E402

NOMINAL = m._key(*m.NOMINAL)
ENDS    = [m._key(*end) for end in m.ENDS]


# ----------------------------------------------------------------------
# Share within a limit
# ----------------------------------------------------------------------

def test_share_within_known_answer():
    worst = [2.0, 3.9, 4.0, 5.99, 6.0, 6.01, 7.5, 12.0]
    assert model_bench.share_within(worst, 6.0) == pytest.approx(5 / 8)
    assert model_bench.share_within(worst, 4.0) == pytest.approx(3 / 8)
    assert model_bench.share_within(worst[::-1], 6.0) == pytest.approx(5 / 8)


@pytest.mark.parametrize("worst", [[], [3.0, np.nan], [[3.0, 4.0]], ["abc"], None])
def test_share_within_refuses_bad_input(worst):
    with pytest.raises(MeasurementError):
        model_bench.share_within(worst, 6.0)


# ----------------------------------------------------------------------
# Agreement of the chain's states
# ----------------------------------------------------------------------

def test_phase_difference_known_answer_sign_and_wrap():
    entries = [(0, 5), (1, 5), (1, 40)]
    model = {(0, 5): 10.0, (1, 5): -178.0, (1, 40): 30.0}
    simulated = {(0, 5): 7.5, (1, 5): 179.0, (1, 40): 31.0}
    difference = model_bench.phase_difference(model, simulated, entries)
    assert np.allclose(difference, [2.5, 3.0, -1.0])
    assert np.allclose(model_bench.phase_difference(simulated, model, entries), [-2.5, -3.0, 1.0])
    assert np.max(np.abs(difference)) == pytest.approx(3.0)


def test_phase_difference_refuses_missing_or_garbled_phases():
    entries = [(0, 5), (1, 5)]
    with pytest.raises(MeasurementError):
        model_bench.phase_difference({(0, 5): 1.0}, {(0, 5): 1.0, (1, 5): 2.0}, entries)
    with pytest.raises(MeasurementError):
        model_bench.phase_difference({(0, 5): 1.0, (1, 5): "x"}, {(0, 5): 1.0, (1, 5): 2.0}, entries)
    with pytest.raises(MeasurementError):
        model_bench.phase_difference({(0, 5): 1.0, (1, 5): np.nan}, {(0, 5): 1.0, (1, 5): 2.0}, entries)
    with pytest.raises(MeasurementError):
        model_bench.phase_difference({}, {}, [])


# ----------------------------------------------------------------------
# Drift sigma
# ----------------------------------------------------------------------

def control(drifts, order=None):
    """vr0 samples at 27 C and at each end, the end's change scaled by its drift."""
    base = np.array([1e-3, -2e-3, 0.5e-3, 3e-3, -1e-3])
    change = np.array([1.0, -1.0, 2.0, -2.0, 0.0])
    data = {NOMINAL: {"vr0": list(base)}}
    for key, drift in zip(ENDS, drifts):
        data[key] = {"vr0": list(base + drift * change)}
    if order is not None:
        data = {key: data[key] for key in order}
    return data


def test_drift_sigma_known_answer_in_either_order():
    unit = float(np.std([1.0, -1.0, 2.0, -2.0, 0.0], ddof=1))
    sigma, end = model_bench.drift_sigma(control([1e-3, 4e-3, 2e-3, 0.0]), "vr0")
    assert sigma == pytest.approx(4e-3 * unit, rel=1e-9)
    assert end == m.ENDS[1]

    sigma, end = model_bench.drift_sigma(control([4e-3, 1e-3, 0.0, 2e-3],
                                                 order=ENDS[::-1] + [NOMINAL]), "vr0")
    assert sigma == pytest.approx(4e-3 * unit, rel=1e-9)
    assert end == m.ENDS[0]


def test_drift_sigma_ignores_a_common_offset():
    data = control([0.0, 0.0, 0.0, 0.0])
    for key in ENDS:
        data[key]["vr0"] = [value + 5e-3 for value in data[key]["vr0"]]
    assert model_bench.drift_sigma(data, "vr0")[0] == pytest.approx(0.0, abs=1e-15)


def test_drift_sigma_refuses_missing_or_garbled_samples():
    data = control([1e-3, 2e-3, 3e-3, 4e-3])
    del data[ENDS[2]]
    with pytest.raises(MeasurementError):
        model_bench.drift_sigma(data, "vr0")

    data = control([1e-3, 2e-3, 3e-3, 4e-3])
    data[ENDS[0]]["vr0"] = data[ENDS[0]]["vr0"][:-1]
    with pytest.raises(MeasurementError):
        model_bench.drift_sigma(data, "vr0")

    data = control([1e-3, 2e-3, 3e-3, 4e-3])
    data[NOMINAL]["vr0"][2] = np.nan
    with pytest.raises(MeasurementError):
        model_bench.drift_sigma(data, "vr0")

    data = control([1e-3, 2e-3, 3e-3, 4e-3])
    data[ENDS[3]]["vr0"][1] = "abc"
    with pytest.raises(MeasurementError):
        model_bench.drift_sigma(data, "vr0")

    with pytest.raises(MeasurementError):
        model_bench.drift_sigma(control([1e-3, 2e-3, 3e-3, 4e-3]), "g")


# ----------------------------------------------------------------------
# Fallback count over the bench's runs
# ----------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_fallbacks_summed_over_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "REPLAY", True)
    monkeypatch.setattr(model_bench, "FALLBACKS", {})
    (tmp_path / "control").mkdir()
    (tmp_path / "path").mkdir()
    (tmp_path / "control" / "control.log").write_text((CASES / "oplog" / "three" / "run.log").read_text())
    (tmp_path / "path" / "sp.log").write_text((CASES / "oplog" / "none" / "run.log").read_text())
    model_bench.simulate(tmp_path / "control", "control", "")
    model_bench.simulate(tmp_path / "path", "sp", "")
    model_bench.simulate(tmp_path / "control", "control", "")
    assert sum(model_bench.FALLBACKS.values()) == 3


def test_fallbacks_refuse_a_garbled_log(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "REPLAY", True)
    monkeypatch.setattr(model_bench, "FALLBACKS", {})
    (tmp_path / "control.log").write_text((CASES / "oplog" / "garbled" / "run.log").read_text())
    with pytest.raises(MeasurementError, match="not an ngspice log"):
        model_bench.simulate(tmp_path, "control", "")


# ----------------------------------------------------------------------
# Spread scale
# ----------------------------------------------------------------------

def test_spec_scale_is_the_upper_bound_of_a_sigma_from_twenty_samples():
    from scipy.stats import chi2
    assert model_bench.SPEC_SCALE == pytest.approx(np.sqrt(19 / chi2.ppf(0.05, 19)), abs=0.005)


# ----------------------------------------------------------------------
# The bit's and the chain's decks
# ----------------------------------------------------------------------

def test_join_include_copies_the_chain_cells_route_load():
    text = (Path(model_bench.ROOT) / "cells" / "arrsteer360.spice").read_text()
    assert model_bench.join_include(text).split()[:3] == ["Cjoin", "IN", "0"]
    assert model_bench.join_include("Cwire_join JOIN VSS 55f\n") == "Cjoin IN 0 55f\n"
    with pytest.raises(MeasurementError):
        model_bench.join_include("Cwire_vret VRET VSS 200f\n")


def test_entries_include_lists_bit_and_code():
    text = model_bench.entries_include(2, [(1, 5), (0, 63), (0, 7), (1, 5)])
    assert "set chosen = 2" in text
    assert "set entries = ( 7 63 69 )" in text
    assert text.startswith(".control") and text.rstrip().endswith(".endc")


def test_chain_entries_read_in_log_order():
    lines = ["entry 69", "noise", "entry 7", "entry 63"]
    read = model_bench.read_entries(CASES / "model" / "chain16.dat", lines)
    assert read[(1, 5)] == pytest.approx(0.3 + 0.4j)
    assert read[(0, 7)] == pytest.approx(-0.5)
    assert read[(0, 63)] == pytest.approx(-0.2j)


def test_chain_entries_refuse_a_count_mismatch_or_garbled_line(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_entries(CASES / "model" / "chain16.dat", ["entry 69", "entry 7"])
    with pytest.raises(MeasurementError):
        model_bench.read_entries(CASES / "model" / "chain16.dat", ["entry 69 70", "entry 7", "entry 6"])
    with pytest.raises(MeasurementError):
        model_bench.read_entries(CASES / "model" / "chain16.dat", ["entry 69", "entry x", "entry 6"])
    with pytest.raises(MeasurementError):
        model_bench.read_entries(CASES / "model" / "chain16.dat", ["entry 69", "entry 7.5", "entry 6"])
    with pytest.raises(MeasurementError):
        model_bench.read_entries(tmp_path / "none.dat", ["entry 69"])
    text = (CASES / "model" / "chain16.dat").read_text().replace("2.45000000e+09", "2.40000000e+09", 1)
    (tmp_path / "off.dat").write_text(text)
    with pytest.raises(MeasurementError, match="Hz"):
        model_bench.read_entries(tmp_path / "off.dat", ["entry 69", "entry 7", "entry 63"])
