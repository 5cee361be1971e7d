# ----------------------------------------------------------------------
# model.py   phase and loss of the phase shifter from its blocks
# ----------------------------------------------------------------------
"""S-parameters of arrsteer against code, centring state, supply and temperature.

The control path gives each code's voltages:

    VDAC = V0 + sum_k b_k(code) W_k                  (INL in the bit weights W_k)
    VCTL = VDAC + Vos + eps (VDAC - VMID)            (buffer offset and gain)
    VRET = VR0 + g u + kappa u^2,  u = VCTL - VMID   (replica and g(T))

Each varactor net then sees VSB = VCTL and VGS = VRET - VCTL less its
threshold shift, and its finger admittance Y(VGS, VSB, T, f) comes from
the varactor bench's table. The channel-resistance estimate of the top
cell sits in series with it. The passive network (hybrid, coils, DC
blocks, bias resistors, bypass and the drawn loads' parasitics) is a
13-port admittance matrix from its own bench, one per state and
condition; the varactors and estimates are stamped into it and the
inner ports are eliminated, leaving the RFIN-RFOUT two-port.

Conditions are the nine points of TEMPERATURES x SUPPLIES; in between,
every input is interpolated quadratically.
"""

import ast
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import RectBivariateSpline

from arrsteer import MeasurementError
from arrsteer.chain import step_deg
from arrsteer.trim import BIT_STEP_CODES as STEP_CODES
from arrsteer.trim import chain_errors, choose, choose_chain, choose_state, fit, rms_error

TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES     = (1.62, 1.8, 1.98)
NOMINAL      = (27.0, 1.8)
ENDS         = ((-40.0, 1.62), (105.0, 1.62), (-40.0, 1.98), (105.0, 1.98))
FREQUENCIES  = (2.40e9, 2.45e9, 2.50e9)
CENTRE_HZ    = 2.45e9
CODES        = 64
BITS         = 6
STATES       = 8
Z0           = 50.0
PORTS        = ("RFIN", "RFOUT", "A1", "A2", "B1", "B2", "A1V", "A2V", "B1V", "B2V",
                "VRET", "P2", "P3")
LOADS        = {"A1": "A1V", "A2": "A2V", "B1": "B1V", "B2": "B2V"}
BLOCKS       = {"A": ("P2", "A1"), "B": ("P3", "B1")}
VSB_GRID     = np.round(np.arange(0.0, 1.0001, 0.1), 6)
VGS_GRID     = np.round(np.arange(-0.3, 1.1001, 0.02), 6)
CONTROL_KEYS = ("v0", "w0", "w1", "w2", "w3", "w4", "w5", "vos", "eps", "vr0", "g")


def bits(code):
    """b_k(code), least significant first."""
    code = np.asarray(code, dtype=int)
    return np.stack([(code >> k) & 1 for k in range(BITS)], axis=-1).astype(float)


def _key(temp, vdd):
    return (round(float(temp), 3), round(float(vdd), 3))


def lagrange(x, nodes):
    """Quadratic Lagrange weights of x on three nodes (exact on a node)."""
    x = float(x)
    if not nodes[0] - 1e-9 <= x <= nodes[-1] + 1e-9:
        raise MeasurementError(f"{x} lies outside {nodes[0]}..{nodes[-1]}")
    weights = []
    for i, xi in enumerate(nodes):
        weight = 1.0
        for j, xj in enumerate(nodes):
            if i != j:
                weight *= (x - xj) / (xi - xj)
        weights.append(weight)
    return weights


def _condition_weights(temp, vdd):
    """Weights of the nine grid conditions for (temp, vdd)."""
    wt = lagrange(temp, TEMPERATURES)
    wv = lagrange(vdd, SUPPLIES)
    return {_key(t, v): a * b for t, a in zip(TEMPERATURES, wt) for v, b in zip(SUPPLIES, wv)
            if abs(a * b) > 1e-12}


def _numbers(words, where):
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasurementError(f"{where}: garbled number ({error})") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{where}: non-finite number")
    return values


# ----------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------

def read_control(lines, tag="control"):
    """`tag T VDD CODE VDAC VCTL VRET VMID` lines as {(T, VDD): {code: (4 volts)}}."""
    points = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 8:
            raise MeasurementError(f"{tag} line {number}: 8 fields expected, got {len(words)}")
        temp, vdd, code, *volts = _numbers(words[1:], f"{tag} line {number}")
        if code != int(code) or not 0 <= code < CODES:
            raise MeasurementError(f"{tag} line {number}: code {code}")
        entry = points.setdefault(_key(temp, vdd), {})
        if int(code) in entry:
            raise MeasurementError(f"{tag} line {number}: code {int(code)} twice at {temp} C, {vdd} V")
        entry[int(code)] = tuple(volts)
    if not points:
        raise MeasurementError(f"no '{tag}' lines found")
    return points


