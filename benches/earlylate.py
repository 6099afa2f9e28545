#!/usr/bin/env python3
"""Early/late bench: dll_earlylate's threshold, behind its own routes, against dll_pfd's zero on the same d0 and d8."""

import pathlib
import re

import numpy as np

import measure
from pfd import lock_swing
from spicerun import ROOT, Corner, SimulationError, child_cpu_seconds, plain_deck, read_table, run, run_bench

DECK = pathlib.Path(__file__).resolve().parent / "earlylate.sp"
DRIVERS = ["BUFx2_ASAP7_75t_R"]

# The deck wires these ports by position, so a cell whose ports change must stop the bench.
PORTS = {"dll_pfd": "ref fb en refen fu up upb dn dnb vdd vss", "dll_earlylate": "t0 t8 q vdd vss",
         "dll_tapbuf": "inp inn out vreg vdd vss", "dll_flop_routes": "d0 d8 e0 e8 vss"}
LINE = ROOT / "cells/dll_line.sp"

PERIOD = 250e-12
START = 100e-12

# q is read after the second and third d0 edges. The flop decided the same way after every edge at tt, and the
# skew on d0 and d8 and the UP and DN widths of the third cycle agree with the fourth's to 0.001 ps, so a
# fourth cycle adds nothing. The first edge is never read: in a two-cycle run at ff_cold, 0.02 ps from the
# threshold, the flop decided after it the other way from after the second.
CYCLES = 3

# Skew is d8 minus d0. The flop's threshold is searched for within SPAN either side of the source skew that
# lines d8 up with d0, so a restorer slowed by its own load still lands inside. From the run at equal sources
# the source skew steps away on the side the flop points to, FIRST_STEP and then GROWTH times further each
# time, until the decision turns. The bracket is then halved, at most STEPS times, until it is RESOLUTION
# wide. Near the threshold at tt the flop then takes five runs where a bisection of the whole span took twelve.
SPAN = 16e-12
FIRST_STEP = 0.5e-12
GROWTH = 4
STEPS = 12

# d8 may sit this far from d0 at equal sources. Beyond a quarter period the flop and the PFD start to pair
# edges of different cycles, so the bench cannot judge them.
MISALIGNED = PERIOD / 4
RESOLUTION = 0.1e-12

# The PFD's zero is interpolated between two runs at most ZERO_BRACKET apart that straddle it. Each extra run
# is aimed by a secant through the runs nearest the zero and lands ZERO_NUDGE past its estimate, on the side
# that still lacks a near run, so that one or two runs close the bracket. At most ZERO_STEPS are run.
ZERO_BRACKET = 1e-12
ZERO_NUDGE = 0.25e-12
ZERO_STEPS = 5

# q is read this far into the last two cycles, after the decision and before the next d0 edge
READ = 0.65


def cell_ports(netlist_text, cell):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*)*)", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the netlist holds no .subckt {cell}")
    return (match.group(1) + match.group(2).replace("\n+", " ")).split()


def check_ports(netlist_text):
    for cell, ports in PORTS.items():
        found = cell_ports(netlist_text, cell)
        if found != ports.split():
            raise SimulationError(f"{cell} has ports {' '.join(found)}, the deck wires {ports}")


def comparison(table, vdd, period=PERIOD, start=START, cycles=CYCLES):
    """Skew, flop decision and UP and DN widths of the last comparison in one run.

    late is True when the flop judged d8 later than d0 (q low) after each of the last two d0 edges. A q near
    mid-rail or two different decisions at one skew fail the run.
    """
    for name in ("time", "v(d0)", "v(d8)", "v(up)", "v(dn)", "v(early_late)"):
        if name not in table:
            raise measure.MeasurementError(f"column {name} is missing")
    time = table["time"]
    half = vdd / 2
    d0 = measure.crossings(time, table["v(d0)"], half, "rise")
    d8 = measure.crossings(time, table["v(d8)"], half, "rise")
    if d0.size != cycles or d8.size != cycles:
        raise measure.MeasurementError(f"{d0.size} d0 and {d8.size} d8 edges, {cycles} of each expected")
    edge = d0[-1]
    skew = d8[-1] - edge

    decisions = []
    for cycle in (cycles - 2, cycles - 1):
        moment = start + (cycle + READ) * period
        if moment > time[-1]:
            raise measure.MeasurementError("the run ends before q is read")
        level = float(np.interp(moment, time, table["v(early_late)"]))
        if 0.25 * vdd < level < 0.75 * vdd:
            raise measure.MeasurementError(f"q is {level:.3f} V at {moment * 1e12:.1f} ps, undecided")
        decisions.append(level < half)
    if decisions[0] != decisions[1]:
        raise measure.MeasurementError(f"the flop decided both ways at a skew of {skew * 1e12:.3f} ps")

    widths = {}
    for name in ("up", "dn"):
        low, high = edge - period / 3, edge + period / 2
        rises = [moment for moment in measure.crossings(time, table[f"v({name})"], half, "rise") if low < moment < high]
        falls = [moment for moment in measure.crossings(time, table[f"v({name})"], half, "fall") if low < moment < high]
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise measure.MeasurementError(f"{name} has {len(rises)} rising and {len(falls)} falling edges "
                                           "in the last comparison, one pulse expected")
        widths[name] = falls[0] - rises[0]
    return {"skew": skew, "late": decisions[-1], "up": widths["up"], "dn": widths["dn"]}


