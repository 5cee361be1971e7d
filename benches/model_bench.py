#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py   model bench: blocks, fit, agreement, yields, chain, noise
# ----------------------------------------------------------------------
"""Command bench `model`: python3 benches/model_bench.py

Runs in $SIGNOFF_DIR at the corner that signoff sets. Every block bench
is simulated here through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing
is read from another bench's run.

python3 benches/model_bench.py --from RUN_FOLDER STATE TEMP VDD prints the
model's phase, loss and match at every code from a finished run folder
(build/signoff/arrsteer/spec/model/CORNER), without simulating.
"""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arrsteer import MeasurementError, report, run                       # noqa: E402
from arrsteer import model as m                                          # noqa: E402
from arrsteer import netlist, noise, oplog                               # noqa: E402
from arrsteer.sparams import load_states, s21_at                         # noqa: E402
from arrsteer.trim import read_codes                                     # noqa: E402

ROOT        = Path(__file__).resolve().parents[1]
SEEDS       = range(1, 21)
FINGERS     = 40
BLOCKS      = 20
DRAWS       = 200
SPEC_DRAWS  = 2000
YIELD_SEED  = 1
YIELD_LIMIT = 4.0
SPEC_LIMIT  = 6.0

# upper 95 % bound of a sigma taken from 20 samples, sqrt(19 / chi2(0.05, 19))
SPEC_SCALE  = 1.37
DROPPED     = ("Rest_", "Xdac", "Xbuf", "Xbias", "Cwire_vdac", "Cwire_vmid")
SPICEINIT   = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
INCLUDE     = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


# ----------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------

def deck_text(deck, header, netlist_path):
    """A bench deck as signoff would run it: the netlist's cells replace the deck's copies."""
    listed = set(netlist.subcircuits(Path(netlist_path).read_text()))
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist_path}"]
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            target = match.group(1)
            if target.startswith("cells/") and Path(target).stem.lower() in listed:
                continue
            if (ROOT / target).is_file():
                line = f".include {ROOT / target}"
        out.append(line)
    return "\n".join(out) + "\n"


REPLAY    = False
FALLBACKS = {}


def simulate(folder, name, text):
    """Run one deck in its own folder; returns the log's lines.

    With REPLAY set, a finished run's log is read back instead, so that
    the model can be queried from a run folder without simulating.
    """
    if REPLAY:
        log = folder / f"{name}.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: not found; is this a model bench run folder?")
        FALLBACKS[log] = oplog.count_file(log)
        return log.read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT), PYTHONPATH=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    fatal = [line for line in log.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if fatal:
        raise MeasurementError(f"{name}: {fatal[0].strip()}")
    FALLBACKS[folder / f"{name}.log"] = oplog.count_fallbacks(log, str(folder / f"{name}.log"))
    return log.splitlines()


def place(path, text):
    """Write a generated deck input; a replay reads the run as it stands."""
    if not REPLAY:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def mismatch_header(header, seed):
    text = Path(header).read_text()
    if "MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.MULTILINE):
        raise MeasurementError(f"{header}: no mismatch switch or seed line to set")
    text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)


# ----------------------------------------------------------------------
# Generated includes
# ----------------------------------------------------------------------

def fingers_include(kinds):
    lines = []
    for index, kind in enumerate(kinds):
        rf, gate = 2 * index + 1, 2 * index + 2
        lines += [f"Vp{rf} p{rf} 0 dc 0 ac 1 portnum {rf} z0 50",
                  f"Cp{rf} p{rf} rf{index} 1",
                  f"Lp{rf} rf{index} nsb 1",
                  f"Vp{gate} p{gate} 0 dc 0 ac 1 portnum {gate} z0 50",
                  f"Cp{gate} p{gate} g{index} 1",
                  f"Lp{gate} g{index} ng 1",
                  f"Xk{index} rf{index} g{index} rf{index} 0 {netlist.VARACTOR_MODEL} {' '.join(kind)}"]
    return "\n".join(lines) + "\n"


