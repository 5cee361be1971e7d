# ----------------------------------------------------------------------
# test_trim.py   tests of the trim fit and state choice
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import interp1d

from arrsteer import MeasurementError
from arrsteer import trim
from arrsteer.trim import (BIT_STEP_CODES, Candidate, TrimTable, candidates, choose, fit, measurement_codes, pick,
                           read_codes, rms_error, state_errors, worst_rms)

CODES   = np.arange(64)
MEASURED = read_codes(Path(__file__).resolve().parents[1] / "benches" / "trim_codes.inc")


def s_curve(width=7.0, span=270.0, centre=31.5):
    """Logistic phase against code, steepest at `centre`."""
    shape = 1 / (1 + np.exp(-(CODES - centre) / width))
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


def test_measurement_codes_keep_the_bit_step_codes():
    nominal = s_curve()
    assert set(BIT_STEP_CODES) <= set(measurement_codes(nominal, 12))
    codes = measurement_codes(nominal, 12, required=(5, 58))
    assert {0, 5, 58, 63} <= set(codes)
    assert not {21, 41} <= set(measurement_codes(nominal, 12, required=()))


@pytest.mark.parametrize("required", [(64,), (-1,), (2.5,), ("x",)])
def test_measurement_codes_refuse_bad_required_codes(required):
    with pytest.raises(MeasurementError):
        measurement_codes(s_curve(), 16, required=required)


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
# Worst RMS across the fit's uncertainty
# ----------------------------------------------------------------------

def test_uncertainty_in_product_terms():
    assert trim.NEAR_DEG == pytest.approx(1.0)
    assert trim.SHIFT_CODES == pytest.approx(1.0)
    assert trim.STRETCH == pytest.approx(0.025)
    assert trim.STRETCH_CENTRE == pytest.approx(31.5)


def test_worst_rms_of_a_straight_curve_is_its_stretch():
    # equal slopes see no slide, and a stretch moves state k by S k 5 codes
    codes = np.arange(11) * 5.0
    worst = worst_rms(np.zeros(11), codes, np.full(11, 4.5), np.zeros(11))
    assert worst == pytest.approx(trim.STRETCH * 4.5 * 5 * np.sqrt(35), rel=1e-9)
    assert worst_rms(np.zeros(11), codes + 13, np.full(11, 4.5), np.zeros(11)) == pytest.approx(worst)


def test_worst_rms_slide_takes_the_worse_sign():
    # states 1..10 are 4 deg/code steeper than state 0 and already 1 deg high
    codes = np.full(11, trim.STRETCH_CENTRE)
    slopes = np.r_[2.0, np.full(10, 6.0)]
    errors = np.r_[0.0, np.ones(10)]
    expected = np.sqrt(10 / 11) * (1 + 4 * trim.SHIFT_CODES)
    assert worst_rms(errors, codes, slopes, np.zeros(11)) == pytest.approx(expected, rel=1e-9)
    assert worst_rms(-errors, codes, slopes, np.zeros(11)) == pytest.approx(expected, rel=1e-9)
    assert worst_rms(errors, codes, np.full(11, 6.0), np.zeros(11)) == pytest.approx(np.sqrt(10 / 11))


def test_worst_rms_adds_interpolation_of_the_state_and_of_state_0():
    codes = np.full(11, trim.STRETCH_CENTRE)
    interpolation = np.r_[0.4, np.full(10, 0.3)]
    expected = np.sqrt(10 / 11 * (0.3 ** 2 + 0.4 ** 2))
    assert worst_rms(np.zeros(11), codes, np.ones(11), interpolation) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("kind", ["lengths", "one_state", "nan", "negative", "text"])
def test_worst_rms_refuses_bad_input(kind):
    errors, codes, slopes, interpolation = [np.zeros(11), np.arange(11.0), np.ones(11), np.zeros(11)]
    if kind == "lengths":
        slopes = slopes[:-1]
    elif kind == "one_state":
        errors, codes, slopes, interpolation = errors[:1], codes[:1], slopes[:1], interpolation[:1]
    elif kind == "nan":
        errors[3] = np.nan
    elif kind == "negative":
        interpolation[2] = -0.1
    elif kind == "text":
        codes = ["a"] * 11
    with pytest.raises(MeasurementError):
        worst_rms(errors, codes, slopes, interpolation)


