#!/usr/bin/env python3
"""False-lock bench: the line delay, in periods, at which dll_falselock sets fl."""

import copy
import os
import re

import numpy as np

import measure
from macro import STIMULUS_CELLS
from spicerun import ROOT, Corner, SimulationError, child_cpu_seconds, plain_deck, read_table, run, run_bench, side_by_side

# One detector a case, side by side in every deck: (input frequency, input duty cycle).
CASES = {"d40": (4e9, 0.4), "d50": (4e9, 0.5), "d60": (4e9, 0.6), "3g_d50": (3e9, 0.5)}
ROW_CASES = ("d40", "d50", "d60")

# Line delays in periods, each run for every case. fl must be low up to some point of the grid and high
# from the next one on, and the threshold is then bisected between those two.
GRID = (0.55, 1.0, 1.25, 1.5, 1.95)
STEPS = 6

DECK = ROOT / "benches/falselock.sp"
PORTS = ["t0", "t6", "line_en", "fu_en", "fl", "fu", "vdd", "vss"]

# first tap 0 edge, and the edges of the tap sources
FIRST_EDGE = 250e-12
EDGE = 15e-12

# The bench keeps a 1 ps step limit. Near the threshold the detector's decision depends on the step: with
# 2.5 ps fl changed between its two reads in the last bisection step at tt, and with 5 ps the threshold at tt
# read 1.3730 T against 1.3809 T.
MAX_STEP = 1e-12

# fl is read just before tap 0 edges 4 and 6, so a sample taken on edges 2 and 4 near the threshold has
# most of two periods to resolve
READS = (3.85, 5.85)


def cell_ports(netlist_text, cell="dll_falselock"):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*)*)", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the netlist holds no .subckt {cell}")
    return (match.group(1) + match.group(2).replace("\n+", " ")).split()


def parameters(ratios):
    """The deck's parameters with every case at its own line delay in periods."""
    stop = FIRST_EDGE + max(READS[-1] / frequency for frequency, _ in CASES.values()) + 50e-12
    values = {"first_edge": f"{FIRST_EDGE:.6e}", "edge": f"{EDGE:.4e}", "stop": f"{stop:.6e}",
              "max_step": f"{MAX_STEP:.4e}"}
    for case, (frequency, duty) in CASES.items():
        period = 1 / frequency
        values |= {f"period_{case}": f"{period:.6e}", f"high_{case}": f"{duty * period - EDGE:.6e}",
                   f"tap6_{case}": f"{FIRST_EDGE + 6 * ratios[case] * period / 8:.6e}"}
    return values


def deck(corner, ratios):
    """Every case at its own line delay (in periods), taps 0 and 6 from sources through kit buffers."""
    ports = cell_ports(corner.netlist.read_text())
    if ports != PORTS:
        raise SimulationError(f"dll_falselock has ports {' '.join(ports)}, the deck wires {' '.join(PORTS)}")
    return plain_deck(DECK, corner, parameters(ratios), schematics=STIMULUS_CELLS)


def decision(time, fl, fu, reads, vdd):
    """fl as 0 or 1 at the read times. It must sit near a rail, agree at every read and match fu."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not (time[0] <= min(reads) and max(reads) <= time[-1]):
        raise measure.MeasurementError("the waveform does not cover the read times")
    values = np.interp(reads, time, fl)
    forced = np.interp(reads, time, fu)
    bits = set()
    for value, force in zip(values, forced):
        if 0.2 * vdd < value < 0.8 * vdd:
            raise measure.MeasurementError(f"fl at {value:.3f} V is not a logic level")
        if (value > vdd / 2) != (force > vdd / 2):
            raise measure.MeasurementError(f"fu ({force:.3f} V) does not follow fl ({value:.3f} V) with fu_en high")
        bits.add(int(value > vdd / 2))
    if len(bits) != 1:
        raise measure.MeasurementError("fl changed between two samples at a fixed line delay")
    return bits.pop()


def simulate(corner, ratios, name):
    """{case: fl} with every case at its own line delay in periods, run in a folder of its own."""
    corner = copy.copy(corner)
    corner.folder = corner.folder / name
    output = corner.folder / "falselock.txt"
    output.unlink(missing_ok=True)
    run(deck(corner, ratios), corner.folder, name)
    os.replace(output, corner.folder / f"{name}.txt")
    table = read_table(corner.folder / f"{name}.txt")
    result = {}
    for case, (frequency, _) in CASES.items():
        reads = [FIRST_EDGE + cycles / frequency for cycles in READS]
        result[case] = decision(table["time"], table[f"v(fl_{case})"], table[f"v(fu_{case})"], reads, corner.vdd)
    return result


def bracket(grid):
    """Per case, the grid's last ratio with fl low and first with fl high.

    grid maps a ratio to {case: fl}. Any case whose fl is not low below one point of the grid and high from
    there on fails, because its threshold cannot be bisected.
    """
    ratios = sorted(grid)
    found = {}
    for case in CASES:
        bits = [grid[ratio][case] for ratio in ratios]
        if 1 not in bits or 0 not in bits or bits != sorted(bits):
            pattern = ", ".join(f"{ratio:g} T: {bit}" for ratio, bit in zip(ratios, bits))
            raise measure.MeasurementError(f"{case}: fl is not low then high over the grid ({pattern})")
        first = bits.index(1)
        found[case] = (ratios[first - 1], ratios[first])
    return found


def bisect(decide, brackets, steps):
    """Threshold of every case by bisection, all cases side by side in each step.

    decide maps {case: ratio} to {case: fl}, and brackets gives each case a ratio with fl low and one with
    fl high. The result is the middle of the last interval.
    """
    below = {case: low for case, (low, _) in brackets.items()}
    above = {case: high for case, (_, high) in brackets.items()}
    if any(not below[case] < above[case] for case in brackets):
        raise measure.MeasurementError("a search interval is empty")
    for step in range(steps):
        middle = {case: (below[case] + above[case]) / 2 for case in brackets}
        bits = decide(middle, step)
        for case in brackets:
            if bits[case]:
                above[case] = middle[case]
            else:
                below[case] = middle[case]
    return {case: (below[case] + above[case]) / 2 for case in brackets}


def main():
    corner = Corner()
    before = child_cpu_seconds()

    # the grid's runs are independent, the bisection's are not
    def at_ratio(ratio):
        return simulate(corner, dict.fromkeys(CASES, ratio), f"falselock_grid_{ratio:g}")

    grid = dict(zip(GRID, side_by_side(at_ratio, GRID)))
    thresholds = bisect(lambda ratios, step: simulate(corner, ratios, f"falselock_step{step}"),
                        bracket(grid), STEPS)
    for case in CASES:
        print(f"threshold_periods_{case} = {thresholds[case]:.4f}")
    for case in ROW_CASES:
        print(f"threshold_periods = {thresholds[case]:.4f}")
    print(f"threshold_ps_d50 = {thresholds['d50'] / CASES['d50'][0] * 1e12:.2f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
