# ----------------------------------------------------------------------
# chain.py   figures of the shifter and 180 deg bit chain
# ----------------------------------------------------------------------

import argparse
import re
from pathlib import Path

import numpy as np

from arrsteer import MeasurementError, report, run
from arrsteer.sparams import band_of, load, load_states, measurement
from arrsteer.trim import choose_state

FULL_DEG    = 360.0
CODES       = 64
BITS        = (0, 1)
SWEEP_FILE  = re.compile(r"^chain_s(\d+)_f([01])_(\d+)$")


def _complex(values, name):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled {name} ({error})") from error
    if array.size == 0:
        raise MeasurementError(f"no values in {name}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"non-finite value in {name}")
    if np.any(array == 0):
        raise MeasurementError(f"zero in {name}, its phase is undefined")
    return array


def _phases(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled {name} ({error})") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name} must be a flat list of two or more phases")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"non-finite value in {name}")
    return array


# ----------------------------------------------------------------------
# Step and arcs
# ----------------------------------------------------------------------

def step_deg(s21_set, s21_clear):
    """Bit step D (deg) in [0, 360), elementwise, from S21 with F180 = 1 and 0.

    Taken modulo 360 and not in [-180, 180), because a step near 180 deg
    sits at that wrap: 180.3 deg would read as -179.7 deg.
    """
    set_, clear = _complex(s21_set, "S21 with F180 = 1"), _complex(s21_clear, "S21 with F180 = 0")
    if set_.shape != clear.shape:
        raise MeasurementError(f"S21 with F180 = 1 has shape {set_.shape}, "
                               f"with F180 = 0 {clear.shape}")
    return np.degrees(np.angle(set_ / clear)) % FULL_DEG


def arc(phases):
    """Interval (start, end) in deg that a curve sweeps, unwrapped along its codes."""
    unwrapped = np.degrees(np.unwrap(np.radians(_phases(phases, "arc phases"))))
    return float(unwrapped.min()), float(unwrapped.max())


def covered_deg(arcs):
    """Measure (deg) of the union of arcs on the circle, 360 at most.

    Each arc is a flat list of phases in code order; it covers the
    interval it sweeps, whichever way it runs.
    """
    if isinstance(arcs, np.ndarray) and arcs.ndim == 1:
        raise MeasurementError("arcs must be a list of phase lists")
    try:
        arcs = list(arcs)
    except TypeError as error:
        raise MeasurementError("arcs must be a list of phase lists") from error
    if not arcs:
        raise MeasurementError("no arcs given")

    pieces = []
    for phases in arcs:
        start, end = arc(phases)
        span = end - start
        if span >= FULL_DEG:
            return FULL_DEG
        start %= FULL_DEG
        end = start + span
        if end > FULL_DEG:
            pieces += [(start, FULL_DEG), (0.0, end - FULL_DEG)]
        else:
            pieces.append((start, end))

    pieces.sort()
    total, low, high = 0.0, *pieces[0]
    for start, end in pieces[1:]:
        if start > high:
            total += high - low
            low, high = start, end
        else:
            high = max(high, end)
    return min(FULL_DEG, total + high - low)


def overlap_deg(arc_clear, arc_set):
    """Smaller of the two seams' overlaps (deg) of two arcs; negative for a gap.

    For arcs of range R and a step D at every code this is
    min(R - D, R + D - 360), with D in [0, 360). The order of the two
    arcs does not matter.
    """
    first, second = arc(arc_clear), arc(arc_set)

    def seam(end, start):
        return (end - start + 180.0) % FULL_DEG - 180.0

    return float(min(seam(first[1], second[0]), seam(second[1], first[0])))


# ----------------------------------------------------------------------
# Chain figures
# ----------------------------------------------------------------------

def figures(clear, set_, fmin=2.40e9, fmax=2.50e9):
    """Coverage, step, loss and match of the chain, worst over the band.

    `clear` and `set_` are the load() outputs of the 64 codes with F180
    = 0 and 1, on one frequency grid and with the same codes.
    """
    if [code for code, _ in clear] != [code for code, _ in set_]:
        raise MeasurementError("the two bit states hold different codes")
    band = band_of([network for _, network in clear + set_], fmin, fmax)

    # arrays indexed [code, frequency]
    s21 = [np.array([network.s[band, 1, 0] for _, network in state]) for state in (clear, set_)]
    s11 = [np.array([network.s[band, 0, 0] for _, network in state]) for state in (clear, set_)]
    step = step_deg(s21[1], s21[0])
    phases = [np.degrees(np.angle(values)) for values in s21]
    loss = -20 * np.log10(np.abs(_complex(np.concatenate(s21), "S21")))
    match = -20 * np.log10(np.abs(_complex(np.concatenate(s11), "S11")))

    columns = range(int(band.sum()))
    covered = [covered_deg([phases[0][:, column], phases[1][:, column]]) for column in columns]
    overlap = [overlap_deg(phases[0][:, column], phases[1][:, column]) for column in columns]
    return {"range_deg": float(min(covered)),
            "overlap_deg": float(min(overlap)),
            "delta_min_deg": float(step.min()),
            "delta_max_deg": float(step.max()),
            "il_max_db": float(loss.max()),
            "il_pp_db": float(np.ptp(loss, axis=0).max()),
            "rl_min_db": float(match.min())}


def load_sweep(folder):
    """The chosen state's sweep of the chain deck, {bit: [(code, Network), ...]}."""
    folder = Path(folder)
    grouped = {}
    for path in sorted(folder.glob("chain_*.s2p")):
        match = SWEEP_FILE.match(path.stem)
        if match is None:
            raise MeasurementError(f"{path}: name is not chain_sSTATE_fBIT_CODE.s2p")
        grouped.setdefault((int(match.group(1)), int(match.group(2))), []).append(path)
    if not grouped:
        raise MeasurementError(f"{folder}: no chain_sSTATE_fBIT_CODE.s2p files")
    states = {state for state, _ in grouped}
    if len(states) != 1:
        raise MeasurementError(f"{folder}: sweeps in centring states {sorted(states)}, one expected")
    state = states.pop()
    sweep = {}
    for bit in BITS:
        if (state, bit) not in grouped:
            raise MeasurementError(f"{folder}: no sweep with F180 = {bit}")
        sweep[bit] = load(grouped[(state, bit)])
        if len(sweep[bit]) != CODES:
            raise MeasurementError(f"{folder}: {len(sweep[bit])} codes with F180 = {bit}, "
                                   f"{CODES} are needed")
    return state, sweep


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrsteer.chain",
                                     description="figures of the chain bench")
    parser.add_argument("folder", help="run folder of the chain bench")
    arguments = parser.parse_args(argv)

    measured = load_states(arguments.folder, "meas")
    chosen, _ = choose_state({key: measurement(value) for key, value in measured.items()})
    state, sweep = load_sweep(arguments.folder)
    if state != chosen:
        raise MeasurementError(f"the sweep is in state {state}, the trim chooses {chosen}")
    report({"state": state, **figures(sweep[0], sweep[1])})


if __name__ == "__main__":
    run(main)
