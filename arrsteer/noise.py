# ----------------------------------------------------------------------
# noise.py   phase noise estimate from control-voltage noise
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from arrsteer import MeasurementError

NETS          = ("A1", "A2", "B1", "B2", "VRET")
GAIN_SOURCES  = {"A1": "vga1", "A2": "vga2", "B1": "vgb1", "B2": "vgb2", "VRET": "vgret"}
OFFSETS_HZ    = (1e4, 1e5, 1e6)
WORST_AT_HZ   = 1e5
CODE_BITS     = 6
BOLTZMANN     = 1.380649e-23
ZERO_CELSIUS  = 273.15
FREQ_RTOL     = 1e-6
SPECTRA_FILE  = "noise_spectra.dat"
RESISTOR_FILE = "noise_resistor.dat"
NOISE_SWEEP   = "dec 1 10k 1meg"
NOISE_INPUT   = "vrefl"


# ----------------------------------------------------------------------
# control section
# ----------------------------------------------------------------------

def _bits(value, count):
    """Bits of value, most significant first."""
    return [(value >> shift) & 1 for shift in range(count - 1, -1, -1)]


def _failure_check(what):
    # A failed analysis leaves no plot behind, so the current plot is
    # still the const plot that `destroy all` left.
    return ["strcmp missing $curplot const",
            "if $missing = 0",
            f"  echo \"error: {what} failed\"",
            "  quit 1",
            "end"]


