# ----------------------------------------------------------------------
# test_carrier.py   tests of the carrier phase over plateaus
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arrsteer import MeasurementError
from arrsteer.carrier import cover, plateau_phase, read_wrdata, steer

ROOT     = Path(__file__).resolve().parents[1]
F0       = 2.45e9
PERIOD   = 1 / F0
PLATEAU  = 8e-9
GATE_ON  = 3e-9
WINDOW   = (5.5e-9, 7.9e-9)
FIGURE   = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------
# Synthetic func transient
# ----------------------------------------------------------------------

def time_grid(end, seed=7):
    """Non-uniform steps between T/60 and T/15, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 60, PERIOD / 15, int(end / (PERIOD / 60)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= end]


def transient(phases_deg, amplitudes=None, sign=1.0, seed=7):
    """Gated carrier, one plateau per phase, with the windows to measure."""
    count = len(phases_deg)
    if amplitudes is None:
        amplitudes = np.linspace(0.5, 0.2, count)
    t = time_grid(count * PLATEAU, seed)
    plateau = np.minimum((t // PLATEAU).astype(int), count - 1)
    local = t - plateau * PLATEAU

    # carrier gated on with a 0.5 ns raised-cosine edge late in each plateau
    rise = np.clip((local - GATE_ON) / 0.5e-9, 0, 1)
    gate = 0.5 - 0.5 * np.cos(np.pi * rise)

    omega = 2 * np.pi * F0
    ref = gate * np.cos(omega * t)
    phase = np.radians(np.asarray(phases_deg, float))[plateau]
    out = sign * gate * np.asarray(amplitudes, float)[plateau] * np.cos(omega * t + phase)
    windows = [(k * PLATEAU + WINDOW[0], k * PLATEAU + WINDOW[1]) for k in range(count)]
    return t, ref, out, windows


def wrap(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


def measured(phases_deg, **options):
    t, ref, out, windows = transient(phases_deg, **options)
    return [plateau_phase(t, ref, out, t0, t1) for t0, t1 in windows]


# ----------------------------------------------------------------------
# One plateau
# ----------------------------------------------------------------------

@pytest.mark.parametrize("phase", [-40.0, 40.0, 170.0, -135.0])
def test_plateau_phase_known_answer(phase):
    result = measured([phase] * 5)
    for plateau in result:
        assert wrap(plateau.phase_deg - phase) == pytest.approx(0, abs=0.1)
        assert plateau.spread_deg < 0.2
        assert plateau.periods == 5
    assert [plateau.ratio for plateau in result] == pytest.approx(np.linspace(0.5, 0.2, 5), rel=1e-3)


def test_inverted_carrier_reads_180_deg_away():
    plain = measured([30.0] * 5)
    inverted = measured([30.0] * 5, sign=-1.0)
    for a, b in zip(plain, inverted):
        assert wrap(b.phase_deg - a.phase_deg - 180) == pytest.approx(0, abs=0.1)
    assert inverted[0].phase_deg == pytest.approx(-150.0, abs=0.1)


def test_window_with_too_few_periods_is_refused():
    t, ref, out, windows = transient([0.0] * 5)
    t0 = windows[0][1] - 4.5 * PERIOD
    with pytest.raises(MeasurementError, match="whole periods"):
        plateau_phase(t, ref, out, t0, windows[0][1])


def test_flat_output_is_refused():
    t, ref, out, windows = transient([0.0] * 5)
    with pytest.raises(MeasurementError, match="output carrier is flat"):
        plateau_phase(t, ref, np.zeros_like(out), *windows[0])


def test_unsettled_plateau_is_refused():
    t, ref, out, windows = transient([0.0] * 5)

    # output phase still sliding by 20 deg across the window
    t0, t1 = windows[1]
    drift = np.radians(20.0) * np.clip((t - t0) / (t1 - t0), 0, 1)
    sliding = 0.3 * np.cos(2 * np.pi * F0 * t + drift)
    with pytest.raises(MeasurementError, match="not settled"):
        plateau_phase(t, ref, sliding, t0, t1)


def test_window_outside_the_data_is_refused():
    t, ref, out, windows = transient([0.0] * 5)
    with pytest.raises(MeasurementError, match="outside"):
        plateau_phase(t, ref, out, t[-1] - 1e-9, t[-1] + 1e-9)


# ----------------------------------------------------------------------
# Steering
# ----------------------------------------------------------------------

@pytest.mark.parametrize("total", [255.0, 105.0])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("count", [5, 7])
def test_steer_stepped_carrier(total, direction, count):
    # start at 120 deg so the steps cross the +-180 deg seam
    phases = 120.0 + direction * total * np.linspace(0, 1, count) ** 1.3
    result = steer(measured(list(phases)))
    assert result == pytest.approx(total, abs=0.3)


def test_end_to_end_alone_is_refused():
    # 255 deg seen across its two ends alone reads as 105 deg
    with pytest.raises(MeasurementError, match="at least 5"):
        steer([0.0, 255.0])
    assert steer([0.0, 63.75, 127.5, 191.25, 255.0]) == pytest.approx(255.0)


def test_steer_of_inverted_carrier_is_unchanged():
    phases = list(-60.0 + 255.0 * np.linspace(0, 1, 6))
    assert steer(measured(phases, sign=-1.0)) == pytest.approx(255.0, abs=0.3)


@pytest.mark.parametrize("phases", [[0, 10, 20, 30], [0, 10, "x", 30, 40], [0, 10, np.nan, 30, 40],
                                    [[0, 10], [20, 30], [40, 50]]])
def test_steer_refuses_bad_phases(phases):
    with pytest.raises(MeasurementError):
        steer(phases)


def test_sparse_window_is_refused():
    # the synthetic steps give 15 to 60 points per period, about 24 on average
    t, ref, out, windows = transient([0.0] * 5)
    plateau = plateau_phase(t, ref, out, *windows[0], min_density=15)
    assert 15 < plateau.density < 40
    with pytest.raises(MeasurementError, match="time points per period"):
        plateau_phase(t, ref, out, *windows[0], min_density=60)
    with pytest.raises(MeasurementError, match="time points per period"):
        plateau_phase(t[::4], ref[::4], out[::4], *windows[0], min_density=15)


# ----------------------------------------------------------------------
# Both bit states
# ----------------------------------------------------------------------

def arcs(span, step, count=7, start=-100.0):
    clear = start - span * np.linspace(0, 1, count)
    return measured(list(clear)), measured(list(clear + step))


@pytest.mark.parametrize("span, step, covered", [(100.0, 180.0, 200.0), (100.0, 90.0, 190.0),
                                                 (100.0, 60.0, 160.0), (255.0, 181.0, 360.0),
                                                 (150.0, 179.0, 300.0)])
def test_cover_known_answer(span, step, covered):
    clear, set_ = arcs(span, step)
    assert cover(clear, set_) == pytest.approx(covered, abs=0.3)
    assert cover(set_, clear) == pytest.approx(covered, abs=0.3)


def test_cover_across_the_seam():
    # both arcs start near +180 deg, so each crosses the wrap of the phase
    clear, set_ = arcs(240.0, 60.0, start=170.0)
    assert cover(clear, set_) == pytest.approx(300.0, abs=0.3)
    clear, set_ = arcs(100.0, 180.0, start=170.0)
    assert cover(clear, set_) == pytest.approx(200.0, abs=0.3)


@pytest.mark.parametrize("clear, set_", [([0, 10, 20, 30, 40], [180, 190, 200, 210]),
                                         ([0, 10, 20, 30], [180, 190, 200, 210]),
                                         ([0, 10, 20, 30, 40], [180, 190, "x", 210, 220]),
                                         ([0, 10, 20, 30, 40], [[180, 190], [200, 210]])])
def test_cover_refuses_bad_phases(clear, set_):
    with pytest.raises(MeasurementError):
        cover(clear, set_)


# ----------------------------------------------------------------------
# File and command line
# ----------------------------------------------------------------------

def write_wrdata(path, t, ref, out, names=True):
    with open(path, "w") as handle:
        if names:
            handle.write(" time            v(ref)          v(out)\n")
        for row in zip(t, ref, out):
            handle.write(" ".join(f"{value: .8e}" for value in row) + " \n")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "arrsteer.carrier", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("names", [True, False])
def test_read_wrdata_round_trip(tmp_path, names):
    t, ref, out, _ = transient([0.0] * 5)
    write_wrdata(tmp_path / "func.txt", t, ref, out, names)
    time, ref_read, out_read = read_wrdata(tmp_path / "func.txt")
    assert time == pytest.approx(t, rel=1e-7)
    assert np.max(np.abs(out_read - out)) < 1e-8


@pytest.mark.parametrize("damage", ["missing", "empty", "word", "columns"])
def test_bad_file_is_refused(tmp_path, damage):
    path = tmp_path / "func.txt"
    t, ref, out, _ = transient([0.0] * 5)
    write_wrdata(path, t[:50], ref[:50], out[:50])
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "word":
        lines[20] = lines[20].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[20] = " ".join(lines[20].split()[:2])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_command_prints_steer(tmp_path):
    phases = list(10.0 - 255.0 * np.linspace(0, 1, 5))
    t, ref, out, windows = transient(phases)
    write_wrdata(tmp_path / "func.txt", t, ref, out)
    text = ",".join(f"{t0:.6e}:{t1:.6e}" for t0, t1 in windows)
    result = command(tmp_path / "func.txt", "--windows", text)
    assert result.returncode == 0, result.stderr

    figures = [FIGURE.match(line) for line in result.stdout.splitlines()]
    figures = [match for match in figures if match]
    assert [match.group(1) for match in figures] == ["steer_deg"]
    assert float(figures[0].group(2)) == pytest.approx(255.0, abs=0.3)
    assert len(result.stdout.splitlines()) == 6


def test_command_prints_steer_and_cover(tmp_path):
    clear = 10.0 - 250.0 * np.linspace(0, 1, 5)
    phases = [value for pair in zip(clear, clear + 180.0) for value in pair]
    t, ref, out, windows = transient(phases)
    write_wrdata(tmp_path / "func.txt", t, ref, out)
    text = ",".join(f"{t0:.6e}:{t1:.6e}" for t0, t1 in windows[0::2])
    bits = ",".join(f"{t0:.6e}:{t1:.6e}" for t0, t1 in windows[1::2])
    result = command(tmp_path / "func.txt", "--windows", text, "--bit-windows", bits,
                     "--min-density", 10)
    assert result.returncode == 0, result.stderr

    figures = dict(match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match)
    assert list(figures) == ["steer_deg", "cover_deg"]
    assert float(figures["steer_deg"]) == pytest.approx(250.0, abs=0.3)
    assert float(figures["cover_deg"]) == pytest.approx(360.0, abs=0.01)
    steps = [float(line.split()[4]) for line in result.stdout.splitlines() if line.startswith("# bit step")]
    assert steps == pytest.approx([180.0] * 5, abs=0.1)


def test_command_fails_on_unpaired_bit_windows(tmp_path):
    t, ref, out, windows = transient([0.0] * 12)
    write_wrdata(tmp_path / "func.txt", t, ref, out)
    text = ",".join(f"{t0:.6e}:{t1:.6e}" for t0, t1 in windows[0::2])
    bits = ",".join(f"{t0:.6e}:{t1:.6e}" for t0, t1 in windows[1:10:2])
    result = command(tmp_path / "func.txt", "--windows", text, "--bit-windows", bits)
    assert result.returncode != 0
    assert "every code needs both" in result.stderr
    assert not FIGURE.search(result.stdout)


def test_command_fails_on_a_coarse_transient(tmp_path):
    t, ref, out, windows = transient([0.0] * 5)
    write_wrdata(tmp_path / "func.txt", t, ref, out)
    text = ",".join(f"{t0:.6e}:{t1:.6e}" for t0, t1 in windows)
    result = command(tmp_path / "func.txt", "--windows", text, "--min-density", 100)
    assert result.returncode != 0
    assert "time points per period" in result.stderr


def test_command_fails_on_a_missing_file(tmp_path):
    result = command(tmp_path / "func.txt", "--windows", "1e-9:3e-9")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not FIGURE.search(result.stdout)


def test_command_fails_on_a_garbled_window(tmp_path):
    t, ref, out, _ = transient([0.0] * 5)
    write_wrdata(tmp_path / "func.txt", t, ref, out)
    result = command(tmp_path / "func.txt", "--windows", "1e-9-3e-9")
    assert result.returncode != 0
    assert "t0:t1" in result.stderr