@dataclass
class ControlFit:
    """The control path's equations at one condition."""
    v0:     float
    w:      np.ndarray
    vmid:   float
    vos:    float
    eps:    float
    vr0:    float
    g:      float
    kappa:  float

    def parameters(self):
        return dict(zip(CONTROL_KEYS, [self.v0, *self.w, self.vos, self.eps, self.vr0, self.g]))

    def voltages(self, codes, deviation=None):
        """VDAC, VCTL and VRET at the codes, with a mismatch deviation if given."""
        codes = np.asarray(codes, dtype=int)
        p = self.parameters()
        if deviation is not None:
            p = {name: value + deviation.get(name, 0.0) for name, value in p.items()}
        weights = np.array([p[f"w{k}"] for k in range(BITS)])
        vdac = p["v0"] + bits(codes) @ weights
        vctl = vdac + p["vos"] + p["eps"] * (vdac - self.vmid)
        u = vctl - self.vmid
        vret = p["vr0"] + p["g"] * u + self.kappa * u ** 2
        return vdac, vctl, vret

    def inl_lsb(self):
        """Endpoint INL of the DAC at every code, in LSB."""
        vdac, _, _ = self.voltages(np.arange(CODES))
        lsb = (vdac[-1] - vdac[0]) / (CODES - 1)
        return (vdac - vdac[0] - lsb * np.arange(CODES)) / lsb


def fit_control(points, kappa=None):
    """The control equations from one condition's {code: (VDAC, VCTL, VRET, VMID)}.

    Needs code 0, the six single-bit codes and one more. Mismatch samples
    are fitted with the nominal kappa.
    """
    needed = [0] + [1 << k for k in range(BITS)]
    missing = [code for code in needed if code not in points]
    if missing or len(points) <= len(needed):
        raise MeasurementError(f"control data lacks codes {missing or 'beyond the single bits'}")
    codes = np.array(sorted(points))
    vdac, vctl, vret, vmid = (np.array([points[code][i] for code in codes]) for i in range(4))

    # least-squares bit weights: the switches' on-resistance makes the
    # ladder depart from superposition, and this spreads that over the codes
    design = np.column_stack([np.ones(codes.size), bits(codes)])
    solution, *_ = np.linalg.lstsq(design, vdac, rcond=None)
    v0, w = float(solution[0]), solution[1:]
    centre = float(np.mean(vmid))

    buffer_fit = np.polyfit(vdac - centre, vctl - vdac, 1)
    eps, vos = float(buffer_fit[0]), float(buffer_fit[1])

    u = vctl - centre
    if kappa is None:
        kappa, g, vr0 = (float(value) for value in np.polyfit(u, vret, 2))
    else:
        g, vr0 = (float(value) for value in np.polyfit(u, vret - kappa * u ** 2, 1))

    return ControlFit(v0=v0, w=w, vmid=centre, vos=vos, eps=eps, vr0=vr0, g=g, kappa=kappa)


# ----------------------------------------------------------------------
# Channel-resistance estimate, evaluated from the top cell's own lines
# ----------------------------------------------------------------------

_ALLOWED_NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load,
                  ast.Constant, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
_BUILTINS = {"max": np.maximum, "min": np.minimum, "exp": np.exp, "ln": np.log, "log": np.log,
             "pow": np.power, "sqrt": np.sqrt, "abs": np.abs}


def _compile(expression, names):
    text = re.sub(r"\bv\(\s*([A-Za-z0-9_]+)\s*\)", lambda m: f"node_{m.group(1).upper()}", expression)
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError as error:
        raise MeasurementError(f"cannot read expression {expression!r}") from error
    for node in ast.walk(tree):
        if not isinstance(node, _ALLOWED_NODES):
            raise MeasurementError(f"unsupported element {type(node).__name__} in {expression!r}")
        if isinstance(node, ast.Name) and node.id not in names and not node.id.startswith("node_") \
                and node.id != "temper":
            raise MeasurementError(f"unknown name {node.id} in {expression!r}")
    return compile(tree, "<netlist>", "eval")