# ----------------------------------------------------------------------
# Choice among near-equal tables
# ----------------------------------------------------------------------

def candidate(state0, rms, worst):
    codes = tuple(range(state0, state0 + 11 * 5, 5))
    table = TrimTable(codes=codes, direction=1, targets_deg=tuple(22.5 * np.arange(11)))
    return Candidate(table=table, rms_deg=rms, worst_deg=worst)


def test_pick_is_the_same_in_either_order():
    steep = candidate(0, 1.00, 4.8)
    robust = candidate(12, 1.01, 3.0)
    assert pick([steep, robust]) is robust
    assert pick([robust, steep]) is robust

    # inside the window the worst RMS decides, outside it the 27 C RMS
    inside = candidate(12, 1.00 + 0.9 * trim.NEAR_DEG, 3.0)
    assert pick([steep, inside]) is inside
    assert pick([inside, steep]) is inside
    outside = candidate(12, 1.00 + 1.1 * trim.NEAR_DEG, 3.0)
    assert pick([steep, outside]) is steep
    assert pick([outside, steep]) is steep


def test_exact_tie_goes_to_the_lower_codes():
    low, high = candidate(3, 1.0, 3.0), candidate(9, 1.0, 3.0)
    assert pick([low, high]) is low
    assert pick([high, low]) is low

    # then the smaller 27 C error, before the codes
    better = candidate(9, 0.99, 3.0)
    assert pick([low, better]) is better
    assert pick([better, low]) is better


def test_pick_refuses_bad_input():
    with pytest.raises(MeasurementError):
        pick([])
    with pytest.raises(MeasurementError):
        pick([candidate(0, 1.0, 3.0), {"rms_deg": 1.0}])
    with pytest.raises(MeasurementError):
        pick([candidate(0, np.nan, 3.0), candidate(5, 1.0, 3.0)])
    with pytest.raises(MeasurementError):
        pick([candidate(0, 1.0, np.inf)])
    with pytest.raises(MeasurementError):
        pick([candidate(0, 1.0, 3.0)], near=-0.1)


def slid(true, shift, stretch):
    """The curve moved along the code axis and stretched about mid-scale."""
    return np.interp(trim.STRETCH_CENTRE + (CODES - shift - trim.STRETCH_CENTRE) / (1 + stretch),
                     CODES, true)


# A logistic C-V steepest at code 35: the table from code 5 predicts
# 0.017 deg less at 27 C than the one from code 26, and its states sit
# where the slope changes fastest. On the curve slid by one code and
# stretched by 2.5 % it misses by 10.0 deg RMS, the other by 5.3 deg.
# The case keeps the measured codes it was built on, because the
# committed include moves with the design.
BUILT_ON = np.array([0, 6, 11, 16, 21, 25, 28, 32, 35, 38, 41, 44, 48, 52, 57, 63])


def test_steep_table_with_marginally_lower_rms_loses():
    true = s_curve(width=5.66, span=270.0, centre=35.0)
    fitted = fit(BUILT_ON, true[BUILT_ON])
    smallest = min(candidates(fitted), key=lambda offered: offered.rms_deg)
    table, rms = choose(fitted)
    assert smallest.table.state0 == 5 and table.state0 == 26
    assert smallest.rms_deg < rms < smallest.rms_deg + 0.03

    moved = [slid(true, shift, stretch) for shift in (trim.SHIFT_CODES, -trim.SHIFT_CODES)
             for stretch in (trim.STRETCH, -trim.STRETCH)]
    worst = max(rms_error(table, curve) for curve in moved)
    assert worst < max(rms_error(smallest.table, curve) for curve in moved) - 3.0
    assert worst < 6.0


def test_choose_keeps_the_targets_and_state_count():
    true = s_curve()
    fitted = fit(MEASURED, true[MEASURED])
    table, _ = choose(fitted, states=16, step=11.25)
    assert len(table.codes) == 16
    assert table.targets_deg == pytest.approx(11.25 * np.arange(16))
    with pytest.raises(MeasurementError):
        choose(fitted, states=1)
    with pytest.raises(MeasurementError):
        choose(fitted, step=-22.5)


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


