# ----------------------------------------------------------------------
# sparams.py   S-parameter figures of the phase shifter
# ----------------------------------------------------------------------

import argparse
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from arrsteer import MeasurementError, report, run
from arrsteer.trim import choose_state

REFERENCE_OHM = 50.0
CODE_PATTERN  = re.compile(r"(\d+)$")
STATE_PATTERN = re.compile(r"^(sp|meas)_s(\d+)_(\d+)$")


@dataclass
class Figures:
    """Band figures, worst over frequency, and their per-frequency values."""
    range_deg:       float
    il_max_db:       float
    il_pp_db:        float
    rl_min_db:       float
    frequency_hz:    np.ndarray
    range_per_f:     np.ndarray
    il_max_per_f:    np.ndarray
    il_pp_per_f:     np.ndarray
    rl_min_per_f:    np.ndarray

    def summary(self):
        return {"range_deg": self.range_deg, "il_max_db": self.il_max_db,
                "il_pp_db": self.il_pp_db, "rl_min_db": self.rl_min_db}


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _expand(paths):
    if isinstance(paths, (str, Path)):
        paths = [paths]
    files = []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("sp_*.s2p"))
            if not found:
                raise MeasurementError(f"{path}: no sp_NN.s2p files in the folder")
            files.extend(found)
        elif path.is_file():
            files.append(path)
        else:
            raise MeasurementError(f"{path}: file not found")
    return files


def _code(path):
    match = CODE_PATTERN.search(path.stem)
    if match is None:
        raise MeasurementError(f"{path}: no code number at the end of the file name")
    return int(match.group(1))


def _read(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text(errors="replace")

    # skrf takes GHz when the option line is missing, so the grid would be
    # silently wrong by 1e9
    if not any(line.lstrip().startswith("#") for line in text.splitlines()):
        raise MeasurementError(f"{path}: no Touchstone option line")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port data, a two-port is needed")
    if network.f.size == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.f)):
        raise MeasurementError(f"{path}: non-finite S-parameters or frequencies")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies not strictly increasing")
    if not np.allclose(network.z0, REFERENCE_OHM):
        raise MeasurementError(f"{path}: reference impedance is not {REFERENCE_OHM:g} ohm")
    return network


def load(paths):
    """Networks of the `sp` bench in code order.

    `paths` is a file, a folder holding sp_NN.s2p files, or a list of
    either. Returns a list of (code, skrf.Network) sorted by code.
    """
    files = _expand(paths)
    coded = sorted((_code(path), path) for path in files)

    codes = [code for code, _ in coded]
    if len(set(codes)) != len(codes):
        raise MeasurementError(f"duplicate codes among the files: {codes}")
    if len(coded) < 2:
        raise MeasurementError(f"{len(coded)} code(s) given, at least two are needed")

    networks = [(code, _read(path)) for code, path in coded]

    grid = networks[0][1].f
    for code, network in networks[1:]:
        if network.f.shape != grid.shape or not np.allclose(network.f, grid, rtol=1e-9, atol=0):
            raise MeasurementError(f"code {code}: frequency grid differs from code {networks[0][0]}")
    return networks


def load_states(folder, kind="sp"):
    """Networks of every centring state, {state: [(code, Network), ...]}.

    `kind` is "sp" for the corner's sweep (sp_sS_CODE.s2p) or "meas" for
    the tester's 27 C measurement (meas_sS_CODE.s2p).
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: folder not found")
    grouped = {}
    for path in sorted(folder.glob(f"{kind}_s*_*.s2p")):
        match = STATE_PATTERN.match(path.stem)
        if match is None or match.group(1) != kind:
            raise MeasurementError(f"{path}: name is not {kind}_sSTATE_CODE.s2p")
        grouped.setdefault(int(match.group(2)), []).append(path)
    if not grouped:
        raise MeasurementError(f"{folder}: no {kind}_sSTATE_CODE.s2p files")
    return {state: load(paths) for state, paths in sorted(grouped.items())}


def measurement(networks):
    """The trim's view of one state: frequency and [code, frequency] S21, S11."""
    grid = networks[0][1].f
    return {"codes": np.array([code for code, _ in networks]),
            "frequency_hz": grid,
            "s21": np.array([network.s[:, 1, 0] for _, network in networks]),
            "s11": np.array([network.s[:, 0, 0] for _, network in networks])}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def band_of(networks, fmin, fmax):
    """Mask of the common frequency grid of `networks` that lies in fmin..fmax."""
    frequency = networks[0].f
    for network in networks[1:]:
        if network.f.shape != frequency.shape or not np.allclose(network.f, frequency, rtol=1e-9, atol=0):
            raise MeasurementError("networks have differing frequency grids")

    # band edges inclusive, with a little slack for printed frequencies
    slack = 1e-9 * max(abs(fmin), abs(fmax))
    band = (frequency >= fmin - slack) & (frequency <= fmax + slack)
    if not np.any(band):
        raise MeasurementError(f"no frequency between {fmin:g} and {fmax:g} Hz")
    return band