class Estimates:
    """The top cell's channel-resistance estimates, R(VRET, V(node), T)."""

    FUNC = re.compile(r"^\.func\s+(\w+)\s*\(([^)]*)\)\s*\{(.*)\}\s*$", re.IGNORECASE)
    RES  = re.compile(r"^(Rest_\w+)\s+(\S+)\s+(\S+)\s+r\s*=\s*\{(.*)\}\s*$", re.IGNORECASE)

    def __init__(self, top_text):
        self.functions = dict(_BUILTINS)
        self.resistors = {}
        for raw in top_text.splitlines():
            line = raw.strip()
            func = self.FUNC.match(line)
            if func:
                name, arguments, body = func.groups()
                arguments = [argument.strip() for argument in arguments.split(",") if argument.strip()]
                code = _compile(body, set(self.functions) | set(arguments))
                self.functions[name] = self._function(code, arguments)
                continue
            resistor = self.RES.match(line)
            if resistor:
                name, first, second, body = resistor.groups()
                self.resistors[(first.upper(), second.upper())] = _compile(body, set(self.functions))
        for node, varactor in LOADS.items():
            if (node, varactor) not in self.resistors:
                raise MeasurementError(f"top cell has no channel-resistance estimate {node}-{varactor}")

    def _function(self, code, arguments):
        def evaluate(*values):
            if len(values) != len(arguments):
                raise MeasurementError(f"function takes {len(arguments)} arguments")
            return eval(code, {"__builtins__": {}}, {**self.functions, **dict(zip(arguments, values))})
        return evaluate

    def resistance(self, node, vret, vnode, temp):
        """Estimate between node and its varactor net, in ohm."""
        code = self.resistors[(node, LOADS[node])]
        scope = {**self.functions, "temper": float(temp), "node_VRET": np.asarray(vret, float),
                 f"node_{node}": np.asarray(vnode, float)}
        value = np.asarray(eval(code, {"__builtins__": {}}, scope), dtype=float)
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise MeasurementError(f"estimate {node}: non-positive or non-finite resistance")
        return value


# ----------------------------------------------------------------------
# Varactor fingers
# ----------------------------------------------------------------------

