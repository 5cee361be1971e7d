# ----------------------------------------------------------------------
# trim.py   one-pass trim of the eleven phase states
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from arrsteer import MeasurementError

CODES      = 64
MIN_POINTS = 12
STATES     = 11
STEP_DEG   = 22.5


@dataclass
class TrimTable:
    """Codes of the states and the direction the phase moves with code."""
    codes:       tuple
    direction:   int
    targets_deg: tuple

    @property
    def state0(self):
        return self.codes[0]


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled {name} ({error})") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be a flat list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"non-finite value in {name}")
    return array


def _codes(values, name="codes"):
    array = _array(values, name)
    if np.any(array != np.round(array)):
        raise MeasurementError(f"{name} must be whole numbers")
    if np.any(array < 0) or np.any(array > CODES - 1):
        raise MeasurementError(f"{name} must lie in 0..{CODES - 1}")
    return array.astype(int)


def _direction(phases, name):
    steps = np.diff(phases)
    if np.all(steps >= 0) and np.any(steps > 0):
        return 1
    if np.all(steps <= 0) and np.any(steps < 0):
        return -1
    if not np.any(steps):
        raise MeasurementError(f"{name} are flat")
    raise MeasurementError(f"{name} are not monotone in code")


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


# ----------------------------------------------------------------------
# Measurement codes
# ----------------------------------------------------------------------

def measurement_codes(nominal_phase, count=16):
    """Codes at equal steps along the nominal curve, with 0 and 63, sorted.

    Steps are taken along the curve's length with code and phase each
    scaled to 0..1, so codes fall closer together where the curve is
    steep and its bends are still sampled.

    `nominal_phase` is the design table of phase against all 64 codes.
    Returns a sorted numpy array of `count` unique codes.
    """
    nominal = np.degrees(np.unwrap(np.radians(_array(nominal_phase, "nominal phases"))))
    if nominal.size != CODES:
        raise MeasurementError(f"{nominal.size} nominal phases given, {CODES} are needed")
    if not MIN_POINTS <= int(count) <= CODES:
        raise MeasurementError(f"count {count} must lie in {MIN_POINTS}..{CODES}")
    count = int(count)
    direction = _direction(nominal, "nominal phases")

    ascending = direction * nominal
    scaled = (ascending - ascending[0]) / (ascending[-1] - ascending[0])
    length = np.concatenate(([0.0], np.cumsum(np.hypot(np.diff(scaled), 1.0 / (CODES - 1)))))
    targets = np.linspace(0.0, length[-1], count)
    chosen = {int(np.argmin(np.abs(length - target))) for target in targets}
    chosen |= {0, CODES - 1}

    # steep parts can claim one code twice, so fill the widest code gaps
    for _ in range(CODES):
        if len(chosen) >= count:
            break
        ordered = sorted(chosen)
        gaps = np.diff(ordered)
        widest = int(np.argmax(gaps))
        chosen.add(ordered[widest] + int(gaps[widest]) // 2)

    return np.array(sorted(chosen))


# ----------------------------------------------------------------------
# Fit and choice
# ----------------------------------------------------------------------

def fit(codes, phases):
    """Monotone shape-preserving fit of phase (deg) against code.

    Phases may be wrapped to (-180, 180]. Returns a PchipInterpolator
    over the measured span of codes.
    """
    codes = _codes(codes)
    phases = _array(phases, "phases")
    if codes.size != phases.size:
        raise MeasurementError(f"{codes.size} codes but {phases.size} phases")
    if codes.size < MIN_POINTS:
        raise MeasurementError(f"{codes.size} points given, at least {MIN_POINTS} are needed")
    if np.unique(codes).size != codes.size:
        raise MeasurementError("duplicate codes")

    order = np.argsort(codes)
    codes, phases = codes[order], phases[order]
    phases = np.degrees(np.unwrap(np.radians(phases)))
    _direction(phases, "measured phases")
    return PchipInterpolator(codes.astype(float), phases, extrapolate=False)


def choose(fitted, states=STATES, step=STEP_DEG):
    """State 0 and the codes of the states that minimise the predicted RMS.

    Only codes inside the fitted span are used. Returns (TrimTable,
    predicted RMS error in deg).
    """
    if not callable(fitted) or not hasattr(fitted, "x"):
        raise MeasurementError("fitted must be the curve returned by fit()")
    if int(states) < 2 or not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"{states} states of {step} deg cannot be chosen")
    states = int(states)

    low, high = int(np.ceil(fitted.x[0])), int(np.floor(fitted.x[-1]))
    candidates = np.arange(low, high + 1)
    predicted = fitted(candidates.astype(float))
    direction = _direction(predicted, "fitted phases")
    targets = np.arange(states) * step

    best = None
    for start in range(candidates.size):
        relative = direction * (predicted - predicted[start])
        error = relative[None, :] - targets[:, None]
        picks = np.argmin(np.abs(error), axis=1)
        rms = float(np.sqrt(np.mean(error[np.arange(states), picks] ** 2)))
        if best is None or rms < best[0] - 1e-12:
            best = (rms, candidates[picks])

    rms, picks = best
    table = TrimTable(codes=tuple(int(code) for code in picks), direction=direction,
                      targets_deg=tuple(float(target) for target in targets))
    return table, rms


def rms_error(table, phases_all_codes):
    """RMS error (deg) of the table's states against measured phases at all codes."""
    phases = _array(phases_all_codes, "phases at all codes")
    if phases.size != CODES:
        raise MeasurementError(f"{phases.size} phases given, {CODES} are needed")
    if not isinstance(table, TrimTable) or len(table.codes) != len(table.targets_deg):
        raise MeasurementError("table must be the TrimTable of choose()")
    codes = _codes(table.codes, "table codes")

    phases = np.degrees(np.unwrap(np.radians(phases)))
    relative = table.direction * (phases[codes] - phases[codes[0]])
    error = _wrap(relative - np.asarray(table.targets_deg))
    return float(np.sqrt(np.mean(error ** 2)))
