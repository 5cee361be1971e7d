# ----------------------------------------------------------------------
# trim.py   one-pass trim of the eleven phase states
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from arrsteer import MeasurementError

CODES      = 64
MIN_POINTS = 12
STATES     = 11
STEP_DEG   = 22.5

# codes at which the tester measures the 180 deg bit's step (trim16.sp)
BIT_STEP_CODES = (0, 21, 41, 63)

CENTRING_STATES = 8
BAND_EDGES_HZ   = (2.40e9, 2.50e9)
TIE_DB          = 1e-3

# What the 27 C measurement cannot see. The C-V slides along the code
# axis as the VRET centre drifts against the varactor's threshold. The
# model of the design slides it by 0.90 to 1.0 code between 27 C and
# -40 C, 1.98 V at tt, ss_cold and ff_hot, less at the other ends, and
# mismatch adds about half a code (sigma). The span factor's 3 % budget
# on 1 - g stretches the varactor's overdrive span by up to 2.5 % (1 - g
# of 0.99 against 1 - g + h of 1.18 at 105 C), about the code where VCTL
# equals VMID. Mismatch of g alone stretches it by about 2 % (sigma).
SHIFT_CODES         = 1.0
STRETCH             = 0.025
STRETCH_CENTRE      = (CODES - 1) / 2

# Between the committed codes a monotone cubic misses a logistic C-V,
# and the model's 27 C curve at tt, ss_cold and ff_hot, by about a tenth
# of its departure from the straight chord (median 0.09 to 0.10), so that
# tenth is the error between measured codes.
INTERPOLATION_SHARE = 0.1

# The ends may cost at most this much RMS at 27 C over the best table.
# In the model's mismatch draws at tt, ss_cold and ff_hot a wider window
# gains at most 0.02 in the share within 6 deg and lets the 27 C error
# of a draw grow past 3 deg.
NEAR_DEG            = 1.0

# figures closer than this are rounding and count as equal
TIE_DEG             = 1e-9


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
# Centring state
# ----------------------------------------------------------------------

@dataclass
class StateScore:
    """Worst measured loss at the band edges and worst match over the band."""
    state:         int
    edge_loss_db:  float
    match_db:      float


def _state_data(state, data):
    try:
        state = int(state)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled centring state {state!r}") from error
    if not 0 <= state < CENTRING_STATES:
        raise MeasurementError(f"centring state {state} must lie in 0..{CENTRING_STATES - 1}")
    try:
        frequency = np.asarray(data["frequency_hz"], dtype=float)
        s21 = np.asarray(data["s21"], dtype=complex)
        s11 = np.asarray(data["s11"], dtype=complex)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"state {state}: garbled measurement ({error})") from error
    if frequency.ndim != 1 or s21.ndim != 2 or s21.shape != s11.shape or s21.shape[1] != frequency.size:
        raise MeasurementError(f"state {state}: S21 and S11 must be [code, frequency] arrays "
                               f"matching {frequency.size} frequencies")
    if s21.shape[0] < 1:
        raise MeasurementError(f"state {state}: no measured codes")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21)) and np.all(np.isfinite(s11))):
        raise MeasurementError(f"state {state}: non-finite values")
    if np.any(s21 == 0) or np.any(s11 == 0):
        raise MeasurementError(f"state {state}: zero S21 or S11")
    return state, frequency, s21, s11


def score_state(state, data, edges=BAND_EDGES_HZ):
    """Score of one state from its measured codes (see choose_state)."""
    state, frequency, s21, s11 = _state_data(state, data)
    columns = []
    for edge in edges:
        hits = np.flatnonzero(np.isclose(frequency, edge, rtol=1e-6, atol=0))
        if hits.size == 0:
            raise MeasurementError(f"state {state}: no measurement at {edge / 1e9:g} GHz")
        columns.append(hits[0])
    loss = -20 * np.log10(np.abs(s21[:, columns]))
    match = -20 * np.log10(np.abs(s11))
    return StateScore(state=state, edge_loss_db=float(loss.max()), match_db=float(match.min()))