def search(decide, start, low, high, first=FIRST_STEP, growth=GROWTH, resolution=RESOLUTION, steps=STEPS):
    """The two results that bracket the skew at which the flop turns from early to late.

    decide(source skew) returns a mapping with "late", the measured "skew" and its "source". Where d8 lags or
    leads d0 by more than first in the start run, the search starts instead from a run at the middle of low and
    high, where they meet. From there, source skews step away on the side the decision points to, first and
    then growth times further each time, but never past low or high, until the decision turns. The bracket is
    then halved until the measured skews lie within resolution, at most steps times.
    """
    if abs(start["skew"]) > first:
        start = decide((low + high) / 2)
    direction = -1.0 if start["late"] else 1.0
    limit = low if start["late"] else high
    last, distance = start, first
    while True:
        source = start["source"] + direction * distance
        source = max(source, low) if direction < 0 else min(source, high)
        result = decide(source)
        if result["late"] != start["late"]:
            break
        if source == limit:
            raise measure.MeasurementError(f"the flop reads {'late' if start['late'] else 'early'} from "
                                           f"{start['source'] * 1e12:.2f} to {limit * 1e12:.2f} ps at the sources, "
                                           "so its threshold is not within the span")
        last, distance = result, distance * growth
    below, above = (result, last) if start["late"] else (last, result)

    for _ in range(steps):
        if above["skew"] - below["skew"] <= resolution:
            break
        middle = decide((below["source"] + above["source"]) / 2)
        if middle["late"]:
            above = middle
        else:
            below = middle
    return below, above


def centred_span(aligned, span=SPAN, limit=MISALIGNED):
    """Source skews span either side of the one at which d8 meets d0, from a run at zero source skew."""
    offset = aligned["skew"] - aligned["source"]
    if not np.isfinite(offset) or abs(offset) > limit:
        raise measure.MeasurementError(f"d8 lags d0 by {offset * 1e12:.2f} ps at equal sources, more than "
                                       f"{limit * 1e12:g} ps")
    return -offset - span, -offset + span


def threshold(below, above, resolution=RESOLUTION):
    """Skew midway between the bracketing runs, as measured on d0 and d8."""
    width = above["skew"] - below["skew"]
    if not 0 < width <= resolution:
        raise measure.MeasurementError(f"the measured bracket is {width * 1e12:.3f} ps wide, not within "
                                       f"0 to {resolution * 1e12:g} ps")
    return (below["skew"] + above["skew"]) / 2


def zero_bracket(results):
    """The two runs, by skew, between which UP minus DN changes sign; UP must widen as d8 comes later."""
    skews = np.array([result["skew"] for result in results], dtype=float)
    difference = np.array([result["up"] - result["dn"] for result in results], dtype=float)
    if skews.size < 2 or not np.all(np.isfinite(skews)) or not np.all(np.isfinite(difference)):
        raise measure.MeasurementError("too few runs, or a run without figures, to find the PFD's zero")
    order = np.argsort(skews)
    difference = difference[order]
    changes = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    if changes.size != 1:
        raise measure.MeasurementError(f"UP minus DN changes sign {changes.size} times over the skews run")
    index = changes[0]
    if difference[index] > difference[index + 1]:
        raise measure.MeasurementError("UP narrows as d8 comes later, so UP and DN are swapped")
    return results[order[index]], results[order[index + 1]]


