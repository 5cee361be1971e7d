# ----------------------------------------------------------------------
# test_model.py   model equations, readers and the whole path
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from arrsteer import MeasurementError
from arrsteer import model as m

CASES = Path(__file__).parent / "cases" / "model"
OMEGA = 2 * math.pi * m.CENTRE_HZ


# ----------------------------------------------------------------------
# A path with one linear varactor between two 50 ohm ports
# ----------------------------------------------------------------------
# RFIN, RFOUT and A1V are tied by 1 MS, VRET is grounded by 1 MS and every
# other port has 1 S to ground; the estimates are open. S21 of a shunt C
# between two 50 ohm ports is 2 / (2 + j w C Z0), so its phase is
# -atan(w C Z0 / 2).

TOP = """
.subckt arrsteer RFIN RFOUT VSS
Rest_a1 A1 A1V r={1e12}
Rest_a2 A2 A2V r={1e12}
Rest_b1 B1 B1V r={1e12}
Rest_b2 B2 B2V r={1e12}
.ends arrsteer
"""


def passive_matrix():
    big, unit = 1e6, 1.0
    y = np.zeros((len(m.PORTS), len(m.PORTS)), dtype=complex)
    for index in range(len(m.PORTS)):
        y[index, index] = unit
    tied = [m.PORTS.index(name) for name in ("RFIN", "RFOUT", "A1V")]
    for index in tied:
        y[index, index] = 0.0
    for a in tied:
        for b in tied:
            if a < b:
                y[a, a] += big
                y[b, b] += big
                y[a, b] -= big
                y[b, a] -= big
    y[m.PORTS.index("VRET"), m.PORTS.index("VRET")] = big
    return y


def linear_table(c0, slope):
    """Y of a capacitor C = c0 + slope VGS between source-drain and gate."""
    capacitance = c0 + slope * m.VGS_GRID
    table = np.zeros((1, len(m.TEMPERATURES), m.VSB_GRID.size, m.VGS_GRID.size,
                      len(m.FREQUENCIES), 2, 2), dtype=complex)
    for f, frequency in enumerate(m.FREQUENCIES):
        y = 1j * 2 * math.pi * frequency * capacitance
        table[0, :, :, :, f, 0, 0] = y
        table[0, :, :, :, f, 1, 1] = y
        table[0, :, :, :, f, 0, 1] = -y
        table[0, :, :, :, f, 1, 0] = -y
    return table


def control_points(step=0.01, vret=0.9, v0=0.1, offset=0.0, g=0.2, kappa=0.0, weights=None):
    weights = np.array(weights if weights is not None else [step * 2 ** k for k in range(m.BITS)])
    points = {}
    for code in range(m.CODES):
        vdac = v0 + m.bits(code) @ weights
        vctl = vdac + offset
        u = vctl - 0.45
        points[code] = (vdac, vctl, vret + g * u + kappa * u ** 2, 0.45)
    return points


def shifter(c0=1e-12, slope=0.5e-12, g=0.0):
    fits = {m._key(t, v): m.fit_control(control_points(g=g)) for t in m.TEMPERATURES
            for v in m.SUPPLIES}
    varactors = m.Varactors(linear_table(c0, slope), [{"A1V": 1}])
    passive = {key: np.broadcast_to(passive_matrix(), (m.STATES, len(m.FREQUENCIES))
                                    + passive_matrix().shape).copy() for key in fits}
    return m.PhaseShifter(fits, varactors, passive, m.Estimates(TOP))


def hand_phase(c0, slope, g=0.0):
    codes = np.arange(m.CODES)
    vctl = 0.1 + 0.01 * codes
    vgs = 0.9 + g * (vctl - 0.45) - vctl
    return -np.degrees(np.arctan(OMEGA * (c0 + slope * vgs) * m.Z0 / 2))


def test_linear_cv_gives_the_hand_phase():
    phase = shifter().phase_deg(np.arange(m.CODES), 0, 27, 1.8)
    assert np.max(np.abs(phase - hand_phase(1e-12, 0.5e-12))) < 0.01


def test_vret_tracking_enters_the_phase():
    phase = shifter(g=0.3).phase_deg(np.arange(m.CODES), 0, 27, 1.8)
    assert np.max(np.abs(phase - hand_phase(1e-12, 0.5e-12, g=0.3))) < 0.01