def choose_state(measured, by="loss", edges=BAND_EDGES_HZ):
    """Centring state of the hybrid from the tester's measured codes.

    `measured` maps each state to a dict of `frequency_hz` and the
    `s21` and `s11` arrays indexed [code, frequency]. By loss, the state
    with the smallest worst loss at the band edges wins, because a loss
    taken at band centre alone ranks under-capacitive states best; a tie
    within 1 mdB goes to the better match, then to the lower state. By
    match, the best worst return loss over the band wins, ties to the
    smaller edge loss. Returns (state, list of StateScore by state).
    """
    if by not in ("loss", "match"):
        raise MeasurementError(f"unknown state rule {by!r}, use 'loss' or 'match'")
    if not hasattr(measured, "items") or not measured:
        raise MeasurementError("no centring states measured")
    scores = sorted((score_state(state, data, edges) for state, data in measured.items()),
                    key=lambda score: score.state)
    if len({score.state for score in scores}) != len(scores):
        raise MeasurementError("a centring state is given twice")

    def better(left, right):
        primary = ("edge_loss_db", -1) if by == "loss" else ("match_db", 1)
        secondary = ("match_db", 1) if by == "loss" else ("edge_loss_db", -1)
        for name, sign in (primary, secondary):
            difference = sign * (getattr(left, name) - getattr(right, name))
            if abs(difference) > TIE_DB:
                return difference > 0
        return left.state < right.state

    best = scores[0]
    for score in scores[1:]:
        if better(score, best):
            best = score
    return best.state, scores


def read_codes(path):
    """Measurement codes from the committed ngspice include."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    for line in path.read_text(errors="replace").splitlines():
        words = line.replace("(", " ( ").replace(")", " ) ").split()
        if words[:3] == ["set", "trim_codes", "="]:
            if len(words) < 5 or words[3] != "(" or words[-1] != ")":
                raise MeasurementError(f"{path}: garbled trim_codes line")
            codes = _codes(words[4:-1], "trim codes")
            if codes.size < MIN_POINTS or np.unique(codes).size != codes.size:
                raise MeasurementError(f"{path}: {codes.size} trim codes, {MIN_POINTS} distinct ones needed")
            return np.sort(codes)
    raise MeasurementError(f"{path}: no 'set trim_codes = ( ... )' line")


# ----------------------------------------------------------------------
# Measurement codes
# ----------------------------------------------------------------------

def measurement_codes(nominal_phase, count=16, required=BIT_STEP_CODES):
    """Codes at equal steps along the nominal curve, with `required` (0 and 63 always), sorted.

    Steps are taken along the curve's length with code and phase each
    scaled to 0..1, so codes fall closer together where the curve is
    steep and its bends are still sampled.

    `nominal_phase` is the design table of phase against all 64 codes.
    Returns a sorted numpy array of `count` unique codes, more where a
    required code is not among them.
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
    required = _codes(list(required) + [0, CODES - 1], "required codes")
    chosen |= {int(code) for code in required}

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


@dataclass
class Candidate:
    """A table with its predicted RMS at 27 C and its worst across the fit's uncertainty."""
    table:     TrimTable
    rms_deg:   float
    worst_deg: float


def worst_rms(errors, codes, slopes, interpolation):
    """Worst predicted RMS (deg) of a table across the fit's uncertainty.

    Every argument holds one value per state, state 0 first: the
    predicted error (deg), the code, the phase slope in the table's
    direction (deg/code) and the interpolation error (deg). A state may
    take these from its own curve. The curve is slid by SHIFT_CODES and
    stretched by STRETCH about STRETCH_CENTRE, to first order and in all
    four sign combinations, and the interpolation errors of each state
    and of state 0 are added in quadrature.
    """
    errors, codes, slopes, interpolation = (_array(values, name) for values, name in
                                            ((errors, "errors"), (codes, "codes"),
                                             (slopes, "slopes"), (interpolation, "interpolation errors")))
    if not errors.size == codes.size == slopes.size == interpolation.size or errors.size < 2:
        raise MeasurementError("errors, codes, slopes and interpolation errors must be given "
                               "for the same two or more states")
    if np.any(interpolation < 0):
        raise MeasurementError("interpolation errors must not be negative")

    return float(_worst_rms(errors, codes, slopes, interpolation)[0])