def zero_estimate(runs, nudge=ZERO_NUDGE):
    """Skew d8 minus d0 at which the secant through the run nearest the PFD's zero (by UP minus DN) and the next
    nearest at least nudge away from it crosses zero. UP must widen as d8 comes later."""
    ordered = sorted(runs, key=lambda result: abs(result["up"] - result["dn"]))
    nearest = ordered[0]
    others = [result for result in ordered[1:] if abs(result["skew"] - nearest["skew"]) >= nudge]
    other = others[0] if others else ordered[1]
    rise = (other["up"] - other["dn"]) - (nearest["up"] - nearest["dn"])
    run = other["skew"] - nearest["skew"]
    if run == 0 or rise / run <= 0:
        raise measure.MeasurementError("UP does not widen as d8 comes later, so UP and DN are swapped")
    return nearest["skew"] - (nearest["up"] - nearest["dn"]) * run / rise


def next_zero_run(runs, bracket=ZERO_BRACKET, nudge=ZERO_NUDGE):
    """Source skew of the next run toward the PFD's zero, or None once two runs at most bracket apart straddle it."""
    skews = np.array([result["skew"] for result in runs], dtype=float)
    difference = np.array([result["up"] - result["dn"] for result in runs], dtype=float)
    if skews.size < 2 or not np.all(np.isfinite(skews)) or not np.all(np.isfinite(difference)):
        raise measure.MeasurementError("too few runs, or a run without figures, to find the PFD's zero")
    late = [result for result in runs if result["up"] - result["dn"] >= 0]
    early = [result for result in runs if result["up"] - result["dn"] < 0]
    above = min(late, key=lambda result: result["skew"]) if late else None
    below = max(early, key=lambda result: result["skew"]) if early else None
    if above and below:
        below, above = zero_bracket(runs)
        if above["skew"] - below["skew"] <= bracket:
            return None
    estimate = zero_estimate(runs, nudge)
    if above and below:
        estimate = min(max(estimate, below["skew"]), above["skew"])
        later = above["skew"] - estimate > estimate - below["skew"]
    else:
        later = above is None
    target = estimate + nudge if later else estimate - nudge
    nearest = min(runs, key=lambda result: abs(result["skew"] - target))
    return target - (nearest["skew"] - nearest["source"])


def pfd_zero(results, decide=None, bracket=ZERO_BRACKET, steps=ZERO_STEPS):
    """The PFD's zero: the skew d8 minus d0 at which its up and dn outputs, each under its pump switch gates,
    give pulses of equal width at VDD/2 in one comparison.

    This is the PFD's own balance point. It leaves out the pump, whose switches turn at their own thresholds
    and whose filter side takes upb and dn. The runs of the flop's search are used first. Until two runs at
    most bracket apart straddle the zero, decide(source skew) runs the point that next_zero_run aims at, at most
    steps times. The zero is then interpolated linearly between the straddling pair.
    """
    runs = list(results)
    if decide is not None:
        for _ in range(steps):
            source = next_zero_run(runs, bracket)
            if source is None:
                break
            runs.append(decide(source))
        if next_zero_run(runs, bracket) is not None:
            raise measure.MeasurementError(f"the PFD's zero is not yet straddled by two runs within "
                                           f"{bracket * 1e12:g} ps after {steps} extra runs")
    below, above = zero_bracket(runs)
    low = below["up"] - below["dn"]
    high = above["up"] - above["dn"]
    return float(below["skew"] + low / (low - high) * (above["skew"] - below["skew"]))


def main():
    corner = Corner()
    before = child_cpu_seconds()
    check_ports(corner.netlist.read_text() + "\n" + LINE.read_text())
    swing, _, _ = lock_swing(corner, PERIOD)
    print(f"vline_v = {swing:.4f}")
    results = []

    def decide(skew):
        folder = corner.folder / f"run{len(results)}"
        output = folder / "earlylate.txt"
        output.unlink(missing_ok=True)
        params = {"skew": skew, "period": PERIOD, "start": START, "cycles": CYCLES, "vline": swing}
        deck = plain_deck(DECK, corner, params=params, schematics=DRIVERS, parent="dll_line")
        run(deck, folder, "earlylate")
        result = comparison(read_table(output), corner.vdd) | {"source": skew}
        results.append(result)
        print(f"* skew {skew * 1e12:+.4f} ps at the sources, {result['skew'] * 1e12:+.4f} ps on d0 and d8: "
              f"{'late' if result['late'] else 'early'}, UP {result['up'] * 1e12:.3f} ps, "
              f"DN {result['dn'] * 1e12:.3f} ps")
        return result

    aligned = decide(0.0)
    below, above = search(decide, aligned, *centred_span(aligned))
    flop = threshold(below, above)
    zero = pfd_zero(results, decide)
    print(f"threshold_ps = {flop * 1e12:.3f}")
    print(f"zero_ps = {zero * 1e12:.3f}")
    print(f"offset_ps = {abs(flop - zero) * 1e12:.3f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
