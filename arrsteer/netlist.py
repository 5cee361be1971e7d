# ----------------------------------------------------------------------
# netlist.py   varactors and passive network split from a netlist
# ----------------------------------------------------------------------
"""The model splits the RF path into its varactors and the linear rest.

Both come from the netlist that is simulated: the drawn loads' extraction
(or their schematic) and the top cell. The varactors are every
nfet_01v8 of the loads with source and drain on one net; the rest is
the same netlist with those devices, the channel-resistance estimates
and the control blocks taken out.
"""

from collections import Counter
from dataclasses import dataclass

from arrsteer import MeasurementError

VARACTOR_MODEL = "sky130_fd_pr__nfet_01v8"


@dataclass(frozen=True)
class Instance:
    name:       str
    nodes:      tuple
    model:      str
    parameters: tuple


@dataclass(frozen=True)
class Subcircuit:
    name:      str
    ports:     tuple
    lines:     tuple


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped.split("$")[0].strip() if " $ " in stripped else stripped)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist by name (lower case), in order."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {current[0]} is not closed")
            if len(words) < 2:
                raise MeasurementError("a .subckt line has no name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            name, ports, body = current
            found[name.lower()] = Subcircuit(name, ports, tuple(body))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} is not closed")
    return found


def instance(line):
    """An X line as name, nodes, model and parameters."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        raise MeasurementError(f"not a subcircuit instance: {line!r}")
    plain = [word for word in words[1:] if "=" not in word]
    parameters = tuple(word.lower() for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise MeasurementError(f"instance without nodes or model: {line!r}")
    return Instance(words[0], tuple(plain[:-1]), plain[-1], parameters)


# ----------------------------------------------------------------------
# Varactors
# ----------------------------------------------------------------------

def _expand(cells, name, mapping, found, depth=0):
    if depth > 10:
        raise MeasurementError(f"subcircuit {name} nests too deep")
    cell = cells[name.lower()]
    for line in cell.lines:
        if line[0].lower() != "x":
            continue
        device = instance(line)
        nodes = tuple(mapping.get(node, f"{name}.{node}") for node in device.nodes)
        if device.model.lower() == VARACTOR_MODEL:
            found.append((nodes, device.parameters))
        elif device.model.lower() in cells:
            inner = cells[device.model.lower()]
            if len(inner.ports) != len(nodes):
                raise MeasurementError(f"{device.name}: {len(nodes)} nodes for {inner.name}'s "
                                       f"{len(inner.ports)} ports")
            _expand(cells, inner.name, dict(zip(inner.ports, nodes)), found, depth + 1)


def varactors(text, cell="arrsteer_loads", gate="VRET", body="VSS"):
    """Varactor fingers of the loads, counted by net and kind.

    Returns {kind: {net: count}}, where kind is the sorted tuple of the
    device's parameters. Every nfet_01v8 of the cell must be a varactor
    (drain and source on one port net, gate on `gate`, body on `body`).
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    ports = cells[cell.lower()].ports
    found = []
    _expand(cells, cell, {port: port for port in ports}, found)
    if not found:
        raise MeasurementError(f"{cell} has no {VARACTOR_MODEL} devices")
    counts = {}
    for (drain, gate_net, source, body_net), parameters in found:
        if drain != source or drain not in ports:
            raise MeasurementError(f"{cell}: an nfet with drain {drain} and source {source} "
                                   "is not a varactor on a port net")
        if gate_net != gate or body_net != body:
            raise MeasurementError(f"{cell}: varactor on {drain} has gate {gate_net}, body {body_net}")
        kind = tuple(sorted(parameters))
        counts.setdefault(kind, Counter())[drain] += 1
    return {kind: dict(nets) for kind, nets in counts.items()}


def _holds_only_varactors(cells, name, depth=0):
    if depth > 10:
        raise MeasurementError(f"subcircuit {name} nests too deep")
    lines = cells[name.lower()].lines
    if not lines:
        return False
    for line in lines:
        if line[0].lower() != "x":
            return False
        model = instance(line).model.lower()
        if model == VARACTOR_MODEL:
            continue
        if model not in cells or not _holds_only_varactors(cells, model, depth + 1):
            return False
    return True


def without_varactors(text, cell="arrsteer_loads", suffix="_passive"):
    """The cell as a new subcircuit CELL_passive with its varactors removed."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    loads = cells[cell.lower()]
    kept, removed = [], 0
    for line in loads.lines:
        if line[0].lower() == "x":
            model = instance(line).model.lower()
            if model == VARACTOR_MODEL or (model in cells and _holds_only_varactors(cells, model)):
                removed += 1
                continue
        kept.append(line)
    if removed == 0:
        raise MeasurementError(f"{cell} has no varactors to remove")
    return "\n".join([f".subckt {loads.name}{suffix} {' '.join(loads.ports)}", *kept,
                      f".ends {loads.name}{suffix}", ""])


def passive_top(text, extra_ports, drop_prefixes, loads="arrsteer_loads",
                cell="arrsteer", name="arrsteer_passive"):
    """The top cell with the named elements taken out and inner nets as ports.

    Every prefix in `drop_prefixes` must match at least one element, so
    that a renamed element in the top cell stops the model rather than
    staying in its passive network. The loads instance is pointed at
    the loads' passive copy.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the top netlist")
    top = cells[cell.lower()]
    kept, hits = [], Counter()
    for line in top.lines:
        element = line.split()[0].lower()
        matched = [prefix for prefix in drop_prefixes if element.startswith(prefix.lower())]
        if matched:
            hits[matched[0]] += 1
            continue
        if line[0].lower() == "x" and instance(line).model.lower() == loads.lower():
            line = line.replace(instance(line).model, f"{loads}_passive")
        kept.append(line)
    missing = [prefix for prefix in drop_prefixes if hits[prefix] == 0]
    if missing:
        raise MeasurementError(f"{cell}: no element named {', '.join(missing)}*")
    ports = list(top.ports) + [port for port in extra_ports if port not in top.ports]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *kept, f".ends {name}", ""])


def dc_block(text, cell="arrsteer_loads", nodes=("A1", "PA")):
    """Model and parameters of the loads' DC block, the MIM between its nodes."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    for line in cells[cell.lower()].lines:
        if line[0].lower() == "x":
            device = instance(line)
            if "cap_mim" in device.model.lower() and set(device.nodes) == set(nodes):
                return device.model, device.parameters
    raise MeasurementError(f"no MIM between {' and '.join(nodes)} in {cell}")
