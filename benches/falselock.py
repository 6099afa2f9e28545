#!/usr/bin/env python3
"""False-lock bench: the line delay, in periods, at which dll_falselock sets fl."""

import copy
import os
import re

import numpy as np

import measure
from macro import STIMULUS_CELLS
from spicerun import ROOT, Corner, SimulationError, child_cpu_seconds, plain_deck, read_table, run, run_bench, side_by_side

# One deck a case: (input frequency, input duty cycle).
CASES = {"d40": (4e9, 0.4), "d50": (4e9, 0.5), "d60": (4e9, 0.6), "3g_d50": (3e9, 0.5)}
ROW_CASES = ("d40", "d50", "d60")

# The other cases start their search from this one's last interval. The 40% and 60% cases have read the same
# as 50% at every corner, and the 3 GHz case within four intervals of it.
FIRST_CASE = "d50"

# Line delays in periods where fl must be low, low and high. They lie far from the threshold, so they check
# the detector's shape and are never part of the search.
CHECKS = {0.55: 0, 1.0: 0, 1.95: 1}

# The threshold is bisected from the middle half of the row's window (1.25 to 1.5 T), whose ends are taken
# as fl low and high without a run. The detector is built to set at 4T/3 plus its sampler's own 12 ps or so.
# An end of the last interval that was never run is run at the end, and where fl there is not as taken, the
# search goes on out to the nearest check. The last interval is 0.25 T / 64 wide (1 ps at 4 GHz), on the same
# points as a bisection over the whole window.
LIMITS = (1.3125, 1.4375)
WIDTH = 0.25 / 64

DECK = ROOT / "benches/falselock.sp"
PORTS = ["t0", "t6", "line_en", "fu_en", "fl", "fu", "vdd", "vss"]

# first tap 0 edge, and the edges of the tap sources
FIRST_EDGE = 250e-12
EDGE = 15e-12

# 50 steps of the 4 GHz cycle. With one detector a deck the run time is set by the detector's own edges,
# and a 5 ps limit costs about a third of a 1 ps one. Against 1 ps runs the threshold reads the same at tt and
# ff_cold and one last interval (1 ps of line delay) lower at the slow corners, against a margin of about
# 27 ps. The runs are in the note "Benches: the false-lock threshold depends on the step limit".
MAX_STEP = 5e-12

# fl is read just before tap 0 edges 4 and 6, so a sample taken on edges 2 and 4 near the threshold has
# most of two periods to resolve
READS = (3.85, 5.85)


def cell_ports(netlist_text, cell="dll_falselock"):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*)*)", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the netlist holds no .subckt {cell}")
    return (match.group(1) + match.group(2).replace("\n+", " ")).split()


def parameters(case, ratio):
    """The deck's parameters for one case at a line delay of ratio periods."""
    frequency, duty = CASES[case]
    period = 1 / frequency
    stop = FIRST_EDGE + READS[-1] * period + 50e-12
    return {"first_edge": f"{FIRST_EDGE:.6e}", "edge": f"{EDGE:.4e}", "stop": f"{stop:.6e}",
            "max_step": f"{MAX_STEP:.4e}", "period": f"{period:.6e}", "high": f"{duty * period - EDGE:.6e}",
            "tap6": f"{FIRST_EDGE + 6 * ratio * period / 8:.6e}"}


def deck(corner, case, ratio):
    """One case at a line delay of ratio periods, taps 0 and 6 from sources through kit buffers."""
    ports = cell_ports(corner.netlist.read_text())
    if ports != PORTS:
        raise SimulationError(f"dll_falselock has ports {' '.join(ports)}, the deck wires {' '.join(PORTS)}")
    return plain_deck(DECK, corner, parameters(case, ratio), schematics=STIMULUS_CELLS)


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


def simulate(corner, case, ratio):
    """fl of one case at a line delay of ratio periods, run in a folder of its own."""
    name = f"falselock_{case}_{ratio:.6f}"
    corner = copy.copy(corner)
    corner.folder = corner.folder / name
    output = corner.folder / "falselock.txt"
    output.unlink(missing_ok=True)
    run(deck(corner, case, ratio), corner.folder, name)
    os.replace(output, corner.folder / f"{name}.txt")
    table = read_table(corner.folder / f"{name}.txt")
    frequency = CASES[case][0]
    reads = [FIRST_EDGE + cycles / frequency for cycles in READS]
    return decision(table["time"], table["v(fl)"], table["v(fu)"], reads, corner.vdd)


def check_shape(case, found):
    """Fail unless fl was low and high at the checks as CHECKS asks."""
    if any(found[ratio] != bit for ratio, bit in CHECKS.items()):
        pattern = ", ".join(f"{ratio:g} T: {found[ratio]}" for ratio in sorted(CHECKS))
        raise measure.MeasurementError(f"{case}: fl is not low then high over the checks ({pattern})")


