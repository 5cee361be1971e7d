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


# ----------------------------------------------------------------------
# Joint draw over every parameter and condition
# ----------------------------------------------------------------------

KEYS = [m._key(*m.NOMINAL)] + [m._key(*end) for end in m.ENDS]


def joint_samples(count=20, seed=11):
    """Samples with vr0 and g tied (+), vos and eps opposed (-), each end its own drift."""
    rng = np.random.default_rng(seed)
    common = rng.normal(0, 1e-3, (len(m.CONTROL_KEYS), count))
    control = {}
    for index, key in enumerate(KEYS):
        drift = rng.normal(0, 0.2e-3, (len(m.CONTROL_KEYS), count))
        values = dict(zip(m.CONTROL_KEYS, common * (1 + 0.3 * index) + drift))
        values["g"] = 20 * values["vr0"] + rng.normal(0, 2e-3, count)
        values["eps"] = -3 * values["vos"] + rng.normal(0, 0.3e-3, count)
        control[key] = {name: list(values[name]) for name in m.CONTROL_KEYS}
    return m.Mismatch(control=control, finger_sigma_v=0.0, block_sigma_f=0.0)


def drawn_matrix(draws):
    return np.array([[draw.control[key][name] for key in KEYS for name in m.CONTROL_KEYS]
                     for draw in draws])


def test_joint_draw_recovers_the_sample_covariance():
    mismatch = joint_samples()
    expected = np.cov(mismatch.samples(), rowvar=False)
    count = 20000
    drawn = drawn_matrix(mismatch.draws(count, np.random.default_rng(2), [{}]))
    found = np.cov(drawn, rowvar=False)

    # each variance to within 5 of its sampling errors, sqrt(2 / n) relative
    variance = np.diag(expected)
    assert np.all(np.abs(np.diag(found) / variance - 1) < 5 * math.sqrt(2 / count))

    # each covariance to within 5 of its sampling errors
    limit = 5 * np.sqrt((np.outer(variance, variance) + expected ** 2) / count)
    assert np.all(np.abs(found - expected) < limit)


def test_scale_multiplies_every_control_spread():
    mismatch = joint_samples()
    plain = drawn_matrix(mismatch.draws(200, np.random.default_rng(4), [{}]))
    scaled = drawn_matrix(mismatch.draws(200, np.random.default_rng(4), [{}], scale=1.37))
    assert np.allclose(scaled, 1.37 * plain, rtol=1e-12, atol=1e-18)
    with pytest.raises(MeasurementError):
        mismatch.draws(10, np.random.default_rng(4), [{}], scale=np.nan)


def test_correlated_parameters_stay_correlated_at_every_condition():
    mismatch = joint_samples()
    draws = mismatch.draws(4000, np.random.default_rng(6), [{}])
    for key in KEYS:
        vr0, g, vos, eps = (np.array([draw.control[key][name] for draw in draws])
                            for name in ("vr0", "g", "vos", "eps"))
        assert np.corrcoef(vr0, g)[0, 1] > 0.9
        assert np.corrcoef(vos, eps)[0, 1] < -0.9
        assert abs(np.corrcoef(vr0, vos)[0, 1]) < 0.5

    # the drift from 27 C keeps its own share: an end follows 27 C only in part
    nominal = np.array([draw.control[KEYS[0]]["vr0"] for draw in draws])
    hot = np.array([draw.control[KEYS[-1]]["vr0"] for draw in draws])
    assert 0.5 < np.corrcoef(nominal, hot)[0, 1] < 0.999


def test_joint_draw_of_fewer_samples_than_parameters():
    mismatch = joint_samples(count=5)
    drawn = drawn_matrix(mismatch.draws(500, np.random.default_rng(8), [{}]))
    assert np.all(np.isfinite(drawn))
    assert np.linalg.matrix_rank(drawn - drawn.mean(axis=0), tol=1e-12) == 4


def test_one_group_draws_its_own_parameters_only():
    vret = joint_samples().only("vret")
    draws = vret.draws(300, np.random.default_rng(9), [{"A1V": 100}])
    for key in KEYS:
        assert all(draw.control[key]["vos"] == 0.0 for draw in draws)
        assert np.std([draw.control[key]["vr0"] for draw in draws]) > 1e-4
    assert all(draw.shifts["A1V"] == 0.0 for draw in draws)


@pytest.mark.parametrize("spoil", ["garbled", "non-finite", "ragged", "no condition", "no name",
                                   "one sample", "not a list"])
