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
CYCLES = 4

# Skew is d8 minus d0. Nine halvings of 32 ps leave a bracket of 0.0625 ps. The bracket is centred on the
# source skew that lines d8 up with d0, so a restorer slowed by its own load still lands inside it.
SPAN = 16e-12
STEPS = 9

# d8 may sit this far from d0 at equal sources. Beyond a quarter period the flop and the PFD start to pair
# edges of different cycles, so the bench cannot judge them.
MISALIGNED = PERIOD / 4
RESOLUTION = 0.1e-12

# The PFD's zero is interpolated between runs at most this far apart, with at most five extra runs
ZERO_BRACKET = 1e-12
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


def bisect(decide, low, high, steps):
    """The two results that bracket the skew at which decide turns from early to late.

    decide(skew) returns a mapping with "late" and the measured "skew". It must be early at low and late at
    high, and the bracket is halved steps times.
    """
    below, above = decide(low), decide(high)
    if below["late"] or not above["late"]:
        raise measure.MeasurementError(f"the flop reads {'late' if below['late'] else 'early'} at "
                                       f"{low * 1e12:.2f} ps and {'late' if above['late'] else 'early'} at "
                                       f"{high * 1e12:.2f} ps, so its threshold is not between them")
    for _ in range(steps):
        middle = (low + high) / 2
        result = decide(middle)
        if result["late"]:
            high, above = middle, result
        else:
            low, below = middle, result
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


def pfd_zero(results, decide=None, bracket=ZERO_BRACKET, steps=ZERO_STEPS):
    """The PFD's zero: the skew d8 minus d0 at which its up and dn outputs, each under its pump switch gates,
    give pulses of equal width at VDD/2 in one comparison.

    This is the PFD's own balance point. It leaves out the pump, whose switches turn at their own thresholds
    and whose filter side takes upb and dn. The runs of the flop's bisection are used first. Where the two
    that bracket the zero lie more than bracket apart, decide(source skew) runs their midpoint, at most steps
    times, and the zero is then interpolated linearly between the bracketing pair.
    """
    runs = list(results)
    below, above = zero_bracket(runs)
    for _ in range(steps):
        if above["skew"] - below["skew"] <= bracket or decide is None:
            break
        runs.append(decide((below["source"] + above["source"]) / 2))
        below, above = zero_bracket(runs)
    if decide is not None and above["skew"] - below["skew"] > bracket:
        width = (above["skew"] - below["skew"]) * 1e12
        raise measure.MeasurementError(f"the PFD's zero is still bracketed by {width:.2f} ps")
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

    below, above = bisect(decide, *centred_span(decide(0.0)), STEPS)
    flop = threshold(below, above)
    zero = pfd_zero(results, decide)
    print(f"threshold_ps = {flop * 1e12:.3f}")
    print(f"zero_ps = {zero * 1e12:.3f}")
    print(f"offset_ps = {abs(flop - zero) * 1e12:.3f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