_SLIDES = np.array([(shift, stretch) for shift in (SHIFT_CODES, -SHIFT_CODES)
                    for stretch in (STRETCH, -STRETCH)])


def _worst_rms(errors, codes, slopes, interpolation):
    """worst_rms() on arrays already checked, of one table or of each row of [table, state]."""
    errors, codes, slopes, interpolation = (np.atleast_2d(np.asarray(values, dtype=float))
                                            for values in (errors, codes, slopes, interpolation))

    # first-order change of each state's error, relative to state 0
    moved = slopes - slopes[:, :1]
    stretched = (codes - STRETCH_CENTRE) * slopes - (codes[:, :1] - STRETCH_CENTRE) * slopes[:, :1]
    slid = (errors[:, None, :] - _SLIDES[None, :, :1] * moved[:, None, :]
            - _SLIDES[None, :, 1:] * stretched[:, None, :])
    squares = np.max(np.mean(slid ** 2, axis=2), axis=1)

    unseen = interpolation ** 2 + interpolation[:, :1] ** 2
    unseen[:, 0] = 0.0
    return np.sqrt(squares + np.mean(unseen, axis=1))


def pick(candidates, near=NEAR_DEG):
    """The chosen Candidate, the same in any order of `candidates`.

    Among tables whose predicted 27 C RMS is within `near` of the best,
    the smallest worst RMS across the fit's uncertainty wins, then the
    smaller 27 C RMS, then the lower code of state 0 and the lower codes
    after it.
    """
    candidates = list(candidates)
    if not candidates or not all(isinstance(candidate, Candidate) for candidate in candidates):
        raise MeasurementError("candidates must be a non-empty list of Candidate")
    figures = np.array([[candidate.rms_deg, candidate.worst_deg] for candidate in candidates], float)
    if not np.all(np.isfinite(figures)):
        raise MeasurementError("non-finite figure among the candidates")
    if not (np.isfinite(near) and near >= 0):
        raise MeasurementError(f"window {near} deg must be finite and not negative")

    best = figures[:, 0].min()
    pool = [candidate for candidate in candidates if candidate.rms_deg <= best + near + TIE_DEG]
    return min(pool, key=lambda candidate: (round(candidate.worst_deg / TIE_DEG),
                                            round(candidate.rms_deg / TIE_DEG),
                                            candidate.table.codes))


def _fitted_span(fitted):
    """Codes of the fitted span, their phases, the direction and the interpolation error."""
    if not callable(fitted) or not hasattr(fitted, "x"):
        raise MeasurementError("fitted must be the curve returned by fit()")
    low, high = int(np.ceil(fitted.x[0])), int(np.floor(fitted.x[-1]))
    codes = np.arange(low, high + 1)
    if codes.size < 3:
        raise MeasurementError(f"fitted span {low}..{high} holds fewer than three codes")
    predicted = fitted(codes.astype(float))
    direction = _direction(predicted, "fitted phases")
    measured = np.asarray(fitted.x, dtype=float)
    chord = np.interp(codes, measured, fitted(measured))
    return codes, predicted, direction, INTERPOLATION_SHARE * np.abs(predicted - chord)