def test_joint_draw_refuses_bad_samples(spoil):
    mismatch = joint_samples()
    entry = mismatch.control[KEYS[2]]
    if spoil == "garbled":
        entry["g"][3] = "abc"
    elif spoil == "non-finite":
        entry["vr0"][0] = np.inf
    elif spoil == "ragged":
        entry["w3"] = entry["w3"][:-1]
    elif spoil == "no condition":
        del mismatch.control[KEYS[4]]
    elif spoil == "no name":
        del entry["eps"]
    elif spoil == "one sample":
        mismatch.control = {key: {name: values[:1] for name, values in item.items()}
                            for key, item in mismatch.control.items()}
    else:
        entry["v0"] = [[1e-3, 2e-3], [3e-3, 4e-3]]
    with pytest.raises(MeasurementError):
        mismatch.draws(10, np.random.default_rng(1), [{}])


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


# ----------------------------------------------------------------------
# The trim at the table's codes
# ----------------------------------------------------------------------

def test_trim_at_the_table_codes_equals_every_code():
    from arrsteer.trim import rms_error
    model = shifter(slope=2e-12)
    codes = np.arange(0, m.CODES, 4)
    state, table, worst = model.trim(codes)
    every = np.arange(m.CODES)
    full = max(rms_error(table, model.phase_deg(every, state, *end)) for end in m.ENDS)
    assert worst == pytest.approx(full, abs=1e-9)


def test_several_states_match_one_state_at_a_time():
    model = shifter()
    codes = [0, 17, 63]
    together = model.s_states(codes, [0, 5], 27, 1.8, m.FREQUENCIES)
    for index, state in enumerate([0, 5]):
        alone = model.s_parameters(codes, state, 27, 1.8, m.FREQUENCIES)
        assert np.allclose(together[index], alone, rtol=1e-12, atol=1e-15)


# ----------------------------------------------------------------------
# The bit and the chain
# ----------------------------------------------------------------------

BIT_POINTS = [(t, v, b) for v in m.SUPPLIES for t in m.TEMPERATURES for b in (0, 1)]


def bit_phase(temp, vdd, bit, f):
    """Phase of the bit.dat case, deg."""
    return bit * 180 + temp / 10 + 10 * (vdd - 1.8) + f


def test_bit_reader_known_answer():
    bit = m.read_bit(CASES / "bit.dat", BIT_POINTS)
    s = bit[m._key(105, 1.98)]
    assert s.shape == (2, len(m.FREQUENCIES), 2, 2)
    assert np.degrees(np.angle(s[1, 2, 1, 0])) == pytest.approx(bit_phase(105, 1.98, 1, 2) - 360, abs=1e-5)
    assert np.degrees(np.angle(s[0, 0, 0, 1])) == pytest.approx(bit_phase(105, 1.98, 0, 0), abs=1e-5)
    assert s[1, 1, 0, 0] == pytest.approx(0.02) and s[0, 1, 1, 1] == pytest.approx(0.02)


