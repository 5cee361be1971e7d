# ----------------------------------------------------------------------
# test_sparams.py   tests of the S-parameter figures
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from arrsteer import MeasurementError
from arrsteer.sparams import figures, load

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "sp_pi"
BAND    = np.linspace(2.40e9, 2.50e9, 11)
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------
# Builders
# ----------------------------------------------------------------------

def network(frequency, s21, s11, s12=0.01, s22=0.9):
    """Two-port with S21 and S11 as given; S12 and S22 differ so a swap shows."""
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = s21
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def sweep(loss_db, phase_deg, return_db, frequency=BAND):
    """Networks over codes; arguments are [code] or [code, frequency] arrays."""
    codes = len(loss_db)
    shape = (codes, len(frequency))
    loss = np.broadcast_to(np.asarray(loss_db, float).reshape(codes, -1), shape)
    phase = np.broadcast_to(np.asarray(phase_deg, float).reshape(codes, -1), shape)
    match = np.broadcast_to(np.asarray(return_db, float).reshape(codes, -1), shape)
    s21 = 10 ** (-loss / 20) * np.exp(1j * np.radians(phase))
    s11 = 10 ** (-match / 20) * np.exp(1j * 0.3)
    return [network(frequency, s21[k], s11[k]) for k in range(codes)]


def write(folder, networks, codes=None):
    codes = range(len(networks)) if codes is None else codes
    paths = []
    for code, item in zip(codes, networks):
        item.write_touchstone(filename=f"sp_{code:02d}", dir=str(folder))
        paths.append(folder / f"sp_{code:02d}.s2p")
    return paths


def pi_network(c1):
    """Shunt c1, series 3 nH + 10 ohm, shunt 0.5 pF, as in the ngspice case."""
    w = 2 * np.pi * BAND
    s = np.zeros((len(BAND), 2, 2), complex)
    for i, omega in enumerate(w):
        shunt1 = np.array([[1, 0], [1j * omega * c1, 1]])
        series = np.array([[1, 10 + 1j * omega * 3e-9], [0, 1]])
        shunt2 = np.array([[1, 0], [1j * omega * 0.5e-12, 1]])
        a, b, c, d = (shunt1 @ series @ shunt2).ravel()
        denominator = a + b / 50 + c * 50 + d
        s[i] = [[(a + b / 50 - c * 50 - d) / denominator, 2 * (a * d - b * c) / denominator],
                [2 / denominator, (-a + b / 50 - c * 50 + d) / denominator]]
    return s


# ----------------------------------------------------------------------
# Real ngspice files
# ----------------------------------------------------------------------

def test_ngspice_files_match_the_circuit():
    networks = load(CASES)
    assert [code for code, _ in networks] == [0, 63]

    for (code, item), c1 in zip(networks, (0.8e-12, 1.6e-12)):
        assert np.allclose(item.f, BAND)
        assert np.allclose(item.s, pi_network(c1), atol=2e-6)

    expected = [pi_network(c1) for c1 in (0.8e-12, 1.6e-12)]
    s21 = np.array([s[:, 1, 0] for s in expected])
    s11 = np.array([s[:, 0, 0] for s in expected])
    loss = -20 * np.log10(np.abs(s21))
    match = -20 * np.log10(np.abs(s11))
    phase = np.degrees(np.angle(s21))

    result = figures(networks)
    assert result.range_deg == pytest.approx(np.min(np.abs(phase[1] - phase[0])), abs=1e-3)
    assert result.il_max_db == pytest.approx(loss.max(), abs=1e-4)
    assert result.il_pp_db == pytest.approx(np.max(np.abs(loss[1] - loss[0])), abs=1e-4)
    assert result.rl_min_db == pytest.approx(match.min(), abs=1e-4)


# ----------------------------------------------------------------------
# Known figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1, -1])
def test_known_figures(direction):
    codes = np.arange(64)
    ramp = codes / 63 if direction > 0 else 1 - codes / 63

    # phase from 50 deg through 180 to 305 deg, so a wrapped range would read 360
    phase = 50 + direction * 255 * codes / 63
    networks = sweep(3 + 2 * ramp, phase, 20 - 8 * ramp)
    result = figures(networks)

    assert result.range_deg == pytest.approx(255.0, abs=1e-6)
    assert result.il_max_db == pytest.approx(5.0, abs=1e-9)
    assert result.il_pp_db == pytest.approx(2.0, abs=1e-9)
    assert result.rl_min_db == pytest.approx(12.0, abs=1e-9)