def test_factor_of_two_in_the_slope_shows():
    codes = np.arange(m.CODES)
    plain = shifter().phase_deg(codes, 0, 27, 1.8)
    doubled = shifter(slope=1e-12).phase_deg(codes, 0, 27, 1.8)
    assert np.max(np.abs(doubled - hand_phase(1e-12, 1e-12))) < 0.01
    assert np.max(np.abs(doubled - plain)) > 5


def test_interpolated_condition_equals_grid_when_inputs_agree():
    codes = np.arange(0, m.CODES, 9)
    model = shifter()
    assert np.allclose(model.phase_deg(codes, 0, 60, 1.7), model.phase_deg(codes, 0, 27, 1.8),
                       atol=1e-6)


def test_outside_the_grid_fails():
    with pytest.raises(MeasurementError):
        shifter().phase_deg([0], 0, 125, 1.8)
    with pytest.raises(MeasurementError):
        shifter().phase_deg([0], 9, 27, 1.8)


# ----------------------------------------------------------------------
# Control equations
# ----------------------------------------------------------------------

def test_control_fit_recovers_its_equations():
    weights = [0.011, 0.022, 0.045, 0.088, 0.177, 0.355]
    points = {}
    for code in range(m.CODES):
        vdac = 0.1 + m.bits(code) @ np.array(weights)
        vctl = vdac + 0.002 - 0.01 * (vdac - 0.45)
        u = vctl - 0.45
        points[code] = (vdac, vctl, 0.95 + 0.25 * u + 0.05 * u ** 2, 0.45)
    fitted = m.fit_control(points)
    assert np.allclose(fitted.w, weights, atol=1e-12)
    assert fitted.vos == pytest.approx(0.002, abs=1e-9)
    assert fitted.eps == pytest.approx(-0.01, abs=1e-9)
    assert fitted.g == pytest.approx(0.25, abs=1e-9)
    assert fitted.kappa == pytest.approx(0.05, abs=1e-9)
    assert fitted.vr0 == pytest.approx(0.95, abs=1e-9)


def test_inl_of_a_heavy_msb():
    weights = [0.01 * 2 ** k for k in range(m.BITS)]
    weights[5] *= 1.02
    inl = m.fit_control(control_points(weights=weights)).inl_lsb()
    # endpoint line through 0 and 63: code 31 sits 0.64 LSB high of it less
    # the MSB's 0.32 V, 0.0064 V / (0.6364 V / 63) = 0.634 LSB below
    assert inl[31] == pytest.approx(-0.0064 * 31 / 63 / (0.6364 / 63), rel=1e-3)
    assert inl[0] == pytest.approx(0) and inl[63] == pytest.approx(0)


def test_deviation_moves_the_voltages():
    fitted = m.fit_control(control_points())
    _, base_ctl, base_ret = fitted.voltages([10])
    _, ctl, ret = fitted.voltages([10], {"vos": 0.003, "vr0": -0.002})
    assert ctl[0] - base_ctl[0] == pytest.approx(0.003)
    assert ret[0] - base_ret[0] == pytest.approx(-0.002 + 0.2 * 0.003)


def test_control_lines_garbled_or_missing_fail():
    good = "control 27 1.8 0 0.1 0.1 0.9 0.45"
    assert m.read_control([good])[(27.0, 1.8)][0] == (0.1, 0.1, 0.9, 0.45)
    with pytest.raises(MeasurementError):
        m.read_control(["control 27 1.8 0 0.1 0.1 0.9"])
    with pytest.raises(MeasurementError):
        m.read_control(["control 27 1.8 0 0.1 x 0.9 0.45"])
    with pytest.raises(MeasurementError):
        m.read_control([good, good])
    with pytest.raises(MeasurementError):
        m.read_control(["nothing here"])
    points = control_points()
    del points[8]
    with pytest.raises(MeasurementError, match="codes"):
        m.fit_control(points)


# ----------------------------------------------------------------------
# Estimates, readers, mismatch
# ----------------------------------------------------------------------