def _wrdata_blocks(path, rows):
    """Blocks of a wrdata file written with vector names: header then rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    blocks, current, header = [], None, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            if current is not None and len(current) != rows:
                raise MeasurementError(f"{path} line {number}: block of {len(current)} rows")
            header = words
            current = []
            blocks.append((header, current))
            continue
        if current is None:
            raise MeasurementError(f"{path} line {number}: data before a header")
        values = _numbers(words, f"{path} line {number}")
        if len(values) != len(header):
            raise MeasurementError(f"{path} line {number}: {len(values)} columns")
        current.append(values)
    if not blocks or len(blocks[-1][1]) != rows:
        raise MeasurementError(f"{path}: no complete block")
    return blocks


def _complex_columns(header, values, names):
    # a complex vector's name heads both of its columns
    index = {}
    for position, name in enumerate(header):
        if position > 0:
            index.setdefault(name.lower(), position)
    array = np.asarray(values)
    out = []
    for name in names:
        if name.lower() not in index:
            raise MeasurementError(f"no column {name}")
        column = index[name.lower()]
        out.append(array[:, column] + 1j * array[:, column + 1])
    return np.stack(out, axis=-1)


def read_varactor(path, points, kinds):
    """Two-port Y of each finger kind, [kind, temp, vsb, vgs, freq, 2, 2].

    `points` are the `(temp, vsb, vgs)` of the deck's echo lines, in order.
    """
    blocks = _wrdata_blocks(path, len(FREQUENCIES))
    if len(blocks) != len(points):
        raise MeasurementError(f"{path}: {len(blocks)} blocks for {len(points)} bias points")
    ports = 2 * kinds
    names = [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]
    table = np.full((kinds, len(TEMPERATURES), VSB_GRID.size, VGS_GRID.size, len(FREQUENCIES), 2, 2),
                    np.nan, dtype=complex)
    for (temp, vsb, vgs), (header, values) in zip(points, blocks):
        try:
            t = TEMPERATURES.index(float(temp))
            b = int(np.flatnonzero(np.isclose(VSB_GRID, vsb, atol=1e-6))[0])
            g = int(np.flatnonzero(np.isclose(VGS_GRID, vgs, atol=1e-6))[0])
        except (ValueError, IndexError) as error:
            raise MeasurementError(f"{path}: bias point {temp} C, {vsb}, {vgs} off the grid") from error
        s = _complex_columns(header, values, names).reshape(len(FREQUENCIES), ports, ports)
        for kind in range(kinds):
            block = s[:, 2 * kind:2 * kind + 2, 2 * kind:2 * kind + 2]
            table[kind, t, b, g] = skrf.network.s2y(block, z0=Z0)
    if np.isnan(table).any():
        raise MeasurementError(f"{path}: the bias grid is not complete")
    return table


class Varactors:
    """Finger admittances on the bias grid, and the finger count of every net."""

    def __init__(self, table, counts):
        self.table = table
        self.counts = counts
        self.splines = {}
        kinds, temps, _, _, freqs, _, _ = table.shape
        for kind in range(kinds):
            for t in range(temps):
                for f in range(freqs):
                    for i in range(2):
                        for j in range(2):
                            entry = table[kind, t, :, :, f, i, j]
                            self.splines[(kind, t, f, i, j)] = (
                                RectBivariateSpline(VSB_GRID, VGS_GRID, entry.real),
                                RectBivariateSpline(VSB_GRID, VGS_GRID, entry.imag))

    def admittance(self, net, vgs, vsb, temp, frequency_index, shift=0.0):
        """2x2 Y (source-drain, gate) of all fingers on a net, shape [..., 2, 2].

        `shift` is the net's threshold shift, which moves its C-V along VGS.
        """
        vgs = np.asarray(vgs, float) - shift
        vsb = np.asarray(vsb, float)
        if np.any(vgs < VGS_GRID[0]) or np.any(vgs > VGS_GRID[-1]) \
                or np.any(vsb < VSB_GRID[0]) or np.any(vsb > VSB_GRID[-1]):
            raise MeasurementError(f"{net}: bias outside the varactor table "
                                   f"(VGS {vgs.min():.3f}..{vgs.max():.3f}, VSB {vsb.min():.3f}..{vsb.max():.3f})")
        weights = lagrange(temp, TEMPERATURES)
        total = np.zeros(vgs.shape + (2, 2), dtype=complex)
        for kind, nets in enumerate(self.counts):
            count = nets.get(net, 0)
            if count == 0:
                continue
            for t, weight in enumerate(weights):
                if abs(weight) < 1e-12:
                    continue
                for i in range(2):
                    for j in range(2):
                        real, imag = self.splines[(kind, t, frequency_index, i, j)]
                        total[..., i, j] += count * weight * (real.ev(vsb, vgs) + 1j * imag.ev(vsb, vgs))
        return total


# ----------------------------------------------------------------------
# Passive network
# ----------------------------------------------------------------------

def read_passive(path, points):
    """13-port Y of the passive network, {(T, VDD): [state, freq, 13, 13]}.

    `points` are the `(temp, vdd, state, port)` of the deck's echo lines,
    in order; each block holds the port currents for one driven port.
    """
    blocks = _wrdata_blocks(path, len(FREQUENCIES))
    if len(blocks) != len(points):
        raise MeasurementError(f"{path}: {len(blocks)} blocks for {len(points)} driven ports")
    names = [f"i(vp{k})" for k in range(1, len(PORTS) + 1)]
    passive = {}
    for (temp, vdd, state, port), (header, values) in zip(points, blocks):
        key = _key(temp, vdd)
        matrix = passive.setdefault(key, np.full((STATES, len(FREQUENCIES), len(PORTS), len(PORTS)),
                                                 np.nan, dtype=complex))
        frequency = np.asarray(values)[:, 0]
        if not np.allclose(frequency, FREQUENCIES, rtol=1e-6):
            raise MeasurementError(f"{path}: frequencies {frequency}")
        currents = _complex_columns(header, values, names)
        matrix[int(state), :, :, int(port) - 1] = -currents
    for key, matrix in passive.items():
        if np.isnan(matrix).any():
            raise MeasurementError(f"{path}: passive network incomplete at {key}")
    missing = [(t, v) for t in TEMPERATURES for v in SUPPLIES if _key(t, v) not in passive]
    if missing:
        raise MeasurementError(f"{path}: no passive network at {missing}")
    return passive


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------

CONDITIONS = (_key(*NOMINAL),) + tuple(_key(*end) for end in ENDS)


@dataclass
class Mismatch:
    """Spread of the blocks, from their mismatch runs.

    control: {(T, VDD): {name: [sample deviations]}} at 27 C, 1.8 V and the
    four ends, each list in the same sample order. finger_sigma_v:
    threshold sigma of one varactor finger; block_sigma_f: DC block
    capacitance sigma.
    """
    control:        dict
    finger_sigma_v: float
    block_sigma_f:  float

    GROUPS = {"dac":       ("v0", "w0", "w1", "w2", "w3", "w4", "w5"),
              "buffer":    ("vos", "eps"),
              "vret":      ("vr0", "g"),
              "varactors": ()}

    def only(self, group):
        """A copy with the spread of one group alone (see GROUPS)."""
        if group not in self.GROUPS:
            raise MeasurementError(f"unknown mismatch group {group!r}")
        kept = self.GROUPS[group]
        control = {key: {name: (values if name in kept else [0.0] * len(values))
                         for name, values in entry.items()}
                   for key, entry in self.control.items()}
        varactors = group == "varactors"
        return Mismatch(control=control,
                        finger_sigma_v=self.finger_sigma_v if varactors else 0.0,
                        block_sigma_f=self.block_sigma_f if varactors else 0.0)

    def samples(self):
        """Sample matrix [sample, condition x parameter], CONDITIONS outer, CONTROL_KEYS inner."""
        if not hasattr(self.control, "get"):
            raise MeasurementError("mismatch samples must map each condition to its parameters")
        columns = []
        for condition in CONDITIONS:
            entry = self.control.get(condition)
            if not hasattr(entry, "get"):
                raise MeasurementError(f"no mismatch samples at {condition[0]} C, {condition[1]} V")
            for name in CONTROL_KEYS:
                if name not in entry:
                    raise MeasurementError(f"no '{name}' samples at {condition[0]} C, {condition[1]} V")
                try:
                    values = np.asarray(entry[name], dtype=float)
                except (TypeError, ValueError) as error:
                    raise MeasurementError(f"garbled '{name}' samples at {condition}: {error}") from error
                if values.ndim != 1 or not np.all(np.isfinite(values)):
                    raise MeasurementError(f"'{name}' at {condition}: a flat list of finite numbers needed")
                columns.append(values)
        counts = {column.size for column in columns}
        if len(counts) != 1:
            raise MeasurementError(f"mismatch samples of unequal length {sorted(counts)}")
        if counts.pop() < 2:
            raise MeasurementError("two or more mismatch samples needed")
        return np.column_stack(columns)

    def draws(self, count, rng, counts, scale=1.0):
        """`count` random deviations: control ones per condition and net shifts.

        Every control parameter at every condition comes from one joint
        normal with the samples' covariance, times `scale` in spread.
        """
        if not (np.isfinite(scale) and scale >= 0):
            raise MeasurementError(f"spread scale {scale} must be finite and not negative")
        matrix = self.samples()
        centred = (matrix - matrix.mean(axis=0)) / math.sqrt(matrix.shape[0] - 1)

        # A normal combination of the centred samples has exactly their
        # covariance, and needs no factorisation of the (singular) 55 x 55 matrix.
        weights = rng.standard_normal((int(count), matrix.shape[0]))
        control = scale * weights @ centred
        nets = {net: sum(kind.get(net, 0) for kind in counts) for net in LOADS.values()}
        shift_sigma = np.array([self.finger_sigma_v / math.sqrt(fingers) if fingers else 0.0
                                for fingers in nets.values()])
        shifts = rng.standard_normal((int(count), len(nets))) * shift_sigma
        blocks = rng.standard_normal((int(count), len(BLOCKS))) * self.block_sigma_f

        result = []
        width = len(CONTROL_KEYS)
        for row, shift_row, block_row in zip(control, shifts, blocks):
            parts = row.reshape(len(CONDITIONS), width).tolist()
            deviation = {condition: dict(zip(CONTROL_KEYS, part))
                         for condition, part in zip(CONDITIONS, parts)}
            result.append(Draw(control=deviation,
                               shifts=dict(zip(nets, map(float, shift_row))),
                               blocks=dict(zip(BLOCKS, map(float, block_row)))))
        return result


@dataclass
class Draw:
    control: dict
    shifts:  dict
    blocks:  dict
    tested:  dict = field(default_factory=dict, repr=False, compare=False)


def finger_shifts(vgs, curves):
    """Threshold shift (V) of each finger from its C-V against the mean curve.

    `curves` is [finger, vgs] capacitance on the `vgs` grid; the shift is
    the least-squares move along VGS that maps the mean curve onto each
    finger's, using the mean curve's own slope. A finger whose C-V sits
    at higher VGS has a positive shift.
    """
    vgs = np.asarray(vgs, float)
    curves = np.asarray(curves, float)
    if curves.ndim != 2 or curves.shape[0] < 3 or curves.shape[1] != vgs.size or vgs.size < 5:
        raise MeasurementError("finger C-V curves must be [finger, vgs] with 3 or more fingers")
    if np.any(np.diff(vgs) <= 0):
        raise MeasurementError("finger C-V grid must rise")
    mean = curves.mean(axis=0)
    slope = np.gradient(mean, vgs)
    steep = slope > 0.3 * slope.max()
    if steep.sum() < 3 or slope.max() <= 0:
        raise MeasurementError("finger C-V has no transition")
    difference = curves[:, steep] - mean[steep]
    return -(difference @ slope[steep]) / (slope[steep] @ slope[steep])


# ----------------------------------------------------------------------
# The whole path
# ----------------------------------------------------------------------

def _stamp(y, a, b, admittance):
    """A two-terminal admittance between ports a and b of y [..., port, port]."""
    y[:, a, a] += admittance
    y[:, b, b] += admittance
    y[:, a, b] -= admittance
    y[:, b, a] -= admittance


class PhaseShifter:
    """Phase and loss of the path from the fitted blocks."""

    def __init__(self, control, varactors, passive, estimates, mismatch=None):
        self.control = control
        self.varactors = varactors
        self.passive = passive
        self.estimates = estimates
        self.mismatch = mismatch
        self.internal = [PORTS.index(name) for name in PORTS[2:]]

    def voltages(self, codes, temp, vdd, draw=None):
        """VCTL and VRET at the codes, interpolated between grid conditions."""
        codes = np.asarray(codes, dtype=int)
        weights = _condition_weights(temp, vdd)
        deviation = None
        if draw is not None:
            key = _key(temp, vdd)
            if key not in draw.control:
                raise MeasurementError(f"no mismatch sample at {temp} C, {vdd} V")
            deviation = draw.control[key]
        vctl = np.zeros(codes.shape)
        vret = np.zeros(codes.shape)
        for key, weight in weights.items():
            _, ctl, ret = self.control[key].voltages(codes, deviation)
            vctl += weight * ctl
            vret += weight * ret
        return vctl, vret

    def s_parameters(self, codes, state, temp, vdd, frequencies=(CENTRE_HZ,), draw=None,
                     offsets=None):
        """S of the RFIN-RFOUT two-port, [code, frequency, 2, 2].

        `offsets` adds a DC step (V) to the nets A1..B2 and VRET, for the
        phase sensitivities of the noise estimate.
        """
        return self.s_states(codes, [state], temp, vdd, frequencies, draw, offsets)[0]

    def s_states(self, codes, states, temp, vdd, frequencies=(CENTRE_HZ,), draw=None,
                 offsets=None):
        """S of the two-port in several centring states, [state, code, frequency, 2, 2].

        The loads are stamped once per frequency and shared by the states.
        """
        codes = np.atleast_1d(np.asarray(codes, dtype=int))
        states = [int(state) for state in states]
        if not all(0 <= state < STATES for state in states):
            raise MeasurementError(f"centring states {states} must lie in 0..{STATES - 1}")
        vctl, vret = self.voltages(codes, temp, vdd, draw)
        offsets = offsets or {}
        weights = _condition_weights(temp, vdd)
        result = np.zeros((len(states), codes.size, len(frequencies), 2, 2), dtype=complex)
        for f_out, frequency in enumerate(frequencies):
            hits = np.flatnonzero(np.isclose(FREQUENCIES, frequency, rtol=1e-9))
            if hits.size == 0:
                raise MeasurementError(f"the model holds {FREQUENCIES}, not {frequency}")
            f = int(hits[0])

            # loads of every code
            loads = np.zeros((codes.size, len(PORTS), len(PORTS)), dtype=complex)
            gate = PORTS.index("VRET")
            v_gate = vret + offsets.get("VRET", 0.0)
            for node, net in LOADS.items():
                v_node = vctl + offsets.get(node, 0.0)
                n, m = PORTS.index(node), PORTS.index(net)
                _stamp(loads, n, m, 1.0 / self.estimates.resistance(node, v_gate, v_node, temp))
                shift = draw.shifts[net] if draw is not None else 0.0
                finger = self.varactors.admittance(net, v_gate - v_node, v_node, temp, f, shift)
                for (i, a), (j, b) in [((0, m), (0, m)), ((0, m), (1, gate)),
                                       ((1, gate), (0, m)), ((1, gate), (1, gate))]:
                    loads[:, a, b] += finger[:, i, j]
            if draw is not None:
                omega = 2 * math.pi * frequency
                for load, (hybrid_port, node) in BLOCKS.items():
                    _stamp(loads, PORTS.index(hybrid_port), PORTS.index(node),
                           1j * omega * draw.blocks[load])

            # passive network of each state, inner ports eliminated
            base = sum(weight * self.passive[key][states, f] for key, weight in weights.items())
            y = base[:, None] + loads[None]
            outer = [0, 1]
            inner = self.internal
            y_oo = y[..., outer, :][..., outer]
            y_oi = y[..., outer, :][..., inner]
            y_io = y[..., inner, :][..., outer]
            y_ii = y[..., inner, :][..., inner]
            reduced = y_oo - y_oi @ np.linalg.solve(y_ii, y_io)
            result[:, :, f_out] = skrf.network.y2s(reduced.reshape(-1, 2, 2), z0=Z0).reshape(reduced.shape)
        return result

    def phase_deg(self, codes, state, temp, vdd, draw=None, offsets=None):
        s = self.s_parameters(codes, state, temp, vdd, draw=draw, offsets=offsets)
        return np.degrees(np.angle(s[:, 0, 1, 0]))

    def loss_db(self, codes, state, temp, vdd, draw=None):
        s = self.s_parameters(codes, state, temp, vdd, draw=draw)
        return -20 * np.log10(np.abs(s[:, 0, 1, 0]))

    def tester_s(self, codes, draw=None):
        """S at the measured codes, 27 C, 1.8 V, in every state, [state, code, frequency, 2, 2].

        A draw keeps its own, so that the eleven- and sixteen-state trims
        of one part share one measurement.
        """
        codes = np.asarray(codes, dtype=int)
        if draw is None:
            return self.s_states(codes, range(STATES), *NOMINAL, frequencies=FREQUENCIES)
        key = tuple(codes.tolist())
        if key not in draw.tested:
            draw.tested[key] = self.s_states(codes, range(STATES), *NOMINAL, frequencies=FREQUENCIES,
                                             draw=draw)
        return draw.tested[key]

    def measurement(self, codes, draw=None):
        """The tester's measurement at 27 C, 1.8 V in every state, as trim.choose_state reads it."""
        s = self.tester_s(codes, draw)
        return {state: {"frequency_hz": np.array(FREQUENCIES), "s21": s[state, :, :, 1, 0],
                        "s11": s[state, :, :, 0, 0]} for state in range(STATES)}

    def trim(self, codes, draw=None):
        """State, trim table and worst RMS error at the four ends, as the product trims."""
        measured = self.measurement(codes, draw)
        state, _ = choose_state(measured)
        phases = np.degrees(np.angle(measured[state]["s21"][:, FREQUENCIES.index(CENTRE_HZ)]))
        table, _ = choose(fit(codes, phases))

        # the errors need the table's own codes only
        wanted = np.array(sorted(set(table.codes)))
        errors = [rms_error(table, self.phase_deg(wanted, state, *end, draw=draw), wanted)
                  for end in ENDS]
        return state, table, max(errors)

    def worst_errors(self, codes, draws):
        """Worst-end RMS error (deg) of each draw after the eleven-state trim."""
        return np.array([self.trim(codes, draw)[2] for draw in draws])

    def trim_yield(self, codes, count, rng, limit_deg=4.0, mismatch=None, scale=1.0):
        """Share of `count` mismatch draws whose trimmed worst RMS is within limit."""
        if mismatch is None:
            mismatch = self.mismatch
        if mismatch is None:
            raise MeasurementError("the model has no mismatch data")
        worst = self.worst_errors(codes, mismatch.draws(count, rng, self.varactors.counts, scale))
        return float(np.mean(worst <= limit_deg)), worst

    def sensitivities(self, codes, state, temp, vdd, step=1e-3):
        """d(phase)/dV of the S21 phase at 2.45 GHz for each noise net, rad/V."""
        result = {}
        for net in list(LOADS) + ["VRET"]:
            up = self.phase_deg(codes, state, temp, vdd, offsets={net: step})
            down = self.phase_deg(codes, state, temp, vdd, offsets={net: -step})
            difference = (up - down + 180.0) % 360.0 - 180.0
            result[net] = np.radians(difference) / (2 * step)
        return result


