"""Reduced Capvane macros: named instances taken out of cells/capvane.sp, their input loads left behind."""

import pathlib

import mismatch
from spicerun import ROOT, SimulationError

SUPPLIES = ("vdd", "vss", "0", "gnd")


def our_cells(folder=None):
    """Text of every leaf cell under cells/, the parents left out."""
    folder = pathlib.Path(folder) if folder else ROOT / "cells"
    paths = [path for path in sorted(folder.glob("dll_*.sp")) if path.stem != "dll_line"]
    if not paths:
        raise SimulationError(f"no leaf cells in {folder}")
    return "\n".join(path.read_text() for path in paths)


def input_loads(instance, cell, nodes, library):
    """Device lines that stand for a removed instance's load on the nets it was connected to.

    Every device with a gate, drain or source on a signal port is kept. A port terminal stays on its net.
    An internal gate goes to the device's own bulk, so the device is off. An internal drain or source goes to
    the net of the other channel terminal where that is a port, so no current flows through a kept device that
    did not carry one to a rail before, and to the bulk where both are internal.
    """
    if cell not in library:
        raise SimulationError(f"{instance} calls {cell}, which is not one of our leaf cells")
    ports, body = library[cell]
    if len(ports) != len(nodes):
        raise SimulationError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    outer = dict(zip(ports, nodes))
    signal = {port for port, node in outer.items() if node not in SUPPLIES and port not in SUPPLIES}

    loads = []
    for line in body:
        element, terminals, rest = mismatch.split_element(line)
        if element[0] != "n":
            continue
        if len(terminals) != 4:
            raise SimulationError(f"{instance}: {element} in {cell} does not have four terminals")
        drain, gate, source, bulk = terminals
        if not {drain, gate, source} & signal:
            continue

        bulk_net = outer.get(bulk)
        if bulk_net is None:
            raise SimulationError(f"{instance}: {element} in {cell} has its bulk on an internal node")
        gate_net = outer.get(gate, bulk_net)
        channel = []
        for node, other in ((drain, source), (source, drain)):
            if node in outer:
                channel.append(outer[node])
            else:
                channel.append(outer[other] if other in outer else bulk_net)
        loads.append(" ".join([f"{element[0]}{instance}_{element[1:]}", channel[0], gate_net, channel[1], bulk_net,
                               *rest]))
    if not loads:
        raise SimulationError(f"{instance}: {cell} has no device on a signal port, so nothing stands for its load")
    return loads


def cut_macro(remove, macro_text=None, cells_text=None, name="capvane", parent="capvane", loads=True):
    """Subcircuit `name` with the ports of `parent` (the macro unless given), without the instances in remove.

    A removed call of one of our leaf cells leaves its input devices as loads (input_loads), unless loads is
    False. A removed device or passive of the parent itself goes with no stand-in. Every other line of the
    parent is kept as written.
    """
    macro_text = macro_text if macro_text is not None else (ROOT / "cells/capvane.sp").read_text()
    library = mismatch.subcircuits(cells_text if cells_text is not None else our_cells())
    parents = mismatch.subcircuits(macro_text)
    if parent not in parents:
        raise SimulationError(f"the macro text has no subcircuit {parent}")
    ports, body = parents[parent]

    wanted = {instance.lower() for instance in remove}
    if not wanted:
        raise SimulationError("nothing to remove: use cells/capvane.sp itself")
    lines = [f"* {parent} without {', '.join(sorted(wanted))}, written by benches/macrocut.py",
             f".subckt {name} {' '.join(ports)}"]
    found = set()
    for line in body:
        element, terminals, rest = mismatch.split_element(line)
        if element not in wanted:
            lines.append(line)
            continue
        found.add(element)
        if element[0] == "x" and loads:
            lines.append(f"* load of {element} ({rest[0]})")
            lines += input_loads(element, rest[0], terminals, library)
    missing = sorted(wanted - found)
    if missing:
        raise SimulationError("the macro has no instance " + ", ".join(missing))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_cut(folder, remove, file_name="capvane_cut.sp", **options):
    """The reduced macro written into a run folder; returns its path for an .include card."""
    path = pathlib.Path(folder) / file_name
    path.write_text(cut_macro(remove, **options))
    return path
