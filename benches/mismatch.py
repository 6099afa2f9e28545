"""Flattened netlists with a random threshold offset on every transistor instance."""

import hashlib
import re

import numpy as np

from spicerun import SimulationError

# BSIM-CMG subtracts delvtrand from the threshold magnitude of either device type, so a positive value makes a
# device stronger. Offsets here are threshold shifts (positive is slower), and the card gets their negative.
PARAMETER = "delvtrand"

# terminals of each element letter that the flattening knows; N devices and X calls take every token up to the
# model or subcircuit name
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2}


def logical_lines(text):
    """Lines of a netlist with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|^\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {tokens[1]} starts inside {current}")
            if any("=" in token for token in tokens[2:]):
                raise SimulationError(f"subcircuit {tokens[1]} has parameters, which the flattening does not take")
            current = tokens[1]
            found[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise SimulationError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            if tokens[0].startswith("."):
                raise SimulationError(f"{current}: the flattening does not take {tokens[0]} inside a subcircuit")
            found[current][1].append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {current} has no .ends")
    return found


def split_element(line):
    """(name, terminals, model or value and the rest) of one element line."""
    tokens = line.split()
    name = tokens[0]
    letter = name[0]
    if letter in ("n", "x"):
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise SimulationError(f"{line}: no terminals before the model")
        count = len(plain) - 1
        if tokens[1:count + 2] != plain:
            raise SimulationError(f"{line}: a parameter stands among the terminals")
    elif letter in TERMINALS:
        count = TERMINALS[letter]
    else:
        raise SimulationError(f"{line}: element type {letter!r} is not known to the flattening")
    if len(tokens) < count + 2:
        raise SimulationError(f"{line}: too few fields")
    return name, tokens[1:count + 1], tokens[count + 1:]


def flatten(text, top, name=None):
    """The subcircuit `top` of a netlist as one subcircuit without calls, as (text, [transistor names]).

    An internal node of instance xa.xb keeps ngspice's own name for it (xa.xb.node), so a deck that probes
    the hierarchy reads the same node. Element names join the path with underscores. Calls to subcircuits
    that the netlist does not define raise.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise SimulationError(f"subcircuit {top} is not in the netlist")
    ports, _ = cells[top.lower()]
    elements = []
    names = set()

    def expand(cell, mapping, path, depth):
        if depth > 20:
            raise SimulationError(f"subcircuit {cell} calls itself")
        _, body = cells[cell]
        for line in body:
            element, terminals, rest = split_element(line)
            nodes = []
            for node in terminals:
                if node in ("0", "gnd"):
                    nodes.append("0")
                elif node in mapping:
                    nodes.append(mapping[node])
                else:
                    nodes.append(".".join(path + [node]))
            if element[0] == "x":
                child = rest[0]
                if child not in cells:
                    raise SimulationError(f"subcircuit {child} (called by {element} in {cell}) is not in the netlist")
                child_ports = cells[child][0]
                if len(child_ports) != len(nodes):
                    raise SimulationError(f"{element} in {cell} gives {len(nodes)} nodes to {child}, "
                                          f"which has {len(child_ports)} ports")
                expand(child, dict(zip(child_ports, nodes)), path + [element], depth + 1)
                continue
            flat = element[0] + "_".join(path + [element[1:]]) if path else element
            if flat in names:
                raise SimulationError(f"two elements flatten to the same name {flat}")
            names.add(flat)
            elements.append((flat, nodes, rest))

    expand(top.lower(), {port: port for port in ports}, [], 0)
    lines = [f".subckt {name or top} {' '.join(ports)}"]
    lines += [" ".join([flat, *nodes, *rest]) for flat, nodes, rest in elements]
    lines.append(f".ends {name or top}")
    devices = [flat for flat, _, _ in elements if flat.startswith("n")]
    return "\n".join(lines), devices


def offsets(devices, sigma, seed):
    """{device: threshold offset in volts}, each drawn from the seed and the device's own flattened name."""
    return {name: float(np.random.default_rng([seed, name_key(name)]).normal(0.0, sigma)) for name in devices}


# Each device is seeded by its name rather than its place in the list, so adding or splitting one device
# leaves every other draw alone. Python's own hash() is salted per process, so the key comes from SHA-256.
def name_key(name):
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def apply_offsets(flat, shifts):
    """The flattened subcircuit with a delvtrand card on every device that has an offset."""
    out = []
    seen = set()
    for line in flat.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in shifts:
            if re.search(rf"\b{PARAMETER}\s*=", line):
                raise SimulationError(f"{name} carries a {PARAMETER} already")
            line += f" {PARAMETER}={-shifts[name]:.6g}"
            seen.add(name)
        out.append(line)
    missing = sorted(set(shifts) - seen)
    if missing:
        raise SimulationError("offsets for devices the netlist does not have: " + ", ".join(missing[:5]))
    return "\n".join(out)