# ----------------------------------------------------------------------
# The 180 deg bit and the chain
# ----------------------------------------------------------------------

def read_bit(path, points):
    """S of the bit in both states, {(T, VDD): [bit, freq, 2, 2]}.

    `points` are the `(temp, vdd, bit)` of the deck's echo lines, in order.
    """
    blocks = _wrdata_blocks(path, len(FREQUENCIES))
    if len(blocks) != len(points):
        raise MeasurementError(f"{path}: {len(blocks)} blocks for {len(points)} bias points")
    names = [f"s_{i}_{j}" for i in (1, 2) for j in (1, 2)]
    result = {}
    for (temp, vdd, bit), (header, values) in zip(points, blocks):
        if bit not in (0, 1):
            raise MeasurementError(f"{path}: bit state {bit}")
        frequency = np.asarray(values)[:, 0]
        if not np.allclose(frequency, FREQUENCIES, rtol=1e-6):
            raise MeasurementError(f"{path}: frequencies {frequency}")
        entry = result.setdefault(_key(temp, vdd), np.full((2, len(FREQUENCIES), 2, 2), np.nan,
                                                           dtype=complex))
        entry[int(bit)] = _complex_columns(header, values, names).reshape(len(FREQUENCIES), 2, 2)
    missing = [(t, v) for t in TEMPERATURES for v in SUPPLIES
               if _key(t, v) not in result or np.isnan(result[_key(t, v)]).any()]
    if missing:
        raise MeasurementError(f"{path}: the bit lacks a state at {missing}")
    return result


