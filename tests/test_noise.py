# ----------------------------------------------------------------------
# test_noise.py   tests of the phase noise estimate
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from arrsteer.noise import (control_section, phase_noise_dbc, read_spectra,
                            resistor_ratio, worst)

CASES    = Path(__file__).resolve().parent / "cases" / "noise"
SPECTRA  = CASES / "spectra_two_codes.dat"
RESISTOR = CASES / "resistor_tt.dat"
OFFSETS  = (1e4, 1e5, 1e6)


def spectrum(*values):
    return np.array(OFFSETS), np.array(values, dtype=float)


def write_lines(folder, lines):
    path = folder / "spectra.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines():
    return SPECTRA.read_text().splitlines()


# ----------------------------------------------------------------------
# dBc/Hz
# ----------------------------------------------------------------------

def test_known_answer():
    # S_phi 2e-12 rad^2/Hz is 1e-12 per sideband, so -120 dBc/Hz
    assert phase_noise_dbc(2e-12) == pytest.approx(-120.0, abs=1e-9)


def test_doubling_moves_by_three_db():
    step = phase_noise_dbc(4e-12) - phase_noise_dbc(2e-12)
    assert step == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert step == pytest.approx(3.01, abs=0.005)


def test_array_input():
    values = phase_noise_dbc([2e-12, 2e-14])
    assert np.allclose(values, [-120.0, -140.0])


def test_negative_psd_refused():
    with pytest.raises(ValueError):
        phase_noise_dbc(-1e-12)


# ----------------------------------------------------------------------
# worst code
# ----------------------------------------------------------------------

def test_worst_code_either_order():
    quiet = spectrum(9e-12, 1e-12, 1e-13)
    loud  = spectrum(1e-12, 4e-12, 1e-13)
    for spectra in ({3: quiet, 40: loud}, {3: loud, 40: quiet}):
        code, figures = worst(spectra)
        expected = 40 if spectra[40] is loud else 3
        assert code == expected
        assert figures[1e5] == pytest.approx(10 * math.log10(2e-12))
        assert figures[1e4] == pytest.approx(10 * math.log10(0.5e-12))
        assert set(figures) == set(OFFSETS)


def test_worst_from_file():
    code, figures = worst(read_spectra(SPECTRA, codes=[5, 42]))
    assert code == 42
    assert figures[1e6] == pytest.approx(10 * math.log10(2.5e-13))


# ----------------------------------------------------------------------
# control section
# ----------------------------------------------------------------------

def code_block(text, code):
    start = text.index(f"*==== code {code} ")
    end = text.index("*====", start + 1)
    return text[start:end]


def test_control_two_codes():
    gains = {"A1": [0.5, -1.25], "A2": [0.25, 2.0], "B1": [0.125, 3.0],
             "B2": [0.0625, 4.0], "VRET": [-0.75, 5.5]}
    text = control_section([5, 42], gains, 6, 1.8)
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"

    # state 6 is CEN 110
    assert "alter vcen2 dc = 1.8" in lines
    assert "alter vcen1 dc = 1.8" in lines
    assert "alter vcen0 dc = 0" in lines

    # 5 is 000101, 42 is 101010, D5 first
    five = code_block(text, 5)
    levels = ["0", "0", "0", "1.8", "0", "1.8"]
    for bit, level in zip(range(5, -1, -1), levels):
        assert f"alter vd{bit} dc = {level}\n" in five
    forty_two = code_block(text, 42)
    levels = ["1.8", "0", "1.8", "0", "1.8", "0"]
    for bit, level in zip(range(5, -1, -1), levels):
        assert f"alter vd{bit} dc = {level}\n" in forty_two

    for block, index in ((five, 0), (forty_two, 1)):
        for net, source in (("A1", "vga1"), ("A2", "vga2"), ("B1", "vgb1"),
                            ("B2", "vgb2"), ("VRET", "vgret")):
            value = float(block.split(f"alter {source} dc = ")[1].split()[0])
            assert value == gains[net][index]
        assert "noise v(nphi) vrefl dec 1 10k 1meg" in block
        assert "destroy all" in block
        assert "quit 1" in block
        assert "wrdata noise_spectra.dat frequency sphi" in block
        assert "let code = 0*frequency + " + str([5, 42][index]) in block

    assert "noise_resistor.dat" in text


def test_control_scales_with_supply():
    gains = {net: [1.0] for net in ("A1", "A2", "B1", "B2", "VRET")}
    text = control_section([63], gains, 0, 1.62)
    assert "alter vd5 dc = 1.62" in text
    assert "alter vcen2 dc = 0" in text


@pytest.mark.parametrize("codes, gains", [
    ([5, 42], {"A1": [1.0], "A2": [1.0, 1.0], "B1": [1.0, 1.0], "B2": [1.0, 1.0], "VRET": [1.0, 1.0]}),
    ([5], {"A1": [1.0], "A2": [1.0], "B1": [1.0], "B2": [1.0]}),
    ([64], {net: [1.0] for net in ("A1", "A2", "B1", "B2", "VRET")}),
    ([5], {"A1": [float("nan")], "A2": [1.0], "B1": [1.0], "B2": [1.0], "VRET": [1.0]}),
])
def test_control_refuses_bad_input(codes, gains):
    with pytest.raises(ValueError):
        control_section(codes, gains, 3, 1.8)


# ----------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------

def test_read_good_file():
    spectra = read_spectra(SPECTRA, codes=[5, 42])
    assert sorted(spectra) == [5, 42]
    frequencies, s_phi = spectra[42]
    assert np.allclose(frequencies, OFFSETS)
    assert np.allclose(s_phi, [3e-12, 2.5e-12, 5e-13])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_spectra(tmp_path / "absent.dat", codes=[5])
    with pytest.raises(ValueError):
        resistor_ratio(tmp_path / "absent.dat")


def test_all_codes_expected_by_default():
    with pytest.raises(ValueError, match="codes"):
        read_spectra(SPECTRA)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:2] + lines[3:],                              # 1 MHz lost
    lambda lines: lines + [" 4.20000000e+01  1.00000000e+05  1e-12"],  # repeat
    lambda lines: [lines[0].replace("4.00000000e-12", "abc")] + lines[1:],
    lambda lines: [lines[0].replace("4.00000000e-12", "-4e-12")] + lines[1:],
    lambda lines: [lines[0] + " 7"] + lines[1:],
    lambda lines: [lines[0].replace("1.00000000e+04", "2.00000000e+04")] + lines[1:],
    lambda lines: [lines[0].replace("5.00000000e+00", "5.5")] + lines[1:],
    lambda lines: lines[:3],                                          # code 42 lost
    lambda lines: [],
])
def test_bad_spectra(tmp_path, edit):
    path = write_lines(tmp_path, edit(good_lines()))
    with pytest.raises(ValueError):
        read_spectra(path, codes=[5, 42])


def test_resistor_ratio():
    assert resistor_ratio(RESISTOR) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("drop", [0, 1, 3])
def test_resistor_file_incomplete(tmp_path, drop):
    lines = RESISTOR.read_text().splitlines()
    path = tmp_path / "resistor.dat"
    path.write_text("\n".join(lines[:drop] + lines[drop + 1:]) + "\n")
    with pytest.raises(ValueError):
        resistor_ratio(path)