def threshold(decide, limits, outer, width):
    """Line delay in periods at which fl sets, by bisection, and the ratios that were run.

    decide maps a ratio to fl. limits are taken as fl low and high without a run, and outer gives a ratio
    that was run with fl low and one with fl high, beyond them. The result is the middle of the last
    interval, whose ends have both been run.
    """
    low, high = limits
    below, above = outer
    if not below < low < high < above:
        raise measure.MeasurementError(f"search limits {low:g} to {high:g} do not lie inside {below:g} to {above:g}")
    run_low = run_high = False
    tried = []

    def fl(ratio):
        bit = decide(ratio)
        if bit not in (0, 1):
            raise measure.MeasurementError(f"fl at {ratio:g} T is {bit!r}, not 0 or 1")
        tried.append(ratio)
        return bit

    while True:
        while high - low > width:
            middle = (low + high) / 2
            if fl(middle):
                high, run_high = middle, True
            else:
                low, run_low = middle, True
        if not run_low:
            run_low = True
            if fl(low):
                low, high, run_high = below, low, True
                continue
        if not run_high:
            run_high = True
            if not fl(high):
                low, high = high, above
                continue
        return (low + high) / 2, tried


def seeded_threshold(decide, limits, outer, width, seed):
    """The result of threshold(), found from seed, the last interval of another case.

    The points run are those of threshold()'s bisection, limits[0] plus whole intervals of width. From the
    seed's ends the search steps outwards, one interval and then twice as far each time, until fl turns, and
    then halves that span on the same points. Where it would have to leave the limits, threshold() takes over
    with the runs made so far. Returns the threshold and the ratios that were run.
    """
    low, high = limits
    count = int(round((high - low) / width))
    if abs(low + count * width - high) > 1e-9 or count < 1:
        raise measure.MeasurementError(f"the limits {low:g} to {high:g} are not whole intervals of {width:g}")
    first = (seed[0] - low) / width
    if abs(seed[1] - seed[0] - width) > 1e-9 or abs(first - round(first)) > 1e-6 or not 0 <= round(first) < count:
        raise measure.MeasurementError(f"the seed {seed[0]:g} to {seed[1]:g} is not one interval of the search")
    known = {}
    ran = []

    def remembered(ratio):
        for index, bit in known.items():
            if abs(low + index * width - ratio) < 1e-9:
                return bit
        ran.append(ratio)
        return decide(ratio)

    def fl(index):
        if index not in known:
            bit = remembered(low + index * width)
            if bit not in (0, 1):
                raise measure.MeasurementError(f"fl at {low + index * width:g} T is {bit!r}, not 0 or 1")
            known[index] = bit
        return known[index]

    def fallback():
        value, _ = threshold(remembered, limits, outer, width)
        return value, ran

    below = above = None
    start = int(round(first))
    if fl(start):
        above, step = start, 1
        while below is None:
            index = max(above - step, 0)
            if fl(index):
                if index == 0:
                    return fallback()
                above, step = index, step * 2
            else:
                below = index
    else:
        below, step = start, 1
        while above is None:
            index = min(below + step, count)
            if fl(index):
                above = index
            else:
                if index == count:
                    return fallback()
                below, step = index, step * 2
    while above - below > 1:
        middle = (below + above) // 2
        if fl(middle):
            above = middle
        else:
            below = middle
    return low + (below + 0.5) * width, ran


def search(corner, case, seed=None):
    """Threshold of one case in periods and its last interval: the checks first, then the search (from the
    last interval of another case where seed gives one)."""
    found = {ratio: simulate(corner, case, ratio) for ratio in CHECKS}
    check_shape(case, found)
    below = max(ratio for ratio, bit in CHECKS.items() if bit == 0)
    above = min(ratio for ratio, bit in CHECKS.items() if bit == 1)

    def decide(ratio):
        return simulate(corner, case, ratio)

    if seed is None:
        value, _ = threshold(decide, LIMITS, (below, above), WIDTH)
    else:
        value, _ = seeded_threshold(decide, LIMITS, (below, above), WIDTH, seed)
    return value, (value - WIDTH / 2, value + WIDTH / 2)


def main():
    corner = Corner()
    before = child_cpu_seconds()

    # One case is bisected, and the others, each its own search from that case's last interval, run side by
    # side. A last interval outside the limits lies off the bisection's points, so the others then bisect too.
    thresholds = {FIRST_CASE: search(corner, FIRST_CASE)}
    others = [case for case in CASES if case != FIRST_CASE]
    seed = thresholds[FIRST_CASE][1]
    if not LIMITS[0] <= seed[0] < seed[1] <= LIMITS[1]:
        seed = None
    thresholds |= dict(zip(others, side_by_side(lambda case: search(corner, case, seed), others)))
    thresholds = {case: value for case, (value, _) in thresholds.items()}
    for case in CASES:
        print(f"threshold_periods_{case} = {thresholds[case]:.4f}")
    for case in ROW_CASES:
        print(f"threshold_periods = {thresholds[case]:.4f}")
    print(f"threshold_ps_d50 = {thresholds['d50'] / CASES['d50'][0] * 1e12:.2f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