def mismatch_include(kind, block):
    lines = []
    for copy in range(1, FINGERS + 1):
        lines += [f"Vf{copy} rf{copy} 0 dc 0.45 ac 1",
                  f"Xf{copy} rf{copy} ng rf{copy} 0 {netlist.VARACTOR_MODEL} {' '.join(kind)}"]
    model, parameters = block
    for copy in range(1, BLOCKS + 1):
        lines += [f"Vm{copy} m{copy} 0 dc 0 ac 1",
                  f"Xm{copy} m{copy} 0 {model} {' '.join(parameters)}"]
    return "\n".join(lines) + "\n"


def echo_points(lines, tag, count):
    points = []
    for line in lines:
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise MeasurementError(f"garbled '{tag}' line: {line!r}")
            points.append(tuple(m._numbers(words[1:], f"'{tag}' line")))
    if not points:
        raise MeasurementError(f"no '{tag}' lines in the log")
    return points


# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

def varactor_block(folder, header, netlist_path, text):
    counted = netlist.varactors(text)
    kinds = list(counted)
    place(folder / "varactor" / "fingers.inc", fingers_include(kinds))
    lines = simulate(folder / "varactor", "varactor",
                     deck_text(ROOT / "benches/model/varactor.sp", header, netlist_path))
    points = echo_points(lines, "point", 3)
    table = m.read_varactor(folder / "varactor" / "varactor.dat", points, len(kinds))
    return m.Varactors(table, [counted[kind] for kind in kinds]), kinds, counted


def passive_block(folder, header, netlist_path, text):
    top = (ROOT / "cells/arrsteer.spice").read_text()
    include = netlist.without_varactors(text) + netlist.passive_top(top, m.PORTS[2:], DROPPED)
    place(folder / "passive" / "passive.inc", include)
    lines = simulate(folder / "passive", "passive",
                     deck_text(ROOT / "benches/model/passive.sp", header, netlist_path))
    points = echo_points(lines, "point", 4)
    return m.read_passive(folder / "passive" / "passive.dat", points)


def control_block(folder, header, netlist_path):
    lines = simulate(folder / "control", "control",
                     deck_text(ROOT / "benches/model/control.sp", header, netlist_path))
    points = m.read_control(lines)
    fits = {}
    for t in m.TEMPERATURES:
        for v in m.SUPPLIES:
            key = m._key(t, v)
            if key not in points or len(points[key]) != m.CODES:
                raise MeasurementError(f"control: not every code at {t} C, {v} V")
            fits[key] = m.fit_control(points[key])
    return fits, points