def test_bit_reader_refuses_missing_or_garbled_data(tmp_path):
    with pytest.raises(MeasurementError):
        m.read_bit(CASES / "bit.dat", BIT_POINTS[:-1])
    with pytest.raises(MeasurementError, match="lacks"):
        m.read_bit(CASES / "bit.dat", BIT_POINTS[:-2] + [BIT_POINTS[0], BIT_POINTS[1]])
    with pytest.raises(MeasurementError):
        m.read_bit(CASES / "bit.dat", [(t, v, 2 if b else 0) for t, v, b in BIT_POINTS])
    lines = (CASES / "bit.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e-02", "e-0x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        m.read_bit(tmp_path / "garbled.dat", BIT_POINTS)
    (tmp_path / "short.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        m.read_bit(tmp_path / "short.dat", BIT_POINTS)


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_cascade_against_the_abcd_product():
    import skrf
    first = two_port(0.2 + 0.1j, 0.7 - 0.3j, 0.69 - 0.31j, -0.15 + 0.05j)
    second = two_port(-0.1 + 0.3j, 0.5 + 0.6j, 0.5 + 0.6j, 0.25 - 0.2j)
    for a, b in ((first, second), (second, first)):
        expected = skrf.network.a2s(skrf.network.s2a(a[None], 50) @ skrf.network.s2a(b[None], 50), 50)[0]
        assert np.allclose(m.cascade(a, b), expected, atol=1e-12)
    assert not np.allclose(m.cascade(first, second)[0, 0], m.cascade(second, first)[0, 0])


def test_cascade_of_matched_parts_multiplies_s21():
    thru = two_port(0, 1, 1, 0)
    part = two_port(0.3j, 0.8 * np.exp(0.4j), 0.8 * np.exp(0.4j), -0.2)
    assert np.allclose(m.cascade(thru, part), part)
    assert np.allclose(m.cascade(part, thru), part)
    line = two_port(0, np.exp(-1j), np.exp(-1j), 0)
    assert m.cascade(line, line)[1, 0] == pytest.approx(np.exp(-2j))
    assert np.allclose(m.cascade(np.stack([part, line]), thru[None]), np.stack([part, line]))


class LinearShifter:
    """Matched-in-S21 shifter of -4.5 deg per code; state 3 has the least loss."""

    def s_states(self, codes, states, temp, vdd, frequencies=(m.CENTRE_HZ,), draw=None, offsets=None):
        codes = np.atleast_1d(np.asarray(codes))
        phase = np.radians(-4.5 * codes)
        result = np.zeros((len(list(states)), codes.size, len(frequencies), 2, 2), dtype=complex)
        for index, state in enumerate(states):
            gain = 0.6 if state == 3 else 0.5
            result[index, :, :, 1, 0] = (gain * np.exp(1j * phase))[:, None]
            result[index, :, :, 0, 1] = result[index, :, :, 1, 0]
            result[index, :, :, 0, 0] = 0.1
        return result

    def s_parameters(self, codes, state, temp, vdd, frequencies=(m.CENTRE_HZ,), draw=None, offsets=None):
        return self.s_states(codes, [state], temp, vdd, frequencies, draw)[0]

    def tester_s(self, codes, draw=None):
        return self.s_states(codes, range(m.STATES), *m.NOMINAL, frequencies=m.FREQUENCIES, draw=draw)


def chain_of(steps):
    """A chain whose matched bit steps by steps[(T, VDD)] deg, 180 elsewhere."""
    bit = {}
    for t in m.TEMPERATURES:
        for v in m.SUPPLIES:
            step = steps.get(m._key(t, v), 180.0)
            s = np.zeros((2, len(m.FREQUENCIES), 2, 2), dtype=complex)
            for state, phase in ((0, 10.0), (1, 10.0 + step)):
                s[state, :, 1, 0] = s[state, :, 0, 1] = 0.9 * np.exp(1j * np.radians(phase))
            bit[m._key(t, v)] = s
    return m.Chain(LinearShifter(), bit)


def test_chain_phase_adds_the_bit_phase():
    chain = chain_of({m._key(105, 1.98): 186.0})
    phases = chain.phases([(0, 10), (1, 10)], 3, 105, 1.98)
    assert phases[(0, 10)] == pytest.approx(-45.0 + 10.0)
    assert phases[(1, 10)] == pytest.approx(-45.0 + 10.0 + 186.0)


@pytest.mark.parametrize("first, second", [(6.0, 3.0), (3.0, 6.0)])
def test_chain_trim_worst_end_known_answer(first, second):
    hot, cold = m._key(105, 1.98), m._key(-40, 1.62)
    chain = chain_of({hot: 180.0 + first, cold: 180.0 - second})
    codes = [0, 6, 11, 16, 21, 24, 28, 31, 34, 37, 41, 44, 48, 52, 57, 63]
    state, table, worst = chain.trim(codes)
    assert state == 3
    assert len(table.entries) == 16 and set(table.bits) == {0, 1}

    # 4.5 deg per code and a 180 deg step put every state exactly on target
    # at 27 C; a state in the other bit state than state 0 then errs by the step's change
    other = sum(bit != table.bits[0] for bit in table.bits)
    assert worst == pytest.approx(max(first, second) * math.sqrt(other / 16), rel=1e-6)


def test_chain_trim_needs_the_step_codes_and_a_state():
    chain = chain_of({})
    with pytest.raises(MeasurementError, match="step codes"):
        chain.trim([0, 6, 11, 16, 22, 24, 28, 31, 34, 37, 41, 44, 48, 52, 57, 63])
    with pytest.raises(MeasurementError):
        chain.trim([0, 6, 11, 16, 21, 24, 28, 31, 34, 37, 41, 44, 48, 52, 57, 63], state=8)
    with pytest.raises(MeasurementError):
        chain.s_parameters([0], 2, 3, 27, 1.8)


class CountingShifter:
    """Counts the simulations of the tester's measurement."""

    def __init__(self):
        self.calls = 0

    def s_states(self, codes, states, temp, vdd, frequencies=(m.CENTRE_HZ,), draw=None):
        self.calls += 1
        return np.full((len(list(states)), len(codes), len(frequencies), 2, 2), self.calls, dtype=complex)


def test_a_draw_keeps_its_own_tester_measurement():
    fake = CountingShifter()
    draw = m.Draw(control={}, shifts={}, blocks={})
    other = m.Draw(control={}, shifts={}, blocks={})
    first = m.PhaseShifter.tester_s(fake, [0, 63], draw)
    assert m.PhaseShifter.tester_s(fake, [0, 63], draw) is first and fake.calls == 1
    m.PhaseShifter.tester_s(fake, [0, 31, 63], draw)
    m.PhaseShifter.tester_s(fake, [0, 63], other)
    assert fake.calls == 3
    m.PhaseShifter.tester_s(fake, [0, 63])
    m.PhaseShifter.tester_s(fake, [0, 63])
    assert fake.calls == 5
    assert draw == other