def test_half_magnitude_reads_six_db():
    networks = sweep([20 * np.log10(2), 0.0], [0.0, 90.0], [20 * np.log10(2), 40.0])
    result = figures(networks)
    assert result.il_max_db == pytest.approx(6.0206, abs=1e-4)
    assert result.rl_min_db == pytest.approx(6.0206, abs=1e-4)
    assert result.range_deg == pytest.approx(90.0, abs=1e-9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_over_frequency_in_both_orders(worst_first):
    # per-frequency figures rise or fall across the band
    slope = np.linspace(0, 1, BAND.size)
    if worst_first:
        slope = slope[::-1]
    span = 250 + 10 * (1 - slope)
    loss_top = 5 + slope
    match_low = 14 - 2 * slope

    # six codes, so each step along the codes is well under 180 deg
    steps = np.linspace(0, 1, 6)[:, None]
    phase = steps * span
    loss = np.vstack([np.full((5, BAND.size), 2.0), loss_top])
    match = np.vstack([np.full((5, BAND.size), 30.0), match_low])
    result = figures(sweep(loss, phase, match))

    assert result.range_deg == pytest.approx(250.0, abs=1e-6)
    assert result.il_max_db == pytest.approx(6.0, abs=1e-9)
    assert result.il_pp_db == pytest.approx(4.0, abs=1e-9)
    assert result.rl_min_db == pytest.approx(12.0, abs=1e-9)
    edge = 0 if worst_first else -1
    assert result.il_max_per_f[edge] == pytest.approx(6.0)


def test_band_edges_are_inclusive_and_outside_is_ignored():
    frequency = np.linspace(2.39e9, 2.51e9, 13)
    loss = np.full((2, 13), 3.0)
    loss[1, 1] = 6.5      # 2.40 GHz, in band
    loss[1, 0] = 9.0      # 2.39 GHz, out of band
    loss[1, 12] = 9.0     # 2.51 GHz, out of band
    phase = np.array([np.zeros(13), np.full(13, 100.0)])
    result = figures(sweep(loss, phase, np.full((2, 13), 20.0), frequency))
    assert result.il_max_db == pytest.approx(6.5)
    assert result.frequency_hz.size == 11

    loss[1, 1] = 3.0
    loss[1, 11] = 6.5     # 2.50 GHz, in band
    result = figures(sweep(loss, phase, np.full((2, 13), 20.0), frequency))
    assert result.il_max_db == pytest.approx(6.5)


def test_band_without_frequency_is_refused():
    networks = sweep([3.0, 4.0], [0.0, 90.0], [20.0, 20.0])
    with pytest.raises(MeasurementError, match="no frequency"):
        figures(networks, fmin=2.6e9, fmax=2.7e9)


# ----------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------

def test_files_are_taken_in_code_order(tmp_path):
    networks = sweep([3.0, 4.0, 5.0], [0.0, 10.0, 20.0], [20.0, 20.0, 20.0])
    paths = write(tmp_path, networks, codes=[10, 2, 7])
    loaded = load([paths[0], paths[2], paths[1]])
    assert [code for code, _ in loaded] == [2, 7, 10]
    loss = [-20 * np.log10(abs(item.s[0, 1, 0])) for _, item in loaded]
    assert loss == pytest.approx([4.0, 5.0, 3.0])
    assert [code for code, _ in load(tmp_path)] == [2, 7, 10]


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        load([CASES / "sp_00.s2p", tmp_path / "sp_05.s2p"])


def test_single_code_is_refused():
    with pytest.raises(MeasurementError, match="at least two"):
        load([CASES / "sp_00.s2p"])


@pytest.mark.parametrize("damage", ["text", "short_row", "truncated", "nan", "no_option_line"])
def test_garbled_file_is_refused(tmp_path, damage):
    text = (CASES / "sp_00.s2p").read_text()
    lines = text.splitlines()
    if damage == "text":
        text = "this is not a Touchstone file\n"
    elif damage == "short_row":
        text = "\n".join(lines[:8] + [" ".join(lines[8].split()[:7])] + lines[9:]) + "\n"
    elif damage == "truncated":
        text = text[:len(text) // 2]
    elif damage == "nan":
        text = text.replace("1.425220e-01", "nan", 1)
    else:
        text = "\n".join(line for line in lines if not line.startswith("#")) + "\n"
    (tmp_path / "sp_01.s2p").write_text(text)
    with pytest.raises(MeasurementError):
        load([CASES / "sp_00.s2p", tmp_path / "sp_01.s2p"])


def test_one_port_is_refused(tmp_path):
    single = skrf.Network(frequency=skrf.Frequency.from_f(BAND, unit="hz"),
                          s=np.full((BAND.size, 1, 1), 0.2 + 0j), z0=50)
    single.write_touchstone(filename="sp_01", dir=str(tmp_path))
    with pytest.raises(MeasurementError, match="two-port"):
        load([CASES / "sp_00.s2p", tmp_path / "sp_01.s1p"])


def test_differing_grids_are_refused(tmp_path):
    first = sweep([3.0], [0.0], [20.0])[0]
    second = sweep([3.0], [0.0], [20.0], frequency=BAND + 1e6)[0]
    paths = write(tmp_path, [first, second])
    with pytest.raises(MeasurementError, match="frequency grid"):
        load(paths)


def test_empty_folder_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no sp_NN"):
        load(tmp_path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "arrsteer.sparams", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_the_four_figures(tmp_path):
    codes = np.arange(8)
    write(tmp_path, sweep(3 + codes / 7, 40 * codes, 15 - codes / 7))
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr

    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    assert list(printed) == ["range_deg", "il_max_db", "il_pp_db", "rl_min_db"]
    assert printed["range_deg"] == pytest.approx(280.0, abs=1e-3)
    assert printed["il_max_db"] == pytest.approx(4.0, abs=1e-3)
    assert printed["il_pp_db"] == pytest.approx(1.0, abs=1e-3)
    assert printed["rl_min_db"] == pytest.approx(14.0, abs=1e-3)
    assert len(result.stdout.splitlines()) > 4


def test_command_fails_on_a_missing_file(tmp_path):
    result = command(CASES / "sp_00.s2p", tmp_path / "sp_09.s2p")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not FIGURE.search(result.stdout)