def mismatch_block(folder, header, netlist_path, text, kinds, counted, nominal_points, fits):
    conditions = [m._key(*m.NOMINAL)] + [m._key(*end) for end in m.ENDS]
    sample_codes = [0] + [1 << k for k in range(m.BITS)] + [m.CODES - 1]
    reference = {}
    for key in conditions:
        subset = {code: nominal_points[key][code] for code in sample_codes}
        reference[key] = m.fit_control(subset, kappa=fits[key].kappa).parameters()

    control = {key: {name: [] for name in m.CONTROL_KEYS} for key in conditions}
    for seed in SEEDS:
        seeded = folder / "mismatch" / f"seed_{seed}"
        place(seeded / "header.spice", mismatch_header(header, seed))
        lines = simulate(seeded, "control_mismatch",
                         deck_text(ROOT / "benches/model/control_mismatch.sp",
                                   seeded / "header.spice", netlist_path))
        points = m.read_control(lines)
        for key in conditions:
            if key not in points or sorted(points[key]) != sorted(sample_codes):
                raise MeasurementError(f"mismatch seed {seed}: codes missing at {key}")
            sample = m.fit_control(points[key], kappa=fits[key].kappa).parameters()
            for name in m.CONTROL_KEYS:
                control[key][name].append(sample[name] - reference[key][name])

    commonest = max(kinds, key=lambda kind: sum(counted[kind].values()))
    device = folder / "mismatch" / "varactor"
    place(device / "mismatch.inc", mismatch_include(commonest, netlist.dc_block(text)))
    place(device / "header.spice", mismatch_header(header, SEEDS[0]))
    lines = simulate(device, "varactor_mismatch",
                     deck_text(ROOT / "benches/model/varactor_mismatch.sp",
                               device / "header.spice", netlist_path))
    fingers = echo_points(lines, "finger", 3)
    blocks = echo_points(lines, "block", 2)
    copies = sorted({int(copy) for copy, _, _ in fingers})
    if len(copies) != FINGERS or len(blocks) != BLOCKS:
        raise MeasurementError(f"varactor mismatch: {len(copies)} fingers and {len(blocks)} DC blocks "
                               f"read, {FINGERS} and {BLOCKS} written")
    grid = sorted({vgs for _, vgs, _ in fingers})
    curves = np.full((len(copies), len(grid)), np.nan)
    for copy, vgs, capacitance in fingers:
        curves[copies.index(int(copy)), grid.index(vgs)] = capacitance
    if np.isnan(curves).any():
        raise MeasurementError("varactor mismatch: incomplete finger curves")
    shifts = m.finger_shifts(grid, curves)
    block_values = np.array([value for _, value in blocks])
    return m.Mismatch(control=control, finger_sigma_v=float(np.std(shifts, ddof=1)),
                      block_sigma_f=float(np.std(block_values, ddof=1))), shifts, block_values