def candidates(fitted, states=STATES, step=STEP_DEG):
    """One Candidate for each code of the fitted span taken as state 0.

    Each other state takes the code nearest its target on the fitted
    curve.
    """
    if int(states) < 2 or not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"{states} states of {step} deg cannot be chosen")
    states = int(states)

    codes, predicted, direction, interpolation = _fitted_span(fitted)
    slopes = direction * np.gradient(predicted)
    targets = np.arange(states) * step

    # every code as state 0 at once: [start, state, code]
    relative = direction * (predicted[None, :] - predicted[:, None])
    error = relative[:, None, :] - targets[None, :, None]
    picks = np.argmin(np.abs(error), axis=2)
    errors = np.take_along_axis(error, picks[:, :, None], axis=2)[:, :, 0]
    rms = np.sqrt(np.mean(errors ** 2, axis=1))
    worst = _worst_rms(errors, codes[picks], slopes[picks], interpolation[picks])
    goals = tuple(float(target) for target in targets)
    return [Candidate(table=TrimTable(codes=tuple(int(code) for code in codes[row]),
                                      direction=direction, targets_deg=goals),
                      rms_deg=float(value), worst_deg=float(bound))
            for row, value, bound in zip(picks, rms, worst)]


def choose(fitted, states=STATES, step=STEP_DEG, near=NEAR_DEG):
    """State 0 and the codes of the states, chosen by pick() from candidates().

    Returns (TrimTable, predicted RMS error at 27 C in deg).
    """
    chosen = pick(candidates(fitted, states, step), near)
    return chosen.table, chosen.rms_deg


def _by_code(phases, codes):
    """{code: phase} from phases at all 64 codes, or at the listed codes."""
    phases = _array(phases, "phases")
    if codes is None:
        if phases.size != CODES:
            raise MeasurementError(f"{phases.size} phases given, {CODES} are needed")
        codes = np.arange(CODES)
    else:
        codes = _codes(codes, "phase codes")
        if codes.size != phases.size:
            raise MeasurementError(f"{codes.size} codes but {phases.size} phases")
        if np.unique(codes).size != codes.size:
            raise MeasurementError("duplicate phase codes")
    return dict(zip(codes.tolist(), phases.tolist()))


def state_errors(table, phases, codes=None):
    """Error (deg) of each of the table's states against measured phases.

    `phases` holds all 64 codes, or the codes listed in `codes`, which
    must hold every code of the table. Errors are wrapped, so the phases
    may be wrapped too.
    """
    if not isinstance(table, TrimTable) or len(table.codes) != len(table.targets_deg):
        raise MeasurementError("table must be the TrimTable of choose()")
    lookup = _by_code(phases, codes)
    wanted = _codes(table.codes, "table codes").tolist()
    missing = sorted(set(wanted) - set(lookup))
    if missing:
        raise MeasurementError(f"no phase at the table's codes {missing}")

    return _errors(np.array([lookup[code] for code in wanted]), table)


def _errors(picked, table):
    # each state against state 0, wrapped, so wrapped phases serve too
    relative = table.direction * (picked - picked[0])
    return _wrap(relative - np.asarray(table.targets_deg))


def rms_error(table, phases, codes=None):
    """RMS error (deg) of the table's states against measured phases."""
    return float(np.sqrt(np.mean(state_errors(table, phases, codes) ** 2)))


# ----------------------------------------------------------------------
# Sixteen states over both arcs of the chain
# ----------------------------------------------------------------------

CHAIN_STATES   = 16
MIN_STEP_CODES = 3


@dataclass
class ChainTable:
    """Code and bit state of each state, and the direction of phase with code."""
    codes:       tuple
    bits:        tuple
    direction:   int
    targets_deg: tuple

    @property
    def entries(self):
        return tuple(zip(self.bits, self.codes))