# ----------------------------------------------------------------------
# Table codes alone
# ----------------------------------------------------------------------

def test_state_errors_from_the_table_codes_alone():
    true = s_curve()
    table, _ = choose(fit(MEASURED, true[MEASURED]))
    moved = true + 0.05 * np.clip(CODES - 20, 0, None) ** 1.5
    codes = sorted(set(table.codes))
    assert state_errors(table, moved[codes], codes) == pytest.approx(state_errors(table, moved))
    assert rms_error(table, moved[codes], codes) == pytest.approx(rms_error(table, moved))


def test_state_errors_refuse_a_missing_table_code():
    true = s_curve()
    table, _ = choose(fit(MEASURED, true[MEASURED]))
    codes = sorted(set(table.codes))[1:]
    with pytest.raises(MeasurementError, match="table's codes"):
        state_errors(table, true[codes], codes)
    with pytest.raises(MeasurementError):
        state_errors(table, true[codes][:-1], codes)


# ----------------------------------------------------------------------
# Sixteen states over both arcs
# ----------------------------------------------------------------------

STEP_CODES = [0, 21, 41, 63]


def chain_phases(true, step):
    return {(bit, int(code)): true[code] + bit * step for bit in (0, 1) for code in CODES}


def test_chain_known_answer_with_a_chosen_step():
    true = 250.0 * CODES / 63
    for step in (170.0, 180.0, 193.0):
        table, predicted = trim.choose_chain(fit(MEASURED, true[MEASURED]), STEP_CODES, [step] * 4)
        assert len(table.codes) == 16 and set(table.bits) == {0, 1}
        errors = trim.chain_errors(table, chain_phases(true, step))
        assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(predicted, abs=0.05)
        assert np.abs(errors).max() <= 250.0 / 63


def test_chain_step_error_of_the_bit_shows():
    true = 250.0 * CODES / 63
    table, _ = trim.choose_chain(fit(MEASURED, true[MEASURED]), STEP_CODES, [180.0] * 4)
    errors = trim.chain_errors(table, chain_phases(true, 190.0))
    assert np.abs(errors[np.array(table.bits) != table.bits[0]]).min() > 7.0


@pytest.mark.parametrize("better", [0, 1])
def test_chain_takes_the_nearer_arc_whichever_it_is(better):
    # both arcs reach every state; the arc whose codes land nearer the
    # targets must win, in either order
    true = 4.0 * CODES
    step = 180.0 + (2.0 if better == 0 else -2.0)
    table, _ = trim.choose_chain(fit(MEASURED, true[MEASURED]), STEP_CODES, [step] * 4)
    errors = trim.chain_errors(table, chain_phases(true, step))
    assert np.abs(errors).max() <= 2.0 + 1e-9


def test_chain_refuses_a_state_outside_both_arcs():
    true = 150.0 * CODES / 63
    with pytest.raises(MeasurementError, match="outside both arcs"):
        trim.choose_chain(fit(MEASURED, true[MEASURED]), STEP_CODES, [180.0] * 4)


def test_chain_refuses_garbled_or_missing_steps():
    true = 250.0 * CODES / 63
    fitted = fit(MEASURED, true[MEASURED])
    with pytest.raises(MeasurementError, match="at least 3"):
        trim.choose_chain(fitted, [0, 63], [180.0, 180.0])
    with pytest.raises(MeasurementError):
        trim.choose_chain(fitted, STEP_CODES, [180.0, -180.0, 180.0, 180.0])
    with pytest.raises(MeasurementError):
        trim.choose_chain(fitted, STEP_CODES, ["a"] * 4)
    with pytest.raises(MeasurementError):
        trim.choose_chain(true, STEP_CODES, [180.0] * 4)
    table, _ = trim.choose_chain(fitted, STEP_CODES, [180.0] * 4)
    partial = chain_phases(true, 180.0)
    partial.pop(table.entries[3])
    with pytest.raises(MeasurementError, match="table's entries"):
        trim.chain_errors(table, partial)
