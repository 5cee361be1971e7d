# ----------------------------------------------------------------------
# carrier.py   carrier phase over the code plateaus
# ----------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from arrsteer import MeasurementError, report, run
from arrsteer.chain import covered_deg

CARRIER_HZ        = 2.45e9
SAMPLES_PER_CYCLE = 64
MIN_PERIODS       = 5
MIN_PLATEAUS      = 5
SETTLED_DEG       = 3.0
FLAT_RATIO        = 1e-4


@dataclass
class Plateau:
    """Phase of the output against the reference over one window."""
    phase_deg:     float
    spread_deg:    float
    periods:       int
    ratio:         float
    period_phases: np.ndarray
    density:       float = 0.0


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_wrdata(path):
    """Time, v(ref) and v(out) from an ngspice wrdata file (single scale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    lines = path.read_text(errors="replace").splitlines()
    rows = [line.split() for line in lines if line.strip()]
    if rows and rows[0] and not _numeric(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data rows")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled wrdata file ({error})") from error
    if data.ndim != 2 or data.shape[1] != 3:
        raise MeasurementError(f"{path}: expected 3 columns (time, v(ref), v(out)) in every row")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, data[:, 1], data[:, 2]


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------
# Phase of one plateau
# ----------------------------------------------------------------------

def plateau_phase(t, ref, out, t0, t1, f0=CARRIER_HZ, settled_deg=SETTLED_DEG, min_density=0.0):
    """Phase of `out` against `ref` in the window t0..t1, period by period.

    Returns a Plateau with the circular mean, the spread (max - min) across
    whole periods, the output-to-reference amplitude ratio and the
    simulator's own time points per period in the periods read.
    """
    try:
        t, ref, out = (np.asarray(values, dtype=float) for values in (t, ref, out))
        t0, t1, f0 = float(t0), float(t1), float(f0)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled samples or window ({error})") from error
    if t.ndim != 1 or t.shape != ref.shape or t.shape != out.shape:
        raise MeasurementError("time, reference and output must be 1-D and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(ref)) and np.all(np.isfinite(out))):
        raise MeasurementError("non-finite samples")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"carrier frequency {f0} is not a positive number")
    if not t1 > t0:
        raise MeasurementError(f"window {t0:g}..{t1:g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(f"window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")

    period = 1.0 / f0
    periods = int(np.floor((t1 - t0) / period + 1e-9))
    if periods < MIN_PERIODS:
        raise MeasurementError(f"window {t0:g}..{t1:g} s holds {periods} whole periods, "
                               f"at least {MIN_PERIODS} are needed")

    # uniform grid over the last whole periods of the window
    start = t1 - periods * period
    grid = start + (np.arange(periods * SAMPLES_PER_CYCLE) + 0.5) * period / SAMPLES_PER_CYCLE

    # ngspice repeats time points at breakpoints, and the spline needs them unique
    keep = (t >= start - 4 * period) & (t <= t1 + 4 * period)
    time, index = np.unique(t[keep], return_index=True)
    if time.size < 4:
        raise MeasurementError(f"too few samples in window {t0:g}..{t1:g} s")

    # The trapezoidal steps themselves shift the carrier phase, by about
    # 4 deg at 27 points per period, so a window stepped coarser than the
    # bench asks for is refused rather than read.
    density = np.count_nonzero((time >= start) & (time <= t1)) / periods
    if density < min_density:
        raise MeasurementError(f"window {t0:g}..{t1:g} s has {density:.1f} time points per period, "
                               f"at least {min_density:g} are needed")
    ref_grid = CubicSpline(time, ref[keep][index])(grid)
    out_grid = CubicSpline(time, out[keep][index])(grid)

    # I/Q against cos and sin at f0, one value per period
    rotor = np.exp(-2j * np.pi * f0 * grid)
    ref_iq = (ref_grid * rotor).reshape(periods, -1).mean(axis=1)
    out_iq = (out_grid * rotor).reshape(periods, -1).mean(axis=1)

    ref_amplitude = np.abs(ref_iq).min()
    if ref_amplitude <= 1e-12 * max(1.0, np.abs(ref).max()):
        raise MeasurementError(f"reference carrier is flat in window {t0:g}..{t1:g} s")
    ratio = float(np.abs(out_iq).mean() / np.abs(ref_iq).mean())
    if np.abs(out_iq).min() < FLAT_RATIO * np.abs(ref_iq).mean():
        raise MeasurementError(f"output carrier is flat in window {t0:g}..{t1:g} s "
                               f"(amplitude ratio {ratio:.2e})")

    relative = out_iq * np.conj(ref_iq)
    period_phases = np.degrees(np.angle(relative))
    mean = float(np.degrees(np.angle(np.sum(relative / np.abs(relative)))))
    deviation = _wrap(period_phases - mean)
    spread = float(deviation.max() - deviation.min())
    if spread > settled_deg:
        raise MeasurementError(f"window {t0:g}..{t1:g} s has not settled: periods disagree by "
                               f"{spread:.2f} deg (limit {settled_deg:g} deg)")

    return Plateau(phase_deg=mean, spread_deg=spread, periods=periods, ratio=ratio,
                   period_phases=period_phases, density=float(density))


# ----------------------------------------------------------------------
# Steering over the plateaus
# ----------------------------------------------------------------------

def steer(phases):
    """Total phase change from the first plateau to the last, as a magnitude.

    Each step between successive plateaus is taken as the one under 180 deg.
    """
    phases = [item.phase_deg if isinstance(item, Plateau) else item for item in phases]
    try:
        values = np.asarray(phases, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled plateau phases ({error})") from error
    if values.ndim != 1:
        raise MeasurementError("plateau phases must be a flat list")
    if values.size < MIN_PLATEAUS:
        raise MeasurementError(f"{values.size} plateaus given, at least {MIN_PLATEAUS} are "
                               f"needed to unwrap the steering")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite plateau phase")

    steps = _wrap(np.diff(values))
    return float(abs(steps.sum()))


def cover(clear, set_):
    """Phase covered on the circle by the arcs of both bit states (deg).

    Each arc comes from its own plateaus, in code order, because the step
    between the two bit states is near 180 deg and cannot be unwrapped.
    """
    arcs = []
    for name, phases in (("F180 = 0", clear), ("F180 = 1", set_)):
        phases = [item.phase_deg if isinstance(item, Plateau) else item for item in phases]
        try:
            values = np.asarray(phases, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"garbled plateau phases with {name} ({error})") from error
        if values.ndim != 1 or values.size < MIN_PLATEAUS:
            raise MeasurementError(f"at least {MIN_PLATEAUS} plateau phases with {name} are needed")
        arcs.append(values)
    if arcs[0].size != arcs[1].size:
        raise MeasurementError(f"{arcs[0].size} plateaus with F180 = 0 and {arcs[1].size} "
                               f"with F180 = 1; every code needs both")
    return covered_deg(arcs)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def parse_windows(text):
    """Windows from `t0:t1,t0:t1,...` in seconds."""
    windows = []
    for item in text.split(","):
        parts = item.split(":")
        try:
            if len(parts) != 2:
                raise ValueError(item)
            windows.append((float(parts[0]), float(parts[1])))
        except ValueError as error:
            raise MeasurementError(f"window '{item}' is not of the form t0:t1") from error
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrsteer.carrier",
                                     description="carrier steering of the func bench")
    parser.add_argument("file", help="wrdata file with time, v(ref), v(out)")
    parser.add_argument("--windows", required=True, help="t0:t1,t0:t1,... in seconds")
    parser.add_argument("--bit-windows", help="t0:t1,... with F180 = 1, one per code; adds cover_deg")
    parser.add_argument("--min-density", type=float, default=0.0,
                        help="time points per carrier period that every window must hold")
    parser.add_argument("--f0", type=float, default=CARRIER_HZ)
    arguments = parser.parse_args(argv)

    windows = parse_windows(arguments.windows)
    bit_windows = parse_windows(arguments.bit_windows) if arguments.bit_windows else []
    time, ref, out = read_wrdata(arguments.file)

    def read(spans):
        return [plateau_phase(time, ref, out, t0, t1, arguments.f0, min_density=arguments.min_density)
                for t0, t1 in spans]

    plateaus = read(windows)
    bit_plateaus = read(bit_windows)
    figures = {"steer_deg": steer(plateaus)}
    if bit_windows:
        figures["cover_deg"] = cover(plateaus, bit_plateaus)

    for label, spans, items in (("plateau", windows, plateaus), ("bit set", bit_windows, bit_plateaus)):
        for number, ((t0, t1), plateau) in enumerate(zip(spans, items)):
            print(f"# {label} {number:2d}  {t0 * 1e9:9.3f} .. {t1 * 1e9:9.3f} ns  "
                  f"phase {plateau.phase_deg:8.2f} deg  spread {plateau.spread_deg:5.2f} deg  "
                  f"gain {plateau.ratio:6.4f}  periods {plateau.periods}  "
                  f"points/period {plateau.density:5.1f}")
    for number, (clear, set_) in enumerate(zip(plateaus, bit_plateaus)):
        print(f"# bit step {number:2d}  {(set_.phase_deg - clear.phase_deg) % 360.0:7.2f} deg")
    report(figures)


if __name__ == "__main__":
    run(main)