def join_include(chain_text):
    """The chain's route load at the bit's input, from the chain cell's own line."""
    match = re.search(r"^Cwire_join\s+JOIN\s+VSS\s+(\S+)\s*$", chain_text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise MeasurementError("the chain cell has no Cwire_join JOIN VSS line")
    return f"Cjoin IN 0 {match.group(1)}\n"


def bit_block(folder, header, netlist_path):
    place(folder / "bit" / "join.inc", join_include((ROOT / "cells/arrsteer360.spice").read_text()))
    lines = simulate(folder / "bit", "bit", deck_text(ROOT / "benches/model/bit.sp", header, netlist_path))
    return m.read_bit(folder / "bit" / "bit.dat", echo_points(lines, "point", 3))


def entries_include(state, entries):
    words = " ".join(str(m.CODES * bit + code) for bit, code in sorted(set(entries)))
    return f".control\nset chosen = {int(state)}\nset entries = ( {words} )\n.endc\n"


def read_entries(path, lines):
    """S21 at 2.45 GHz of each simulated entry, {(bit, code): S21}."""
    entries = [entry for entry, in echo_points(lines, "entry", 1)]
    if any(entry != int(entry) or not 0 <= entry < 2 * m.CODES for entry in entries):
        raise MeasurementError(f"entries {entries}: each must be 64 x bit + code")
    entries = [int(entry) for entry in entries]
    blocks = m._wrdata_blocks(path, 1)
    if len(blocks) != len(entries):
        raise MeasurementError(f"{path}: {len(blocks)} blocks for {len(entries)} entries")
    result = {}
    for entry, (header, values) in zip(entries, blocks):
        if not np.isclose(values[0][0], m.CENTRE_HZ, rtol=1e-6):
            raise MeasurementError(f"{path}: entry {entry} at {values[0][0]} Hz")
        result[divmod(entry, m.CODES)] = complex(m._complex_columns(header, values, ["s_2_1"])[0, 0])
    return result


def chain_block(folder, header, netlist_path, chain, codes, state):
    """The model's sixteen-state table in `state` and the chain simulated at its entries."""
    _, table, _ = chain.trim(codes, state=state)
    place(folder / "chain16" / "entries.inc", entries_include(state, table.entries))
    lines = simulate(folder / "chain16", "chain16",
                     deck_text(ROOT / "benches/model/chain16.sp", header, netlist_path))
    simulated = read_entries(folder / "chain16" / "chain16.dat", lines)
    if sorted(simulated) != sorted(set(table.entries)):
        raise MeasurementError(f"chain16: entries {sorted(simulated)} simulated, the table holds "
                               f"{sorted(set(table.entries))}")
    return table, {entry: float(np.degrees(np.angle(value))) for entry, value in simulated.items()}


def path_block(folder, header, netlist_path):
    """The transistor path: the sp bench itself, run here."""
    simulate(folder / "path", "sp", deck_text(ROOT / "benches/sp.sp", header, netlist_path))
    swept = load_states(folder / "path", "sp")
    if len(swept) != 1:
        raise MeasurementError(f"path: {len(swept)} states swept, one expected")
    (state, networks), = swept.items()
    if [code for code, _ in networks] != list(range(m.CODES)):
        raise MeasurementError("path: not every code swept")
    s21 = s21_at(networks, m.CENTRE_HZ)
    return state, np.degrees(np.angle(s21)), -20 * np.log10(np.abs(s21))


def noise_block(folder, header, netlist_path, shifter, state, temp, vdd):
    codes = np.arange(m.CODES)
    gains = shifter.sensitivities(codes, state, temp, vdd)
    deck = deck_text(ROOT / "benches/model/noise.sp", header, netlist_path)
    deck = deck.rstrip().removesuffix(".end").rstrip() + "\n"
    deck += noise.control_section(codes, gains, state, vdd) + "\n.end\n"
    simulate(folder / "noise", "noise", deck)
    ratio = noise.resistor_ratio(folder / "noise" / noise.RESISTOR_FILE)
    if not 0.5 <= ratio <= 2.0:
        raise MeasurementError(f"noise: the poly resistor gives {ratio:.3f} of 4kTR, so its noise is missing")
    spectra = noise.read_spectra(folder / "noise" / noise.SPECTRA_FILE)
    return spectra, ratio, gains


# ----------------------------------------------------------------------
# Yield figures
# ----------------------------------------------------------------------

def share_within(worst, limit):
    """Share of draws whose worst-end RMS (deg) is at most `limit`."""
    try:
        worst = np.asarray(worst, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled worst-end RMS ({error})") from error
    if worst.ndim != 1 or worst.size == 0 or not np.all(np.isfinite(worst)):
        raise MeasurementError("worst-end RMS must be a non-empty list of finite numbers")
    return float(np.mean(worst <= limit))


def phase_difference(model, simulated, entries):
    """Model less simulation (deg), wrapped to [-180, 180), at each (bit, code) entry."""
    missing = [entry for entry in entries if entry not in model or entry not in simulated]
    if missing or not entries:
        raise MeasurementError(f"no model or simulated phase at the entries {missing}")
    try:
        pairs = np.array([[model[entry], simulated[entry]] for entry in entries], dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled phase ({error})") from error
    if not np.all(np.isfinite(pairs)):
        raise MeasurementError("non-finite phase")
    return (pairs[:, 0] - pairs[:, 1] + 180.0) % 360.0 - 180.0


def drift_sigma(control, name):
    """Largest sample sigma over the ends of a parameter's change from 27 C, 1.8 V.

    `control` is Mismatch.control. Returns (sigma, (T, VDD) of that end).
    """
    def samples(key):
        try:
            values = np.asarray(control[key][name], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"no usable '{name}' samples at {key}: {error}") from error
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"'{name}' at {key}: two or more finite samples needed")
        return values

    nominal = samples(m._key(*m.NOMINAL))
    largest = None
    for end in m.ENDS:
        values = samples(m._key(*end))
        if values.size != nominal.size:
            raise MeasurementError(f"'{name}': {values.size} samples at {end}, {nominal.size} at 27 C")
        sigma = float(np.std(values - nominal, ddof=1))
        if largest is None or sigma > largest[0]:
            largest = (sigma, end)
    return largest


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def build(folder, header, netlist_path):
    """The fitted model and its mismatch data from the block benches."""
    text = netlist_path.read_text()
    varactors, kinds, counted = varactor_block(folder, header, netlist_path, text)
    passive = passive_block(folder, header, netlist_path, text)
    fits, nominal_points = control_block(folder, header, netlist_path)
    mismatch, _, block_values = mismatch_block(folder, header, netlist_path, text, kinds,
                                               counted, nominal_points, fits)
    estimates = m.Estimates((ROOT / "cells/arrsteer.spice").read_text())
    return m.PhaseShifter(fits, varactors, passive, estimates, mismatch), block_values


def query(arguments):
    """model_bench.py --from RUN_FOLDER STATE TEMP VDD: the model's table."""
    global REPLAY
    if len(arguments) != 5:
        raise MeasurementError("usage: model_bench.py --from RUN_FOLDER STATE TEMP VDD")
    folder = Path(arguments[1])
    try:
        state, temp, vdd = int(arguments[2]), float(arguments[3]), float(arguments[4])
    except ValueError as error:
        raise MeasurementError(f"garbled state, temperature or supply: {error}") from error
    if not (folder / "cells.spice").is_file():
        raise MeasurementError(f"{folder}: no cells.spice; give a model bench run folder")
    REPLAY = True
    shifter, _ = build(folder, folder / "header.spice", folder / "cells.spice")
    codes = np.arange(m.CODES)
    s = shifter.s_parameters(codes, state, temp, vdd, frequencies=m.FREQUENCIES)
    print(f"# model, centring state {state}, {temp:g} C, {vdd:g} V, from {folder}")
    print("# code  phase_2.45GHz_deg  loss_2.40_dB  loss_2.45_dB  loss_2.50_dB  rl_worst_dB")
    for code in codes:
        loss = -20 * np.log10(np.abs(s[code, :, 1, 0]))
        match = -20 * np.log10(np.abs(s[code, :, 0, 0]))
        phase = np.degrees(np.angle(s[code, 1, 1, 0]))
        print(f"{code:6d}  {phase:17.2f}  {loss[0]:12.3f}  {loss[1]:12.3f}  {loss[2]:12.3f}  "
              f"{match.min():11.2f}")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    if sys.argv[1:2] == ["--from"]:
        query(sys.argv[1:])
        return
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"signoff's environment is incomplete: {error}") from error

    shifter, block_values = build(folder, header, netlist_path)
    fits, mismatch = shifter.control, shifter.mismatch

    # agreement with the transistors, in the state the tester chose
    state, path_phase, path_loss = path_block(folder, header, netlist_path)
    every = np.arange(m.CODES)
    model_phase = shifter.phase_deg(every, state, temp, vdd)
    model_loss = shifter.loss_db(every, state, temp, vdd)
    difference = (model_phase - path_phase + 180.0) % 360.0 - 180.0
    with open(folder / "model_phase.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "state", "path_deg", "model_deg", "model_loss_db"])
        for code in every:
            writer.writerow([code, state, f"{path_phase[code]:.4f}", f"{model_phase[code]:.4f}",
                             f"{model_loss[code]:.4f}"])

    # the product's trims on the model, nominal and in mismatch draws
    codes = read_codes(ROOT / "benches" / "trim_codes.inc")
    chain = m.Chain(shifter, bit_block(folder, header, netlist_path))
    counts = shifter.varactors.counts
    model_state, _, nominal_rms = shifter.trim(codes)
    _, _, nominal16_rms = chain.trim(codes)
    draws = mismatch.draws(DRAWS, np.random.default_rng(YIELD_SEED), counts)
    worst = shifter.worst_errors(codes, draws)
    worst16 = chain.worst_errors(codes, draws)
    np.savetxt(folder / "trim_yield_rms.txt", np.column_stack([worst, worst16]), fmt="%.4f",
               header="worst-end RMS error per draw, deg: eleven states, sixteen states")
    groups = {}
    for group in m.Mismatch.GROUPS:
        group_draws = mismatch.only(group).draws(DRAWS, np.random.default_rng(YIELD_SEED), counts)
        groups[f"trim_yield_{group}_only"] = share_within(shifter.worst_errors(codes, group_draws),
                                                          YIELD_LIMIT)

    # every one of the scaled draws must hold the specification
    scaled = mismatch.draws(SPEC_DRAWS, np.random.default_rng(YIELD_SEED), counts, SPEC_SCALE)
    worst_scaled = shifter.worst_errors(codes, scaled)
    worst16_scaled = chain.worst_errors(codes, scaled)
    np.savetxt(folder / "spec_yield_rms.txt", np.column_stack([worst_scaled, worst16_scaled]),
               fmt="%.4f", header=f"worst-end RMS error per draw at x{SPEC_SCALE} spread, deg: "
                                  "eleven states, sixteen states")

    # the sixteen trimmed states against the chain's transistors
    table16, chain_phase = chain_block(folder, header, netlist_path, chain, codes, state)
    difference16 = phase_difference(chain.phases(table16.entries, state, temp, vdd), chain_phase,
                                    table16.entries)

    # additive phase noise from control-voltage noise
    spectra, ratio, _ = noise_block(folder, header, netlist_path, shifter, state, temp, vdd)
    worst_code, levels = noise.worst(spectra)
    with open(folder / "model_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "freq_hz", "l_dbc_hz"])
        for code in sorted(spectra):
            frequencies, s_phi = spectra[code]
            for frequency, value in zip(frequencies, s_phi):
                writer.writerow([code, f"{frequency:.6g}", f"{noise.phase_noise_dbc(value):.3f}"])

    nominal = m._key(*m.NOMINAL)
    print("# model: control path, varactor table and passive network simulated at this corner")
    print("# phase noise is an estimate from .noise of the whole macro, weighted by the model's slopes")
    report({
        "agree_deg":            float(np.max(np.abs(difference))),
        "agree_mean_deg":       float(np.mean(difference)),
        "agree_loss_db":        float(np.max(np.abs(model_loss - path_loss))),
        "state":                state,
        "model_state":          model_state,
        "model_trim_rms_deg":   nominal_rms,
        "agree16_deg":          float(np.max(np.abs(difference16))),
        "agree16_mean_deg":     float(np.mean(difference16)),
        "model_trim16_rms_deg": nominal16_rms,
        "trim_yield":           share_within(worst, YIELD_LIMIT),
        "yield_6deg":           share_within(worst_scaled, SPEC_LIMIT),
        "yield_6deg_200":       share_within(worst, SPEC_LIMIT),
        "trim_rms_p95_deg":     float(np.percentile(worst, 95)),
        "trim16_yield":         share_within(worst16, YIELD_LIMIT),
        "yield16_6deg":         share_within(worst16_scaled, SPEC_LIMIT),
        "yield16_6deg_200":     share_within(worst16, SPEC_LIMIT),
        "trim16_rms_p95_deg":   float(np.percentile(worst16, 95)),
        "trim_rms_max_deg":     float(np.max(worst_scaled)),
        "trim16_rms_max_deg":   float(np.max(worst16_scaled)),
        **groups,
        "model_inl_max_lsb":    float(np.max(np.abs(fits[nominal].inl_lsb()))),
        "vos_sigma_mv":         1e3 * float(np.std(mismatch.control[nominal]["vos"], ddof=1)),
        "vret_sigma_mv":        1e3 * float(np.std(mismatch.control[nominal]["vr0"], ddof=1)),
        "vret_drift_sigma_mv":  1e3 * drift_sigma(mismatch.control, "vr0")[0],
        "finger_vth_sigma_mv":  1e3 * mismatch.finger_sigma_v,
        "dc_block_sigma_pct":   100 * mismatch.block_sigma_f / float(np.mean(block_values)),
        "pn_code":              worst_code,
        "pn_10k_dbc_hz":        levels[1e4],
        "pn_100k_dbc_hz":       levels[1e5],
        "pn_1m_dbc_hz":         levels[1e6],
        "resistor_noise_ratio": ratio,
        "gmin_fallbacks":       sum(FALLBACKS.values()),
    })


if __name__ == "__main__":
    run(main)