def figures(networks, fmin=2.40e9, fmax=2.50e9):
    """Range, loss, loss spread and match over the band, worst over frequency.

    `networks` is the output of load(), or a plain list of networks in
    code order. Returns a Figures record.
    """
    networks = [item[1] if isinstance(item, tuple) else item for item in networks]
    if len(networks) < 2:
        raise MeasurementError(f"{len(networks)} code(s) given, at least two are needed")
    frequency = networks[0].f
    band = band_of(networks, fmin, fmax)

    # arrays indexed [code, frequency]
    s21 = np.array([network.s[band, 1, 0] for network in networks])
    s11 = np.array([network.s[band, 0, 0] for network in networks])
    if np.any(s21 == 0) or np.any(s11 == 0):
        raise MeasurementError("zero S21 or S11, loss is unbounded")

    phase = np.degrees(np.unwrap(np.angle(s21), axis=0))
    loss = -20 * np.log10(np.abs(s21))
    match = -20 * np.log10(np.abs(s11))

    range_per_f = phase.max(axis=0) - phase.min(axis=0)
    il_max_per_f = loss.max(axis=0)
    il_pp_per_f = loss.max(axis=0) - loss.min(axis=0)
    rl_min_per_f = match.min(axis=0)

    return Figures(
        range_deg=float(range_per_f.min()),
        il_max_db=float(il_max_per_f.max()),
        il_pp_db=float(il_pp_per_f.max()),
        rl_min_db=float(rl_min_per_f.min()),
        frequency_hz=frequency[band],
        range_per_f=range_per_f,
        il_max_per_f=il_max_per_f,
        il_pp_per_f=il_pp_per_f,
        rl_min_per_f=rl_min_per_f,
    )


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def s21_at(networks, frequency_hz=2.45e9):
    """S21 of each (code, Network) at one frequency point of the grid."""
    if not networks:
        raise MeasurementError("no networks given")
    frequency = networks[0][1].f
    column = int(np.argmin(np.abs(frequency - frequency_hz)))
    if abs(frequency[column] - frequency_hz) > 1e3:
        raise MeasurementError(f"no point at {frequency_hz / 1e9:g} GHz")
    return np.array([network.s[column, 1, 0] for _, network in networks])


def write_vector(path, name, values):
    """ngspice raw file of one real vector of whole numbers, for `load`."""
    values = [int(value) for value in values]
    if not values:
        raise MeasurementError(f"no values to write for {name}")
    rows = "".join(f" {index}\t{value}\n" for index, value in enumerate(values))
    Path(path).write_text(f"Title: {name}\nDate: -\nPlotname: trim\nFlags: real\n"
                          f"No. Variables: 1\nNo. Points: {len(values)}\nVariables:\n"
                          f"\t0\t{name}\tnotype\nValues:\n{rows}")


def write_state(path, state):
    """One-point ngspice raw file holding the chosen state, for `load`."""
    write_vector(path, "state", [state])


def _print_table(networks, result):
    print(f"# {len(networks)} codes, {networks[0][0]} to {networks[-1][0]}")
    print("# f_GHz     range_deg  il_max_db  il_pp_db  rl_min_db")
    for row in zip(result.frequency_hz, result.range_per_f, result.il_max_per_f,
                   result.il_pp_per_f, result.rl_min_per_f):
        print(f"# {row[0] / 1e9:8.4f}  {row[1]:9.2f}  {row[2]:9.3f}  {row[3]:8.3f}  {row[4]:9.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrsteer.sparams",
                                     description="S-parameter figures of the sp bench")
    parser.add_argument("paths", nargs="+",
                        help="run folder of the sp bench, or sp_NN.s2p files of one state")
    parser.add_argument("--fmin", type=float, default=2.40e9)
    parser.add_argument("--fmax", type=float, default=2.50e9)
    parser.add_argument("--choose", action="store_true",
                        help="only choose the centring state and write state.raw for ngspice")
    arguments = parser.parse_args(argv)

    # a run folder of the bench holds the tester's measurement in every
    # state and the corner's sweep in the state chosen from it
    folder = Path(arguments.paths[0])
    if arguments.choose or (len(arguments.paths) == 1 and folder.is_dir()
                            and any(folder.glob("meas_s*_*.s2p"))):
        if len(arguments.paths) != 1 or not folder.is_dir():
            raise MeasurementError("the state choice takes one run folder")
        measured = load_states(folder, "meas")
        state, scores = choose_state({key: measurement(value) for key, value in measured.items()})
        print("# state  edge_loss_27c_db  match_27c_db")
        for score in scores:
            mark = "  <- trim" if score.state == state else ""
            print(f"# {score.state:5d}  {score.edge_loss_db:16.3f}  {score.match_db:12.2f}{mark}")

        if arguments.choose:
            write_state(folder / "state.raw", state)
            print(f"state = {state}")
            return

        swept = load_states(folder, "sp")
        if state not in swept:
            raise MeasurementError(f"the trim chooses state {state}, but the sweep holds "
                                   f"states {sorted(swept)}")
        networks = swept[state]
        result = figures(networks, arguments.fmin, arguments.fmax)
        _print_table(networks, result)
        report({"state": state, **result.summary()})
        return

    networks = load(arguments.paths)
    result = figures(networks, arguments.fmin, arguments.fmax)
    _print_table(networks, result)
    report(result.summary())


if __name__ == "__main__":
    run(main)