def control_section(codes, gains, state, vdd):
    """ngspice control section for the noise deck.

    codes are DAC codes, gains a dict of net name to a sequence of
    rad/V (one per code), state the centring state 0..7, vdd the logic
    high in volts.
    """
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no codes given")
    for code in codes:
        if not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"code {code} out of range")
    if not 0 <= int(state) < 8:
        raise ValueError(f"centring state {state} out of range")
    missing = [net for net in NETS if net not in gains]
    if missing:
        raise ValueError(f"no gains for {', '.join(missing)}")
    table = {net: [float(value) for value in gains[net]] for net in NETS}
    for net, values in table.items():
        if len(values) != len(codes):
            raise ValueError(f"{len(values)} gains for {net}, {len(codes)} codes")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"gain for {net} is not finite")
    high = float(vdd)

    lines = [".control",
             "set num_threads=1",
             "set sqrnoise",
             "set wr_singlescale",
             "unset appendwrite",
             ""]

    lines.append(f"*==== centring state {int(state)} " + "=" * 40)
    for bit, level in zip((2, 1, 0), _bits(int(state), 3)):
        lines.append(f"alter vcen{bit} dc = {high * level:.6g}")
    lines.append("")

    for index, code in enumerate(codes):
        lines.append(f"*==== code {code} " + "=" * 50)
        for bit, level in zip(range(CODE_BITS - 1, -1, -1), _bits(code, CODE_BITS)):
            lines.append(f"alter vd{bit} dc = {high * level:.6g}")
        for net in NETS:
            lines.append(f"alter {GAIN_SOURCES[net]} dc = {table[net][index]:.9e}")
        lines.append("destroy all")
        lines.append(f"noise v(nphi) {NOISE_INPUT} {NOISE_SWEEP}")
        lines += _failure_check(f"noise at code {code}")
        lines += ["setplot noise1",
                  f"let code = 0*frequency + {code}",
                  "let sphi = onoise_spectrum",
                  "setscale code",
                  f"wrdata {SPECTRA_FILE} frequency sphi",
                  "set appendwrite",
                  "destroy all",
                  ""]

    lines.append("*==== poly resistor check " + "=" * 42)
    lines += ["destroy all",
              "op"]
    lines += _failure_check("op of the resistor check")
    lines += ["let resistance = v(rcopy)/(-i(vrcopy))",
              "let celsius = v(ntemp_check)",
              f"echo \"resistance_ohm $&resistance\" > {RESISTOR_FILE}",
              f"echo \"temperature_c $&celsius\" >> {RESISTOR_FILE}",
              "destroy all",
              f"noise v(rnoise) vrcopy {NOISE_SWEEP}"]
    lines += _failure_check("noise of the resistor check")
    lines += ["setplot noise1",
              "let psd = onoise_spectrum",
              "set appendwrite",
              f"wrdata {RESISTOR_FILE} psd",
              "destroy all",
              "unset appendwrite",
              ".endc"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------

def _numbers(line, count, path, number):
    fields = line.split()
    if len(fields) != count:
        raise MeasurementError(f"{path}:{number}: expected {count} fields, got {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}:{number}: value not finite")
    return values


def _data_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            yield number, line


def _offset_index(frequency):
    for index, offset in enumerate(OFFSETS_HZ):
        if abs(frequency - offset) <= FREQ_RTOL * offset:
            return index
    return None


def read_spectra(path, codes=range(2 ** CODE_BITS)):
    """Phase noise per code: code -> (freqs in Hz, S_phi in rad^2/Hz).

    Every code must hold exactly the three offsets, and every one of
    codes (all 64 unless given) must be present.
    """
    points = {}
    for number, line in _data_lines(path):
        code, frequency, density = _numbers(line, 3, path, number)
        if code != int(code) or not 0 <= code < 2 ** CODE_BITS:
            raise MeasurementError(f"{path}:{number}: bad code {code}")
        index = _offset_index(frequency)
        if index is None:
            raise MeasurementError(f"{path}:{number}: unexpected frequency {frequency}")
        if density < 0:
            raise MeasurementError(f"{path}:{number}: negative PSD {density}")
        values = points.setdefault(int(code), [None] * len(OFFSETS_HZ))
        if values[index] is not None:
            raise MeasurementError(f"{path}:{number}: code {int(code)} repeats {frequency:g} Hz")
        values[index] = density

    if not points:
        raise MeasurementError(f"{path}: no data")
    for code, values in points.items():
        if None in values:
            raise MeasurementError(f"{path}: code {code} lacks an offset")
    absent = sorted(set(int(code) for code in codes) - set(points))
    if absent:
        raise MeasurementError(f"{path}: no result for codes {absent}")

    frequencies = np.array(OFFSETS_HZ)
    return {code: (frequencies.copy(), np.array(values)) for code, values in sorted(points.items())}


def resistor_ratio(path):
    """Output noise of the lone poly resistor over 4kTR, mean over offsets."""
    keys = {}
    densities = [None] * len(OFFSETS_HZ)
    for number, line in _data_lines(path):
        fields = line.split()
        if fields and fields[0] in ("resistance_ohm", "temperature_c"):
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: expected a name and a value")
            try:
                keys[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            continue
        frequency, density = _numbers(line, 2, path, number)
        index = _offset_index(frequency)
        if index is None:
            raise MeasurementError(f"{path}:{number}: unexpected frequency {frequency}")
        if density < 0:
            raise MeasurementError(f"{path}:{number}: negative PSD {density}")
        densities[index] = density

    for key in ("resistance_ohm", "temperature_c"):
        if key not in keys:
            raise MeasurementError(f"{path}: no {key}")
    if None in densities:
        raise MeasurementError(f"{path}: an offset is missing")
    resistance = keys["resistance_ohm"]
    kelvin = keys["temperature_c"] + ZERO_CELSIUS
    if resistance <= 0 or kelvin <= 0:
        raise MeasurementError(f"{path}: resistance or temperature not positive")
    thermal = 4 * BOLTZMANN * kelvin * resistance
    return float(np.mean(np.array(densities) / thermal))


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def phase_noise_dbc(s_phi):
    """Single-sideband phase noise L = S_phi / 2 in dBc/Hz, small angle."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(s_phi < 0):
        raise ValueError("negative phase noise PSD")
    with np.errstate(divide="ignore"):
        result = 10 * np.log10(s_phi / 2)
    return float(result) if result.ndim == 0 else result


def worst(spectra):
    """Code with the highest phase noise at 100 kHz and its three figures."""
    if not spectra:
        raise ValueError("no spectra")
    best_code = None
    best_value = -math.inf
    for code in sorted(spectra):
        frequencies, s_phi = spectra[code]
        index = _offset_index_array(frequencies, WORST_AT_HZ)
        if s_phi[index] > best_value or best_code is None:
            best_code, best_value = code, s_phi[index]
    frequencies, s_phi = spectra[best_code]
    figures = {}
    for offset in OFFSETS_HZ:
        figures[offset] = phase_noise_dbc(s_phi[_offset_index_array(frequencies, offset)])
    return best_code, figures


def _offset_index_array(frequencies, offset):
    matches = np.flatnonzero(np.abs(np.asarray(frequencies) - offset) <= FREQ_RTOL * offset)
    if matches.size != 1:
        raise ValueError(f"no single point at {offset:g} Hz")
    return int(matches[0])
