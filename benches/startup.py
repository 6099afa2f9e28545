"""Initial conditions for the analog core, from an operating point of the bias, regulator and pump alone.

The whole macro has no operating point that ngspice can find, and from zero the regulator needs about 20 ns
to charge its output, so the transient benches start from this operating point instead.
"""

import re

from spicerun import ROOT, SimulationError, plain_deck, run

DECK = ROOT / "benches/startup.sp"

# a resistor for the running line's load on vreg
LINE_LOAD_OHM = 3300


def deck(corner, vctrl, band):
    params = {"vctrl": f"{vctrl:.6f}", "band": band, "line_load": LINE_LOAD_OHM}
    return plain_deck(DECK, corner, params)


def operating_point(corner, vctrl, band, name):
    """{node: volts} of bias, regulator and an idle pump, with the macro's own node names."""
    log = run(deck(corner, vctrl, band), corner.folder, name)
    nodes = {}
    for line in log.splitlines():
        # device-internal nodes of the OSDI models carry a '#' and are left to the solver
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and not match.group(1).lower().startswith("n."):
            nodes[match.group(1).lower()] = float(match.group(2))
    for needed in ("vreg", "nbias", "icp"):
        if needed not in nodes:
            raise SimulationError(f"{name}: the operating point has no {needed}")
    return nodes


def initial_conditions(nodes, rename, skip=("vdd", "vctrl", "0")):
    """.ic cards that place the operating point on a deck's nodes; rename maps a node to the deck's name."""
    cards = [f"v({rename(node)})={value:.6f}" for node, value in sorted(nodes.items()) if node not in skip]
    return "\n".join(".ic " + " ".join(cards[index:index + 8]) for index in range(0, len(cards), 8))