def _steps(step_codes, step_deg):
    codes = _codes(step_codes, "step codes")
    steps = _array(step_deg, "measured steps")
    if codes.size != steps.size:
        raise MeasurementError(f"{codes.size} step codes but {steps.size} steps")
    if np.unique(codes).size < MIN_STEP_CODES:
        raise MeasurementError(f"the bit step is measured at {np.unique(codes).size} codes, "
                               f"at least {MIN_STEP_CODES} distinct ones are needed")
    if np.any(steps < 0) or np.any(steps >= 360):
        raise MeasurementError("measured steps must lie in [0, 360) deg")
    order = np.argsort(codes)
    return codes[order], steps[order]


def _inside(phase, start, end):
    return (phase - start) % 360.0 <= (end - start) + 1e-9


def chain_candidates(fitted, step_codes, step_deg, states=CHAIN_STATES, step=STEP_DEG):
    """One Candidate for each code and bit state taken as state 0.

    The curve with F180 = 1 is the fitted curve plus the bit step,
    interpolated between the codes where it was measured. Each other
    state takes the code and bit nearest its target. A table with a
    state outside both arcs is not offered.
    """
    codes, clear, direction, interpolation = _fitted_span(fitted)
    step_codes, step_deg = _steps(step_codes, step_deg)
    set_ = clear + np.interp(codes, step_codes, step_deg)
    arcs = [(clear.min(), clear.max()), (set_.min(), set_.max())]

    phases = np.concatenate([clear, set_])
    every_code = np.concatenate([codes, codes])
    bits = np.repeat([0, 1], codes.size)
    slopes = np.concatenate([direction * np.gradient(clear), direction * np.gradient(set_)])
    interpolation = np.tile(interpolation, 2)
    targets = np.arange(int(states)) * step

    # starts whose every target lies on one of the arcs
    wanted = phases[:, None] + direction * targets[None, :]
    inside = np.zeros(wanted.shape, dtype=bool)
    for span in arcs:
        inside |= _inside(wanted, *span)
    starts = np.flatnonzero(inside.all(axis=1))

    # every such start at once: [start, state, entry]
    error = _wrap(direction * (phases[None, None, :] - phases[starts, None, None]) - targets[None, :, None])
    picks = np.argmin(np.abs(error), axis=2)
    errors = np.take_along_axis(error, picks[:, :, None], axis=2)[:, :, 0]
    rms = np.sqrt(np.mean(errors ** 2, axis=1))
    worst = _worst_rms(errors, every_code[picks], slopes[picks], interpolation[picks])
    goals = tuple(float(target) for target in targets)
    offered = [Candidate(table=ChainTable(codes=tuple(int(code) for code in every_code[row]),
                                          bits=tuple(int(bit) for bit in bits[row]),
                                          direction=direction, targets_deg=goals),
                         rms_deg=float(value), worst_deg=float(bound))
               for row, value, bound in zip(picks, rms, worst)]
    if not offered:
        raise MeasurementError(f"a bit step of {step_deg.min():.1f} to {step_deg.max():.1f} deg "
                               f"leaves one of the {int(states)} states outside both arcs "
                               f"({np.ptp(clear):.1f} deg each) whatever state 0 is")
    return offered


def choose_chain(fitted, step_codes, step_deg, near=NEAR_DEG):
    """Sixteen-state table chosen by pick() from chain_candidates().

    Returns (ChainTable, predicted RMS error at 27 C in deg).
    """
    chosen = pick(chain_candidates(fitted, step_codes, step_deg), near)
    return chosen.table, chosen.rms_deg


def chain_errors(table, measured):
    """Error (deg) of each state of a ChainTable against {(bit, code): phase}."""
    if not isinstance(table, ChainTable) or len(table.codes) != len(table.targets_deg):
        raise MeasurementError("table must be the ChainTable of choose_chain()")
    if not hasattr(measured, "get"):
        raise MeasurementError("measured phases must map (bit, code) to a phase")
    missing = sorted(set(table.entries) - set(measured))
    if missing:
        raise MeasurementError(f"no phase at the table's entries (bit, code) {missing}")
    return _errors(_array([measured[entry] for entry in table.entries], "measured phases"), table)
