# ----------------------------------------------------------------------
# test_trim.py   tests of the trim fit and state choice
# ----------------------------------------------------------------------

import numpy as np
import pytest
from scipy.interpolate import interp1d

from arrsteer import MeasurementError
from arrsteer.trim import choose, fit, measurement_codes, rms_error, state_errors

CODES = np.arange(64)


def s_curve(width=7.0, span=270.0):
    """Logistic phase against code, steepest at mid-scale."""
    shape = 1 / (1 + np.exp(-(CODES - 31.5) / width))
    return span * (shape - shape[0]) / (shape[-1] - shape[0])


def wrap(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


def fit_error(fitted, table, true):
    """RMS of predicted minus true state phase, relative to state 0."""
    codes = np.array(table.codes)
    predicted = fitted(codes.astype(float))
    return float(np.sqrt(np.mean(((predicted - predicted[0]) - (true[codes] - true[codes[0]])) ** 2)))


# ----------------------------------------------------------------------
# Measurement codes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("count", [12, 14, 16])
def test_measurement_codes_are_dense_where_steep(count):
    nominal = s_curve()
    codes = measurement_codes(nominal, count)
    assert codes[0] == 0 and codes[-1] == 63
    assert len(codes) >= 12 and len(codes) == len(set(codes))
    assert list(codes) == sorted(codes)

    gaps = np.diff(codes)
    middle = gaps[(codes[:-1] >= 24) & (codes[1:] <= 40)]
    assert middle.max() < min(gaps[0], gaps[-1])


def test_measurement_codes_ignore_direction_and_wrapping():
    nominal = s_curve()
    codes = measurement_codes(nominal)
    assert list(measurement_codes(-nominal)) == list(codes)
    assert list(measurement_codes(wrap(nominal - 100))) == list(codes)


@pytest.mark.parametrize("nominal, count", [(s_curve()[:63], 16), (s_curve(), 8),
                                            (np.r_[s_curve()[:40], s_curve()[40:][::-1]], 16)])
def test_measurement_codes_refuse_bad_input(nominal, count):
    with pytest.raises(MeasurementError):
        measurement_codes(nominal, count)


# ----------------------------------------------------------------------
# Fit error and the eight-code linear trim
# ----------------------------------------------------------------------

@pytest.mark.parametrize("count", [12, 14, 16])
def test_fit_error_at_the_states(count):
    true = s_curve()
    codes = measurement_codes(true, count)
    fitted = fit(codes, true[codes])
    table, predicted_rms = choose(fitted)

    assert fit_error(fitted, table, true) <= 1.5
    assert rms_error(table, true) == pytest.approx(predicted_rms, abs=0.5)
    best = choose(fit(CODES, true))[1]
    assert rms_error(table, true) <= best + 0.2


# A 270 deg curve at the 12 deg/code budget edge: codes at equal steps of
# phase alone would leave the knees of the S under-sampled.
@pytest.mark.parametrize("count", [12, 14, 16])
def test_fit_error_at_the_steepest_budget(count):
    true = s_curve(width=5.66)
    assert np.diff(true).max() == pytest.approx(12.0, abs=0.1)
    codes = measurement_codes(true, count)
    fitted = fit(codes, true[codes])
    table, _ = choose(fitted)
    assert fit_error(fitted, table, true) <= 1.5


def test_eight_even_codes_with_linear_interpolation_are_worse():
    true = s_curve()
    even = np.round(np.linspace(0, 63, 8)).astype(int)
    linear = interp1d(even.astype(float), true[even])
    linear_table, _ = choose(linear)

    codes = measurement_codes(true, 12)
    fitted = fit(codes, true[codes])
    table, _ = choose(fitted)

    assert fit_error(linear, linear_table, true) > 1.5
    assert fit_error(linear, linear_table, true) > 3 * fit_error(fitted, table, true)
    assert rms_error(linear_table, true) > rms_error(table, true) + 1.0


# ----------------------------------------------------------------------
# Direction, wrapping and scale
# ----------------------------------------------------------------------

def test_decreasing_curve_matches_its_mirror():
    true = s_curve()
    codes = measurement_codes(true, 14)
    rising, rising_rms = choose(fit(codes, true[codes]))
    falling, falling_rms = choose(fit(codes, -true[codes]))
    assert falling.codes == rising.codes
    assert falling_rms == pytest.approx(rising_rms)
    assert (rising.direction, falling.direction) == (1, -1)
    assert rms_error(falling, -true) == pytest.approx(rms_error(rising, true))


def test_wrapped_phases_give_the_same_table():
    true = s_curve() - 135
    codes = measurement_codes(true, 14)
    table, rms = choose(fit(codes, true[codes]))
    wrapped, wrapped_rms = choose(fit(codes, wrap(true[codes])))
    assert wrapped.codes == table.codes
    assert wrapped_rms == pytest.approx(rms)
    assert rms_error(table, wrap(true)) == pytest.approx(rms_error(table, true))


def test_scaled_curve_changes_the_table():
    true = s_curve()
    codes = measurement_codes(true, 14)
    table, _ = choose(fit(codes, true[codes]))
    doubled, _ = choose(fit(codes, 2 * true[codes]))
    assert doubled.codes != table.codes
    assert doubled.codes[-1] - doubled.codes[0] < table.codes[-1] - table.codes[0]


def test_scaled_or_swapped_measurement_shows_a_large_error():
    true = s_curve()
    codes = measurement_codes(true, 14)
    table, _ = choose(fit(codes, true[codes]))
    assert rms_error(table, true) < 2.5
    assert rms_error(table, -true) > 60
    assert rms_error(table, 2 * true) > 30


def test_linear_curve_known_answer():
    # 4.5 deg/code puts the states exactly five codes apart
    true = 4.5 * CODES
    table, rms = choose(fit(CODES[::3], true[::3]))
    assert rms == pytest.approx(0, abs=1e-9)
    assert table.codes == tuple(range(0, 51, 5))

    # a 3 deg step from code 28 up misses the upper five states by 3 deg
    shifted = true + 3.0 * (CODES >= 28)
    assert rms_error(table, shifted) == pytest.approx(np.sqrt(5 * 9 / 11), abs=1e-9)


# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

def sample():
    true = s_curve()
    codes = measurement_codes(true, 14)
    return list(codes), list(true[codes])


def damaged(kind):
    codes, phases = sample()
    if kind == "short":
        return codes[:11], phases[:11]
    if kind == "nan":
        phases[5] = np.nan
    elif kind == "infinite":
        phases[5] = np.inf
    elif kind == "non_monotone":
        phases[5], phases[6] = phases[6], phases[5]
    elif kind == "duplicate_code":
        codes[5] = codes[4]
    elif kind == "code_too_high":
        codes[-1] = 64
    elif kind == "negative_code":
        codes[0] = -1
    elif kind == "fractional_code":
        codes[5] = codes[5] + 0.5
    elif kind == "text":
        phases[3] = "abc"
    elif kind == "lengths":
        phases = phases[:-1]
    elif kind == "nested":
        phases = [phases, phases]
    elif kind == "flat":
        phases = [10.0] * len(phases)
    return codes, phases


@pytest.mark.parametrize("kind", ["short", "nan", "infinite", "non_monotone", "duplicate_code",
                                  "code_too_high", "negative_code", "fractional_code", "text",
                                  "lengths", "nested", "flat"])
def test_fit_refuses_bad_input(kind):
    codes, phases = damaged(kind)
    with pytest.raises(MeasurementError):
        fit(codes, phases)


def test_non_monotone_message_names_the_problem():
    with pytest.raises(MeasurementError, match="not monotone"):
        fit(*damaged("non_monotone"))
    with pytest.raises(MeasurementError, match="at least 12"):
        fit(*damaged("short"))


def test_rms_error_refuses_bad_input():
    true = s_curve()
    codes = measurement_codes(true, 14)
    table, _ = choose(fit(codes, true[codes]))
    with pytest.raises(MeasurementError, match="64 are needed"):
        rms_error(table, true[:63])
    with pytest.raises(MeasurementError):
        rms_error(table, np.r_[true[:63], np.nan])
    with pytest.raises(MeasurementError):
        rms_error({"codes": table.codes}, true)
    with pytest.raises(MeasurementError):
        choose(true)


def test_state_errors_known_answer_and_sign():
    true = 4.5 * CODES
    table, _ = choose(fit(CODES[::3], true[::3]))
    shifted = true + 3.0 * (CODES >= 28)
    errors = state_errors(table, shifted)
    assert errors == pytest.approx([0.0] * 6 + [3.0] * 5, abs=1e-9)
    assert state_errors(table, true - 3.0 * (CODES >= 28)) == pytest.approx(-errors, abs=1e-9)
    assert rms_error(table, shifted) == pytest.approx(np.sqrt(np.mean(errors ** 2)))