def cascade(first, second):
    """S [..., 2, 2] of two two-ports in cascade, first then second."""
    first, second = np.broadcast_arrays(np.asarray(first, complex), np.asarray(second, complex))
    a11, a12, a21, a22 = first[..., 0, 0], first[..., 0, 1], first[..., 1, 0], first[..., 1, 1]
    b11, b12, b21, b22 = second[..., 0, 0], second[..., 0, 1], second[..., 1, 0], second[..., 1, 1]
    loop = 1.0 - a22 * b11
    if np.any(np.abs(loop) < 1e-12):
        raise MeasurementError("the two two-ports resonate in cascade")
    result = np.empty(first.shape, dtype=complex)
    result[..., 0, 0] = a11 + a12 * a21 * b11 / loop
    result[..., 0, 1] = a12 * b12 / loop
    result[..., 1, 0] = a21 * b21 / loop
    result[..., 1, 1] = b22 + b21 * b12 * a22 / loop
    return result


class Chain:
    """The shifter followed by the 180 deg bit, trimmed with sixteen states."""

    def __init__(self, shifter, bit):
        self.shifter = shifter
        self.bit = bit

    def bit_s(self, temp, vdd, frequencies=(CENTRE_HZ,)):
        """S of the bit, [bit, frequency, 2, 2], interpolated between grid conditions."""
        columns = []
        for frequency in frequencies:
            hits = np.flatnonzero(np.isclose(FREQUENCIES, frequency, rtol=1e-9))
            if hits.size == 0:
                raise MeasurementError(f"the model holds {FREQUENCIES}, not {frequency}")
            columns.append(int(hits[0]))
        weights = _condition_weights(temp, vdd)
        return sum(weight * self.bit[key][:, columns] for key, weight in weights.items())

    def s_parameters(self, codes, bit, state, temp, vdd, frequencies=(CENTRE_HZ,), draw=None):
        """S of the chain, [code, frequency, 2, 2], with F180 = bit."""
        if bit not in (0, 1):
            raise MeasurementError(f"bit state {bit} must be 0 or 1")
        shifter = self.shifter.s_parameters(codes, state, temp, vdd, frequencies, draw)
        return cascade(shifter, self.bit_s(temp, vdd, frequencies)[bit][None])

    def phases(self, entries, state, temp, vdd, draw=None):
        """S21 phase (deg) at 2.45 GHz of each (bit, code) entry."""
        entries = sorted(set(entries))
        codes = sorted({code for _, code in entries})
        shifter = self.shifter.s_parameters(codes, state, temp, vdd, draw=draw)[:, 0]
        bits = self.bit_s(temp, vdd)[:, 0]
        chained = {(bit, code): cascade(shifter[codes.index(code)], bits[bit]) for bit, code in entries}
        return {entry: float(np.degrees(np.angle(s[1, 0]))) for entry, s in chained.items()}

    def trim(self, codes, draw=None, state=None):
        """State, sixteen-state table and worst RMS error at the four ends, as the product trims.

        As on the trim16 bench, the state and the curve come from the
        tester's measurement with F180 = 0 and the bit's step from
        STEP_CODES measured again with F180 = 1, all at 27 C, 1.8 V. A
        given `state` replaces the trim's own choice.
        """
        codes = np.asarray(codes, dtype=int)
        if not set(STEP_CODES) <= set(codes.tolist()):
            raise MeasurementError(f"the step codes {STEP_CODES} must be among the measured codes")
        shifter = self.shifter.tester_s(codes, draw)
        bits = self.bit_s(*NOMINAL, frequencies=FREQUENCIES)
        clear = cascade(shifter, bits[0][None, None])
        measured = {state: {"frequency_hz": np.array(FREQUENCIES), "s21": clear[state, :, :, 1, 0],
                            "s11": clear[state, :, :, 0, 0]} for state in range(STATES)}
        if state is None:
            state, _ = choose_state(measured)
        elif not 0 <= int(state) < STATES:
            raise MeasurementError(f"centring state {state} must lie in 0..{STATES - 1}")
        state = int(state)
        centre = FREQUENCIES.index(CENTRE_HZ)
        phases = np.degrees(np.angle(clear[state, :, centre, 1, 0]))

        rows = [int(np.flatnonzero(codes == code)[0]) for code in STEP_CODES]
        set_ = cascade(shifter[state, rows, centre], bits[1, centre][None])
        step = step_deg(set_[:, 1, 0], clear[state, rows, centre, 1, 0])
        table, _ = choose_chain(fit(codes, phases), list(STEP_CODES), step)

        errors = []
        for end in ENDS:
            errors.append(float(np.sqrt(np.mean(chain_errors(
                table, self.phases(table.entries, state, *end, draw=draw)) ** 2))))
        return state, table, max(errors)

    def worst_errors(self, codes, draws):
        """Worst-end RMS error (deg) of each draw after the sixteen-state trim."""
        return np.array([self.trim(codes, draw)[2] for draw in draws])