def test_estimates_evaluate_the_top_cell_lines():
    estimates = m.Estimates((CASES / "top.spice").read_text())
    assert estimates.resistance("A1", 0.9, 0.1, 27) == pytest.approx(2 * 0.8)
    assert estimates.resistance("A2", 0.9, 0.1, 27) == pytest.approx(2 * 0.8)
    assert estimates.resistance("A1", 0.1, 0.9, 27) == pytest.approx(0.2)
    assert estimates.resistance("B1", 0.9, 0.1, 105) == pytest.approx(1.6 + 1.05)
    assert estimates.resistance("B2", 0.9, 0.1, 27) == pytest.approx(1.5)


def test_estimates_missing_or_unsafe_fail():
    with pytest.raises(MeasurementError, match="estimate"):
        m.Estimates(".subckt arrsteer A B\n.ends arrsteer\n")
    with pytest.raises(MeasurementError):
        m.Estimates(TOP.replace("{1e12}", "{__import__('os')}", 1))


def test_wrdata_reader_refuses_short_or_missing_files(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        m.read_passive(tmp_path / "none.dat", [])
    short = tmp_path / "short.dat"
    short.write_text(" frequency i(vp1) i(vp1)\n 2.4e9 1 2\n")
    with pytest.raises(MeasurementError):
        m.read_passive(short, [(27, 1.8, 0, 1)])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency i(vp1) i(vp1)\n 2.4e9 1 2\n 2.45e9 1 x\n 2.5e9 1 2\n")
    with pytest.raises(MeasurementError):
        m.read_passive(garbled, [(27, 1.8, 0, 1)])


def test_finger_shift_known_answer_and_sign():
    vgs = np.linspace(-0.1, 1.1, 25)
    shifts = np.array([0.004, -0.002, 0.0, -0.002])
    curves = np.array([1 + np.tanh((vgs - 0.5 - shift) / 0.1) for shift in shifts])
    found = m.finger_shifts(vgs, curves)
    assert np.allclose(found, shifts - shifts.mean(), atol=2e-4)
    assert found[0] > 0 > found[1]


def test_finger_shift_refuses_flat_or_short_curves():
    vgs = np.linspace(0, 1, 10)
    with pytest.raises(MeasurementError):
        m.finger_shifts(vgs, np.ones((4, 10)))
    with pytest.raises(MeasurementError):
        m.finger_shifts(vgs, np.ones((2, 10)))


def test_draws_follow_the_sample_spread():
    keys = [m._key(*m.NOMINAL)] + [m._key(*end) for end in m.ENDS]
    rng = np.random.default_rng(3)
    control = {}
    base = rng.normal(0, 1e-3, 40)
    for index, key in enumerate(keys):
        control[key] = {name: list(base * (1 + 0.5 * index)) for name in m.CONTROL_KEYS}
    mismatch = m.Mismatch(control=control, finger_sigma_v=0.004, block_sigma_f=1e-15)
    draws = mismatch.draws(400, np.random.default_rng(5), [{"A1V": 100, "A2V": 400}])
    nominal = np.array([draw.control[keys[0]]["vos"] for draw in draws])
    hot = np.array([draw.control[keys[-1]]["vos"] for draw in draws])
    assert np.std(nominal) == pytest.approx(np.std(base, ddof=1), rel=0.15)
    assert np.allclose(hot, 3 * nominal, rtol=1e-3, atol=1e-7)
    shifts = np.array([draw.shifts["A2V"] for draw in draws])
    assert np.std(shifts) == pytest.approx(0.004 / 20, rel=0.15)


def test_one_group_keeps_its_spread_alone():
    keys = [m._key(*m.NOMINAL)] + [m._key(*end) for end in m.ENDS]
    control = {key: {name: [1e-3, -1e-3, 2e-3] for name in m.CONTROL_KEYS} for key in keys}
    mismatch = m.Mismatch(control=control, finger_sigma_v=0.004, block_sigma_f=1e-15)
    buffer = mismatch.only("buffer")
    assert buffer.control[keys[0]]["vos"] == [1e-3, -1e-3, 2e-3]
    assert buffer.control[keys[0]]["vr0"] == [0.0, 0.0, 0.0]
    assert buffer.finger_sigma_v == 0.0
    assert mismatch.only("varactors").finger_sigma_v == 0.004
    with pytest.raises(MeasurementError):
        mismatch.only("coils")
