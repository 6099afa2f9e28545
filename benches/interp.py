#!/usr/bin/env python3
"""Interpolator linearity, first edges after code changes and detector tap skew at 3 and 4 GHz, line in lock."""

import copy
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import macrocut
import measure
import startup
from macro import STIMULUS_CELLS
from spicerun import (ROOT, Corner, SimulationError, child_cpu_seconds, merged_parallel, plain_deck, read_table, run,
                      run_bench, workers)

DECK = pathlib.Path(__file__).resolve().parent / "interp.sp"
FREQUENCIES = {"3g": 3e9, "4g": 4e9}
CODES = 64

# The two frequencies run side by side, one ngspice process each.

# Every code is held two input cycles and judged on its last one, so the first edge after a change never
# counts towards the linearity.
CYCLES_PER_CODE = 2

# cycles at code 0 between the line's release and the first window
START_CYCLES = 6

# Step limit, as in the line and loop benches. The trap steps stay at the limit through the edges, and in a
# short run at tt and 4 GHz a 5 ps limit (50 steps a cycle) moved d8 - d0 by 1.0 ps and clk_out by 1.1 ps
# against 2.5 ps, more than the line is held to. The 3 GHz run keeps 2.5 ps as well. Rerun at tt with the
# same held vctrl, limits of 3.33 ps (100 steps a cycle) and 5 ps shifted its codes' held delays unequally,
# by a spread of 0.9 and 1.6 ps, and moved its DNL from 0.15 to 0.27 and 0.31 LSB, for 16% and 30% less CPU.
MAX_STEP = 2.5e-12

# In the sweep each window is a 64th of a period longer than its cycles, so the code change moves with the
# selected phase pair and sits at the same place in every window. It lands CHANGE_PHASE of a period after the
# rise of the lower phase of the new code, where every phase the codes on either side select is low. The
# buffered phases are high for 53 to 57% of a period (ff_cold to ss_hot at 4 GHz), so the change sits midway
# between the last fall of those phases at ss_hot and the next rise.
CHANGE_PHASE = 0.78

# The icode pins follow their sources by about PIN_DELAY.
PIN_DELAY = 10e-12

# A sweep change at the icode pins must lie this far from every edge of the phases it selects between.
CLEARANCE = 10e-12

# Named cases: the code steps back and forth between these pairs at 2 * NAMED_OFFSETS changes, each window
# 1/(2 * NAMED_OFFSETS) of a period longer than its cycles, so each direction lands at NAMED_OFFSETS offsets
# spread evenly across the input cycle. The logic changes icode on a fixed phase of clk_div, and where that
# falls against the selected phases depends on the code and the corner, so every offset can occur.
# The worst change of a case shows at one offset only (32 to 31 at tt read 5.23 LSB there and at most
# 0.96 LSB at the other seven), so either half of the eight offsets misses the worst of one case.
NAMED_OFFSETS = 8

# The named cases run at 4 GHz, where an edge is in flight for the largest share of the cycle. At 3 GHz the
# sweep's changes alone are judged.
NAMED_AT = ("4g",)

# Lock: the held vctrl is corrected by secant steps, until d8 - d0 is within LOCK_AIM of one period. Two short
# runs of the same deck at code 0 give the first two points (SEARCH_RUNS), and the measurement run itself is
# the third. It reads the same d8 - d0 as a short run at its vctrl within 0.04 ps (the lock runs and the
# measurement runs of the same bench at tt and ss_hot), so a third short run only repeated it. A measurement
# run that misses LOCK_AIM is run again at the next secant step, up to LOCK_RUNS points in all, and the last
# one must hold the line within HELD_LIMIT.
LOCK_AIM = 0.2e-12
HELD_LIMIT = 0.5e-12
LOCK_RUNS = 4
SEARCH_RUNS = 2
LOCK_CYCLES = 4

# The 4 GHz measurement run goes on this many periods at code 0 after its last window, and the small deck
# replays the last of them.
REPLAY_TAIL = 3

# Held vctrl may leave the bias window by this much while the lock is sought.
WIDENING = 0.1

# Blocks whose outputs the bench never reads, cut from the macro with their input devices left as loads.
# The PFD and the early/late flop stay whole, because their input devices alone are not the load that d0 and
# d8 see: with them cut too the tap skew read 0.362 ps at tt and 4 GHz against 0.286 ps on the whole macro.
# The pump's outputs go only to vctrl, which a source holds.
CUT = ["xdiv", "xcp", "xfl", "xwin"]

# Small deck for the named cases: the macro without the line's stages, the regulator, the detectors, the
# divider, the pump, the false-lock circuit and the window. The cut blocks keep their input devices as loads,
# so nbias, clk and the false-lock taps see what they see in the macro. The line keeps its nine output
# restorers and their wire loads, and the bench replays their tap inputs and vreg from the held line.
SMALL_DECK = pathlib.Path(__file__).resolve().parent / "interp_small.sp"
SMALL_CUT = CUT + ["xldo", "xpfd", "xel"]
LINE_CUT = (["xpre", "xzpre", "xbpre", "xfirst", "xzfirst", "xbfirst"] + [f"xs{index}" for index in range(9)]
            + ["xdummy", "xldum", "xlbum", "nlpp", "nlnp", "nlpn", "nlnn", "xd0", "xd8"]
            + [f"xz{index}" for index in range(1, 8)])
RESTORERS = [f"xb{index}" for index in range(9)]
REPLAYED = [f"v(xdut.xline.tap{index}{half})" for index in range(9) for half in "pn"] + ["v(xdut.vreg)"]

# The replay repeats the last whole period of the accepted lock run. Its two ends may differ by at most
# REPLAY_SEAM on any node, and its points are thinned to those that linear interpolation needs within
# REPLAY_TOLERANCE (0.2 mV is about 0.01 ps on a tap edge).
REPLAY_SEAM = 5e-3
REPLAY_TOLERANCE = 0.2e-3

# Small deck runs settle this many cycles from their operating point before a code counts as held.
SMALL_SETTLE = 3

# The codes around the judged changes are held this many cycles, each judged on its last.
HOLD_CYCLES = 3

# Named changes by direction, for the comparison of the two decks at tt.
DIRECTIONS = {"up": ("31_32", "63_0"), "down": ("32_31", "0_63")}
PAIRS = (("31_32", "32_31"), ("63_0", "0_63"))
DIFFERENCE_AT = ("tt",)

SMALL_WAVES = (["time", "v(clk_in)", "v(clk_out)", "v(xdut.iout)"] + [f"v(xdut.ip{index})" for index in range(8)]
               + [f"v(icode{bit})" for bit in range(6)])

# dll_bias does not depend on the filter voltage, so any vctrl serves for its levels.
BIAS_VCTRL = 0.3

WAVES = (["time", "v(clk_in)", "v(clk_out)", "v(xdut.iout)"] + [f"v(xdut.ip{index})" for index in range(8)]
         + [f"v(icode{bit})" for bit in range(6)]
         + ["v(xdut.xline.tap0p)", "v(xdut.xline.tap0n)", "v(xdut.xline.tap8p)", "v(xdut.xline.tap8n)",
            "v(xdut.vreg)", "v(xdut.d0)", "v(xdut.d8)"])


def wrap(value, period):
    """value taken modulo the period into [-T/2, T/2)."""
    return np.mod(np.asarray(value, dtype=float) + period / 2, period) - period / 2


# code schedule

def release_cycles(period):
    return round(linechar.SETTLE / period)


def schedule(period, lag, named=True):
    """Code changes [(source time, old code, new code, case)] and the end of the last window at the pins, for
    ip0 rising LAG after the clock source's edges (which come at half a period and every period after).

    The sweep counts up from code 0 to 63 and back to 0, two cycles and a 64th of a period a code. The named
    cases are placed inside it: after code 31 the code steps between 31 and 32, and after the wrap between 0
    and 63. Each named segment lasts a whole number of periods, so the sweep resumes at its own placement.
    """
    offset = np.mod(0.5 + CHANGE_PHASE + (lag - PIN_DELAY) / period, 1.0)
    start = (release_cycles(period) + START_CYCLES + 1 + round(float(offset), 6)) * period
    step = CYCLES_PER_CODE * period + period / CODES
    named_step = CYCLES_PER_CODE * period + period / (2 * NAMED_OFFSETS)

    changes = []
    moment = start

    def segment(low, high, first):
        nonlocal moment
        if not named:
            return
        codes = (low, high) if first == low else (high, low)
        for index in range(2 * NAMED_OFFSETS):
            old, new = codes[index % 2], codes[(index + 1) % 2]
            changes.append((moment + index * named_step, old, new, f"{old}_{new}"))
        moment += 2 * NAMED_OFFSETS * named_step

    for code in range(1, CODES + 1):
        moment += step
        if code == 32:
            segment(31, 32, 31)
        changes.append((moment, code - 1, code % CODES, "sweep"))
    moment += step
    segment(63, 0, 0)
    return changes, moment + PIN_DELAY


def code_sources(changes, edge=10e-12, initial=0):
    """icode.inc: PWL sources for icode0 to icode5, the initial code at the start and each change the middle of
    an edge."""
    lines = []
    for bit in range(6):
        points = [(0.0, (initial >> bit) & 1)]
        for moment, old, new, _ in changes:
            before, after = (old >> bit) & 1, (new >> bit) & 1
            if before != points[-1][1]:
                raise SimulationError(f"icode{bit}: the changes do not follow one another")
            if after != before:
                points += [(moment - edge / 2, before), (moment + edge / 2, after)]
        if len(points) == 1:
            lines.append(f"Vicode{bit} icode{bit}_src 0 {'{vdd}' if points[0][1] else '0'}")
            continue
        pairs = " ".join(f"{moment:.7e} {'{vdd}' if level else '0'}" for moment, level in points)
        lines.append(f"Vicode{bit} icode{bit}_src 0 PWL({pairs})")
    return "\n".join(lines) + "\n"


def sweep_phase(period, lag, code):
    """Where in the input cycle the sweep changes into code, as a source time modulo the period."""
    offset = np.mod(0.5 + CHANGE_PHASE + (lag - PIN_DELAY) / period, 1.0)
    return float(np.mod((round(float(offset), 6) + code / CODES) * period, period))


def placed(after, moment, period):
    """The first time from `after` on that lies a whole number of periods from moment."""
    return float(after + np.mod(moment - after, period))


def segment_schedule(period, lag, pair):
    """Changes, initial code, settled time and end of a small deck run of one named pair.

    The changes of the pair land where schedule() puts them in the input cycle. Before them the run holds the
    pair's codes HOLD_CYCLES and a cycle each, the second reached by a bridge at the sweep's own place, to give their held
    edges."""
    named = [change for change in schedule(period, lag)[0] if change[3] in pair]
    if len(named) != 2 * NAMED_OFFSETS:
        raise SimulationError(f"the schedule holds {len(named)} changes of {' and '.join(pair)}")
    settled = SMALL_SETTLE * period
    _, first_old, initial, _ = named[0]
    bridge = placed(settled + (HOLD_CYCLES + 1) * period, sweep_phase(period, lag, first_old), period)
    shift = placed(bridge + (HOLD_CYCLES + 1) * period, named[0][0], period) - named[0][0]
    changes = [(bridge, initial, first_old, "bridge")] + [(moment + shift, old, new, case)
                                                          for moment, old, new, case in named]
    end = changes[-1][0] + CYCLES_PER_CODE * period + period / (2 * NAMED_OFFSETS) + PIN_DELAY
    return changes, initial, settled, end


def difference_schedule(period, lag, worst):
    """Changes, initial code, settled time and end of the runs that compare the decks at the worst named
    change of each direction, each given as (source time, old code, new code, case).

    Each change lands where it did in its small deck run, after its new and then its old code were held
    HOLD_CYCLES and a cycle each. The line is released as in the measurement runs."""
    settled = (release_cycles(period) + START_CYCLES) * period
    initial = worst[0][2]
    code, after, changes = initial, settled + (HOLD_CYCLES + 1) * period, []
    for moment, old, new, case in worst:
        for target in (new, old):
            if target != code:
                bridge = placed(after, sweep_phase(period, lag, target), period)
                changes.append((bridge, code, target, "bridge"))
                code, after = target, bridge + (HOLD_CYCLES + 1) * period
        change = placed(after, moment, period)
        changes.append((change, old, new, case))
        code, after = new, change + HOLD_CYCLES * period
    return changes, initial, settled, after + PIN_DELAY


# waveform measurements

def rises(time, value, level):
    return measure.crossings(time, value, level, "rise")


def pin_changes(time, pins, vdd, changes, period):
    """(earliest, latest) icode pin crossing of each change, searched from its source time on."""
    crossings = np.sort(np.concatenate([measure.crossings(time, pin, vdd / 2, edge)
                                        for pin in pins for edge in ("rise", "fall")]))
    earliest, latest = [], []
    for moment, old, new, _ in changes:
        near = crossings[(crossings > moment - PIN_DELAY) & (crossings < moment + period / 8)]
        if near.size == 0:
            raise measure.MeasurementError(f"no icode pin changes near {moment * 1e9:.4f} ns ({old} to {new})")
        earliest.append(float(near.min()))
        latest.append(float(near.max()))
    return np.array(earliest), np.array(latest)


def change_clearance(time, phases, changes, vdd):
    """Least distance from each change, given as (pin time, old code, new code), to an edge of the phases
    that the codes on either side select. Every selected phase must also sit at one level at the change."""
    edges = [np.sort(np.concatenate([measure.crossings(time, phase, vdd / 2, edge) for edge in ("rise", "fall")]))
             for phase in phases]
    least = np.inf
    for moment, before, after in changes:
        chosen = {before >> 3, ((before >> 3) + 1) % 8, after >> 3, ((after >> 3) + 1) % 8}
        levels = {bool(np.interp(moment, time, phases[index]) > vdd / 2) for index in chosen}
        if len(levels) != 1:
            raise measure.MeasurementError(f"the change from code {before} to {after} lands while its phases differ")
        for index in chosen:
            if edges[index].size:
                least = min(least, float(np.min(np.abs(edges[index] - moment))))
    return least


def edge_after(output, moment, period, what):
    """The first clk_out rise after moment, which must come within a period."""
    following = output[output > moment]
    if following.size == 0 or following[0] > moment + period:
        raise measure.MeasurementError(f"clk_out missed {what}")
    return float(following[0])


def delay_of(edge, reference, what):
    """Delay of a clk_out edge after the clk_in rise before it."""
    before = reference[reference <= edge]
    if before.size == 0:
        raise measure.MeasurementError(f"no clk_in edge before {what}")
    return float(edge - before[-1])


def first_edges(output, launches, old, new, start, finish, period, index):
    """(launches of the new code's lower phase in the window, first edge, edge in flight or None) of the
    window from start to finish that follows the change from old to new."""
    lower = launches[new >> 3]
    inside = lower[(lower >= start) & (lower < finish)]
    if inside.size == 0:
        raise measure.MeasurementError(f"window {index} (code {new}) holds no launching edge")
    earlier = launches[old >> 3][launches[old >> 3] < start]
    in_flight = None
    if earlier.size:
        edge = edge_after(output, earlier[-1], period, f"the last edge of code {old} before window {index}")
        in_flight = edge if edge > start else None
    first = edge_after(output, inside[0], period, f"the first edge of code {new} in window {index}")
    if in_flight is not None and abs(first - in_flight) < period / 4:
        # the edge launched first after the change left with the old code's launch, so the next one is
        # the first that the new code launches alone
        if inside.size < 2:
            raise measure.MeasurementError(f"window {index} (code {new}) ends before its first own edge")
        first = edge_after(output, inside[1], period, f"the second edge of code {new} in window {index}")
    return inside, first, in_flight


def held_edge(output, decisions, inside, first, finish, period, code):
    """The edge launched last in a window, which must follow its first edge and be decided before the window
    ends."""
    last = edge_after(output, inside[-1], period, f"the held edge of code {code}")
    if first is not None and last <= first:
        raise measure.MeasurementError(f"code {code} has no held edge after its first edge")
    decided = decisions[decisions < last]
    if decided.size == 0 or decided[-1] < last - period / 2:
        raise measure.MeasurementError(f"iout did not rise before the held edge of code {code}")
    if decided[-1] >= finish:
        raise measure.MeasurementError(f"the held edge of code {code} was still in the interpolator at the "
                                       f"next change")
    return last


def run_edges(table, names, period, vdd, end):
    """Time, code pins and the rises of clk_in, clk_out, iout and the eight phases of one run's waveforms,
    which must hold every one of `names` and reach a period past `end`."""
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.MeasurementError("missing from the waveforms: " + ", ".join(missing))
    time = table["time"]
    if time[-1] < end + 0.99 * period:
        raise measure.MeasurementError("the run stops before the last window is measured")
    pins = [table[f"v(icode{bit})"] for bit in range(6)]
    reference = rises(time, table["v(clk_in)"], vdd / 2)
    output = rises(time, table["v(clk_out)"], vdd / 2)
    decisions = rises(time, table["v(xdut.iout)"], vdd / 2)
    if reference.size == 0 or output.size == 0 or decisions.size == 0:
        raise measure.MeasurementError("clk_in, iout or clk_out never rises")
    launches = [rises(time, table[f"v(xdut.ip{index})"], vdd / 2) for index in range(8)]
    return time, pins, reference, output, decisions, launches


def code_edges(table, period, vdd, changes, end):
    """Held delay of every code and the edges after every change, from one run's waveforms.

    Returns ({code: held delay}, [(old, new, case, first delay, in-flight delay or None)], [(code, start,
    end)] of the sweep windows, least clearance of a sweep change). A code's window runs from its change at
    the pins to the next one. The edge of a cycle is the first clk_out rise after a rise of the code's lower
    phase, which launches it. A sweep code is held on its last cycle, whose decision (iout rising) must come
    before the next change. The edge launched by the old code's last launch before the change is in flight
    when it reaches clk_out after the change. The first edge after the change is the first one launched after
    it, unless that is the same edge as the one in flight, in which case it is the next.
    """
    time, pins, reference, output, decisions, launches = run_edges(table, WAVES, period, vdd, end)

    earliest, latest = pin_changes(time, pins, vdd, changes, period)
    ends = list(earliest[1:]) + [end]
    sweep = [index for index, change in enumerate(changes) if change[3] == "sweep"]
    phases = [table[f"v(xdut.ip{index})"] for index in range(8)]
    clearance = change_clearance(time, phases, [(pin, changes[index][1], changes[index][2])
                                                for index in sweep for pin in (earliest[index], latest[index])], vdd)

    held, records, windows = {}, [], []
    for index, ((_, old, new, case), start, finish) in enumerate(zip(changes, earliest, ends)):
        inside, first, in_flight = first_edges(output, launches, old, new, start, finish, period, index)
        records.append((old, new, case, delay_of(first, reference, "an edge"),
                        None if in_flight is None else delay_of(in_flight, reference, "an edge")))
        if case != "sweep":
            continue
        if inside.size != CYCLES_PER_CODE:
            raise measure.MeasurementError(f"window {index} (code {new}) holds {inside.size} launching edges, "
                                           f"{CYCLES_PER_CODE} expected")
        last = held_edge(output, decisions, inside, first, finish, period, new)
        if new in held:
            raise measure.MeasurementError(f"code {new} is held twice in the sweep")
        held[new] = delay_of(last, reference, f"the held edge of code {new}")
        windows.append((new, float(start), float(finish)))
    if sorted(held) != list(range(CODES)):
        raise measure.MeasurementError(f"the sweep held {len(held)} of the {CODES} codes")
    return held, records, windows, clearance


def bridged_edges(table, period, vdd, changes, end, initial, settled):
    """Held delays and first edges of a run whose judged changes follow bridges.

    Returns ({code: held delay}, [(old, new, case, first delay, in-flight delay or None)] of the judged
    changes). The window before the first change, from `settled` on, and the window of every bridge hold
    their code at least HOLD_CYCLES cycles and give its held edge. A code held in more than one such window
    takes the mean of its held edges.
    """
    time, pins, reference, output, decisions, launches = run_edges(table, SMALL_WAVES, period, vdd, end)
    if not changes or changes[0][1] != initial:
        raise measure.MeasurementError(f"the first change does not leave the initial code {initial}")

    earliest, _ = pin_changes(time, pins, vdd, changes, period)
    starts = [settled] + list(earliest)
    finishes = list(earliest) + [end]
    windows = [(initial, initial, "bridge")] + [(old, new, case) for _, old, new, case in changes]
    held, records = {}, []
    for index, ((old, new, case), start, finish) in enumerate(zip(windows, starts, finishes)):
        if case == "bridge":
            lower = launches[new >> 3]
            inside = lower[(lower >= start) & (lower < finish)]
            # The next change lands anywhere in the cycle, so the edge launched last may still be in the
            # interpolator then. The one before it is held as well.
            if inside.size > HOLD_CYCLES:
                edge = edge_after(output, inside[-1], period, f"the last edge of code {new}")
                if decisions[decisions < edge][-1:].size and decisions[decisions < edge][-1] >= finish:
                    inside = inside[:-1]
            if inside.size < HOLD_CYCLES:
                raise measure.MeasurementError(f"window {index} holds code {new} for {inside.size} cycles, "
                                               f"{HOLD_CYCLES} needed")
            last = held_edge(output, decisions, inside, None, finish, period, new)
            held.setdefault(new, []).append(delay_of(last, reference, f"the held edge of code {new}"))
            continue
        _, first, in_flight = first_edges(output, launches, old, new, start, finish, period, index)
        records.append((old, new, case, delay_of(first, reference, "an edge"),
                        None if in_flight is None else delay_of(in_flight, reference, "an edge")))
    if not records:
        raise measure.MeasurementError("the run holds no judged change")
    return {code: float(np.mean(values)) for code, values in held.items()}, records


def worst_by_direction(changes, records, errors):
    """{direction: (source time, old, new, case, error)} of the largest error among the named changes of each
    direction. changes and records list the judged changes in the same order."""
    if len(changes) != len(records) or len(records) != len(errors):
        raise measure.MeasurementError("the judged changes, their edges and their errors do not match")
    worst = {}
    for (moment, old, new, case), error in zip(changes, errors):
        for direction, cases in DIRECTIONS.items():
            if case in cases and (direction not in worst or error > worst[direction][4]):
                worst[direction] = (moment, old, new, case, float(error))
    missing = [direction for direction in DIRECTIONS if direction not in worst]
    if missing:
        raise measure.MeasurementError("no named change goes " + " or ".join(missing))
    return worst


def deck_difference(full, small):
    """(largest |full - small| in LSB, its direction) from {direction: first-edge error} of the two decks."""
    if set(full) != set(small) or not full:
        raise measure.MeasurementError("the two decks were not judged on the same directions")
    direction = max(sorted(full), key=lambda name: abs(full[name] - small[name]))
    return abs(full[direction] - small[direction]), direction


def first_edge_errors(records, held, period):
    """Distance in LSB of the edges after each change, one value a change.

    The first edge launched after a change is judged against the new code's held edge. An edge already in
    flight may lie anywhere between the old and the new code's held edges, so it is judged by how far it
    falls outside that span.
    """
    lsb = period / CODES
    errors = []
    for old, new, _, first, in_flight in records:
        if old not in held or new not in held:
            raise measure.MeasurementError(f"no held edge for the change from {old} to {new}")
        error = abs(float(wrap(first - held[new], period)))
        if in_flight is not None:
            moved = float(wrap(in_flight - held[new], period))
            span = float(wrap(held[old] - held[new], period))
            error = max(error, min(0.0, span) - moved, moved - max(0.0, span))
        errors.append(error / lsb)
    return np.array(errors)


def first_edge_figures(records, errors):
    """{case: (worst error in LSB, old code, new code)} over the changes of each case, and 'all'."""
    if len(records) != len(errors) or not len(records):
        raise measure.MeasurementError("no first edges to judge")
    result = {}
    for (old, new, case, _, _), error in zip(records, errors):
        for key in (case, "all"):
            if key not in result or error > result[key][0]:
                result[key] = (float(error), old, new)
    return result


def steps(delays, period):
    """Step into each code in seconds; the step into code 0 is the wrap from code 63, a period later.

    Every step is taken modulo the period into (-T/2, T/2], so a delay that crosses the clk_in edge between two
    codes still gives the step between them.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise measure.MeasurementError(f"{CODES} finite delays needed, {delays.size} given")
    change = delays - np.roll(delays, 1)
    return np.mod(change + period / 2, period) - period / 2


def linearity(delays, period):
    """DNL of every step and INL of every code, in LSB of T/64, from the delays of codes 0 to 63."""
    lsb = period / CODES
    step = steps(delays, period)
    dnl = step / lsb - 1
    # INL against the straight line through code 0 with a slope of one LSB, after removing the mean offset
    unwrapped = delays[0] + np.cumsum(np.concatenate([[0.0], step[1:]]))
    inl = (unwrapped - delays[0]) / lsb - np.arange(CODES)
    inl -= np.mean(inl)
    return dnl, inl


def summary(delays, period):
    """Figures of one frequency: worst |DNL| and its code, signed, reversals, worst |INL| and its code."""
    dnl, inl = linearity(delays, period)
    worst = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {
        "dnl_lsb": float(abs(dnl[worst])),
        "dnl_signed_lsb": float(dnl[worst]),
        "worst_code": worst,
        "reversals": int(np.sum(dnl < -1)),
        "inl_lsb": float(abs(inl[worst_inl])),
        "inl_signed_lsb": float(inl[worst_inl]),
        "inl_worst_code": worst_inl,
    }


# detector restorers

def restorer_delays(time, tap, tap_level, out, out_level, period, after=None):
    """(tap crossing, delay to the restorer's next rising crossing) for every rising edge of the tap after `after`."""
    starts = measure.crossings(time, np.asarray(tap) - tap_level, 0, "rise")
    if after is not None:
        starts = starts[starts >= after]
    stops = measure.crossings(time, np.asarray(out) - out_level, 0, "rise")
    if starts.size == 0 or stops.size == 0:
        raise measure.MeasurementError("a tap or its restorer never rises")
    starts = starts[starts < stops[-1]]
    following = stops[np.searchsorted(stops, starts, side="right")]
    delays = following - starts
    if np.any(delays > period / 2):
        raise measure.MeasurementError("a restorer output missed a tap edge")
    return starts, delays


def tap_skews(table, windows, period, vdd):
    """{code: mean d8 restorer delay minus mean d0 restorer delay} over the tap edges inside each window.

    A tap's edge is where its two halves cross, the point the restorer's input pair switches on. One half at
    vreg/2 leads the crossing by an amount that settles along the line, so it differs between taps 0 and 8.
    Every tap edge in the window counts, also the ones close to the change, because the loop sees them all.
    """
    for name in ("time", "v(xdut.xline.tap0p)", "v(xdut.xline.tap0n)", "v(xdut.xline.tap8p)",
                 "v(xdut.xline.tap8n)", "v(xdut.d0)", "v(xdut.d8)"):
        if name not in table:
            raise measure.MeasurementError(f"{name} is missing from the waveforms")
    time = table["time"]

    def tap(index):
        return np.asarray(table[f"v(xdut.xline.tap{index}p)"]) - np.asarray(table[f"v(xdut.xline.tap{index}n)"])

    # Before the line starts, the two halves of tap 8 sit together and their difference crosses zero on noise.
    if not windows:
        raise measure.MeasurementError("no code windows to judge the tap skew in")
    after = min(start for _, start, _ in windows) - period
    early = restorer_delays(time, tap(0), 0.0, table["v(xdut.d0)"], vdd / 2, period, after)
    late = restorer_delays(time, tap(8), 0.0, table["v(xdut.d8)"], vdd / 2, period, after)
    skews = {}
    for code, start, end in windows:
        means = []
        for starts, delays in (late, early):
            inside = (starts >= start) & (starts < end)
            if not inside.any():
                raise measure.MeasurementError(f"no tap edge in the window of code {code}")
            means.append(float(np.mean(delays[inside])))
        skews[code] = means[0] - means[1]
    return skews


def skew_figures(skews):
    """(largest |skew| in seconds, its code) from {code: skew}."""
    code, value = measure.worst(skews)
    return abs(value), code


def detector_delays(time, d0, d8, vdd, period, after):
    """Delay from each d0 rise after `after` to the d8 rise of the same input edge, about one period later."""
    start = rises(time, d0, vdd / 2)
    stop = rises(time, d8, vdd / 2)
    start = start[start > after]
    delays = []
    for moment in start:
        later = stop[stop > moment + period / 2]
        if later.size == 0:
            break
        delays.append(later[0] - moment)
    delays = np.array(delays)
    if delays.size == 0:
        raise measure.MeasurementError("no d0 edge is followed by a d8 edge")
    if np.any(np.abs(delays - period) > period / 2):
        raise measure.MeasurementError("a detector delay is more than half a period from one period")
    return delays


def tap_lag(time, tap0, vreg, period, release, settle=4):
    """Mean delay of tap 0's rising edges after the clock source's, which rise at half a period and every
    period after, over the edges from SETTLE cycles after the release."""
    rise = measure.crossings(time, np.asarray(tap0, dtype=float) - np.asarray(vreg, dtype=float) / 2, 0, "rise")
    rise = rise[rise > release + settle * period]
    if rise.size < 2:
        raise measure.MeasurementError("tap 0 rises fewer than twice after the line settled")
    lags = np.mod(rise - period / 2, period)
    if np.ptp(lags) > period / 8:
        raise measure.MeasurementError("tap 0 drifts against the clock source")
    return float(np.mean(lags))


# held line replay

def replay_tile(table, period):
    """(times from 0 to one period, {column: values}, seam) of the last whole period of a held run's REPLAYED
    columns, the period counted from time 0, so that the tile repeated from 0 follows the run's own clock.

    The seam is the largest step between the tile's two ends. The end takes the start's value, and the points
    are thinned to those that linear interpolation needs within REPLAY_TOLERANCE on every column.
    """
    missing = [name for name in ["time"] + REPLAYED if name not in table]
    if missing:
        raise measure.MeasurementError("missing from the held run: " + ", ".join(missing))
    time = np.asarray(table["time"], dtype=float)
    columns = {name: np.asarray(table[name], dtype=float) for name in REPLAYED}
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("the held run's time does not increase")
    if not all(np.all(np.isfinite(values)) and values.shape == time.shape for values in columns.values()):
        raise measure.MeasurementError("the held run has a value that is not a number")
    last = int(np.floor(time[-1] / period + 1e-9)) - 1
    start, stop = last * period, (last + 1) * period
    if last < 1 or start - period < time[0]:
        raise measure.MeasurementError("the held run is shorter than two periods")

    inner = time[(time > start + 1e-16) & (time < stop - 1e-16)]
    grid = np.concatenate([[start], inner, [stop]])
    values = {name: np.interp(grid, time, column) for name, column in columns.items()}
    seam = max(abs(float(column[-1] - column[0])) for column in values.values())
    if seam > REPLAY_SEAM:
        raise measure.MeasurementError(f"the held run moves by {seam * 1e3:.1f} mV over its last period, so it "
                                       f"does not repeat")
    for column in values.values():
        column[-1] = column[0]
    keep = thinned(grid, list(values.values()), REPLAY_TOLERANCE)
    times = grid[keep] - start
    times[0], times[-1] = 0.0, period
    return times, {name: column[keep] for name, column in values.items()}, seam


def thinned(grid, columns, tolerance):
    """Indices of the points of grid that linear interpolation needs to follow every column within tolerance."""
    data = np.vstack(columns)

    def fits(first, last):
        if last - first < 2:
            return True
        fraction = (grid[first + 1:last] - grid[first]) / (grid[last] - grid[first])
        line = data[:, first:first + 1] + (data[:, last:last + 1] - data[:, first:first + 1]) * fraction
        return float(np.max(np.abs(data[:, first + 1:last] - line))) <= tolerance

    keep, index = [0], 0
    while index < grid.size - 1:
        following = index + 1
        while following + 1 < grid.size and fits(index, following + 1):
            following += 1
        keep.append(following)
        index = following
    return np.array(keep)


def replay_sources(times, values):
    """replay.inc: a behavioural source a node that repeats the tile, whose last point is one period.

    A PWL source with a repeat would do the same, but ngspice cuts its step to a tenth of the spacing at each
    of its breakpoints, and the tile's breakpoints every 2.5 ps made the small deck take four times the points.
    """
    period = float(times[-1])
    lines = []
    for name in REPLAYED:
        if name not in values:
            raise measure.MeasurementError(f"the replay has no {name}")
        node = name[2:-1]
        pairs = [f"{moment:.12e}, {value:.6f}" for moment, value in zip(times, values[name])]
        lines.append(f"Breplay_{node.split('.')[-1]} {node} 0 V = pwl(time - {period:.15e} * floor(time / "
                     f"{period:.15e}),")
        lines += ["+ " + ", ".join(pairs[index:index + 6]) + ("," if index + 6 < len(pairs) else ")")
                  for index in range(0, len(pairs), 6)]
    return "\n".join(lines) + "\n"


def read_replay(path, period):
    """The replay tile of the held run written at path."""
    return replay_tile(read_table(path), period)


# operating point

def bias_levels(corner):
    """vlo, vmid and vhi of dll_bias at this corner, from the analog core's operating point."""
    nodes = startup.operating_point(corner, BIAS_VCTRL, 0, "interp_bias")
    missing = [name for name in ("vlo", "vmid", "vhi") if name not in nodes]
    if missing:
        raise SimulationError("the bias operating point has no " + ", ".join(missing))
    return nodes["vlo"], nodes["vmid"], nodes["vhi"]


def pick_point(levels, delays, period):
    """(vctrl, slope of delay over vctrl) that put the line at one period on the straight line between the two
    levels around it, from line delays at the given levels (NaN where the line does not run)."""
    found = sorted((level, delay) for level, delay in zip(levels, delays) if np.isfinite(delay))
    if len(found) < 2:
        raise measure.MeasurementError("the band runs at fewer than two bias levels")
    found_levels, found_delays = (np.array(column) for column in zip(*found))
    if np.any(np.diff(found_delays) == 0):
        raise measure.MeasurementError("the delay is flat between two bias levels")
    slopes = np.diff(found_delays) / np.diff(found_levels)
    if found_delays.min() <= period <= found_delays.max():
        vctrl = measure.interpolate_crossing(found_levels, found_delays, period)
        index = int(np.clip(np.searchsorted(found_levels, vctrl) - 1, 0, slopes.size - 1))
    else:
        index = int(np.argmin(np.abs(found_delays - period)))
        vctrl = float(found_levels[index])
        index = min(index, slopes.size - 1)
        print(f"* the band does not reach one period between its levels, the lock is sought from {vctrl:.3f} V")
    return vctrl, float(slopes[index])


def operating_points(corner):
    """{label: (band, vctrl, slope, (vlo, vhi))} that put the line near one period at each frequency.

    The line delay moves by less than 1 ps between 3 and 4 GHz inputs, so the four bands run once at vmid
    with a 4 GHz input. The line is slower at lower vctrl, so each frequency then needs only the bias level
    on its own side of vmid, and the other one as well only when the first misses the period.
    """
    levels = bias_levels(corner)
    vmid = levels[1]
    middle = [delay for delay, _ in linechar.characterise(corner, 1 / FREQUENCIES["4g"],
                                                            [(band, vmid) for band in range(4)], "bands")]
    errors = {label: np.array([abs(delay - 1 / frequency) for delay in middle])
              for label, frequency in FREQUENCIES.items()}
    if all(np.all(np.isnan(error)) for error in errors.values()):
        raise measure.MeasurementError("the line runs in no band at vmid")
    bands = {label: int(np.nanargmin(error)) for label, error in errors.items()}
    sides = {label: levels[2] if middle[bands[label]] > 1 / frequency else levels[0]
             for label, frequency in FREQUENCIES.items()}
    runs = [(label, bands[label], sides[label]) for label in FREQUENCIES]
    curves = {label: [(vmid, middle[bands[label]])] for label in FREQUENCIES}

    for attempt in range(2):
        found = linechar.characterise(corner, 1 / FREQUENCIES["4g"], [(band, level) for _, band, level in runs],
                                      f"sides{attempt}")
        for (label, _, level), (delay, _) in zip(runs, found):
            curves[label].append((level, delay))
        runs = []
        for label, frequency in FREQUENCIES.items():
            delays = [delay for _, delay in curves[label] if np.isfinite(delay)]
            if attempt == 0 and not (delays and min(delays) <= 1 / frequency <= max(delays)):
                other = levels[0] if sides[label] == levels[2] else levels[2]
                runs.append((label, bands[label], other))
        if not runs:
            break

    points = {}
    for label, frequency in FREQUENCIES.items():
        curve = sorted(curves[label])
        vctrl, slope = pick_point([level for level, _ in curve], [delay for _, delay in curve], 1 / frequency)
        points[label] = (bands[label], vctrl, slope, (levels[0], levels[2]))
    return points


def next_vctrl(runs, slope, period, limits):
    """The held vctrl for the next lock run from the runs [(vctrl, d8 - d0)] so far: a secant step through the
    last two, or a step along the line curve's slope after the first. Kept within the widened window."""
    if len(runs) >= 2 and runs[-1][1] != runs[-2][1] and runs[-1][0] != runs[-2][0]:
        (first_vctrl, first_delay), (last_vctrl, last_delay) = runs[-2], runs[-1]
        slope = (last_delay - first_delay) / (last_vctrl - first_vctrl)
    if not slope < 0:
        raise measure.MeasurementError(f"the line does not get faster with vctrl ({slope * 1e12 / 1e3:.3f} ps/mV)")
    vctrl, delay = runs[-1]
    return float(np.clip(vctrl + (period - delay) / slope, limits[0] - WIDENING, limits[1] + WIDENING))


# runs

def start_nodes(nodes):
    """The operating point's nodes that the cut macro still has."""
    return {node: value for node, value in nodes.items() if node.split(".")[0] not in CUT}


def deck_text(corner, period, vctrl, band, changes, stop, initial=0):
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "icode.inc").write_text(code_sources(changes, initial=initial))
    nodes = startup.operating_point(corner, vctrl, band, f"{folder.name}_op")
    params = {"period": f"{period:.17g}", "vctrl": vctrl, "bit0": band & 1, "bit1": (band >> 1) & 1,
              "release_cycles": release_cycles(period), "tstop": stop, "tmax": MAX_STEP}
    cut = macrocut.cut_macro(CUT, macro_text=merged_parallel((ROOT / "cells/capvane.sp").read_text()),
                             cells_text=merged_parallel(macrocut.our_cells()))
    return plain_deck(DECK, corner, params=params, parent="dll_line", kit=["BUFx2_ASAP7_75t_R"],
                      schematics=STIMULUS_CELLS,
                      lines=[cut, startup.initial_conditions(start_nodes(nodes), lambda node: "xdut." + node)])


def small_macro():
    """The line with only its output restorers, the flop routes, and the macro cut for the small deck."""
    line_text = merged_parallel((ROOT / "cells/dll_line.sp").read_text())
    cells_text = merged_parallel(macrocut.our_cells())
    line = macrocut.cut_macro(LINE_CUT, macro_text=line_text, cells_text=cells_text, name="dll_line",
                              parent="dll_line", loads=False)
    routes = re.search(r"^\.subckt\s+dll_flop_routes\b.*?^\.ends\b.*?$", line_text,
                       re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not routes:
        raise SimulationError("cells/dll_line.sp has no subcircuit dll_flop_routes")
    macro = macrocut.cut_macro(SMALL_CUT, macro_text=merged_parallel((ROOT / "cells/capvane.sp").read_text()),
                               cells_text=cells_text)
    return "\n".join([line, routes.group(0), macro])


def small_deck_text(corner, period, vctrl, band, changes, stop, initial, replay):
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "icode.inc").write_text(code_sources(changes, initial=initial))
    (folder / "replay.inc").write_text(replay_sources(replay[0], replay[1]))
    nodes = startup.operating_point(corner, vctrl, band, f"{folder.name}_op")
    kept = {node: value for node, value in nodes.items() if node.split(".")[0] not in SMALL_CUT and node != "vreg"}
    params = {"period": f"{period:.17g}", "vctrl": vctrl, "bit0": band & 1, "bit1": (band >> 1) & 1,
              "tstop": stop, "tmax": MAX_STEP}
    return plain_deck(SMALL_DECK, corner, params=params, kit=["BUFx2_ASAP7_75t_R"], schematics=STIMULUS_CELLS,
                      lines=[small_macro(), startup.initial_conditions(kept, lambda node: "xdut." + node)])


def run_cpu(log, name):
    """Analysis time that ngspice gives for a run's transient."""
    found = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"{name}: the log gives no analysis time")
    return float(found[-1])


RUN_CPU = {}


def simulate(corner, name, period, vctrl, band, changes, stop, initial=0, replay=None):
    own = copy.copy(corner)
    own.folder = corner.folder / name
    if replay is None:
        text = deck_text(own, period, vctrl, band, changes, stop, initial)
    else:
        text = small_deck_text(own, period, vctrl, band, changes, stop, initial, replay)
    output = own.folder / "interp.txt"
    output.unlink(missing_ok=True)
    RUN_CPU[name] = run_cpu(run(text, own.folder, name, minutes=80), name)
    return read_table(output)


def lock_run(corner, label, index, period, vctrl, band):
    """(d8 - d0, ip0 lag) of a short run at code 0."""
    release = release_cycles(period) * period
    stop = release + (START_CYCLES + LOCK_CYCLES + 0.5) * period
    table = simulate(corner, f"interp_{label}_lock{index}", period, vctrl, band, [], stop)
    for name in ("time", "v(xdut.d0)", "v(xdut.d8)", "v(xdut.ip0)"):
        if name not in table:
            raise measure.MeasurementError(f"{name} is missing from the lock run's waveforms")
    time = table["time"]
    delays = detector_delays(time, table["v(xdut.d0)"], table["v(xdut.d8)"], corner.vdd, period,
                             stop - (LOCK_CYCLES + 1.5) * period)
    lag = tap_lag(time, table["v(xdut.ip0)"], np.full(time.shape, corner.vdd), period, release)
    return float(np.mean(delays)), lag


def search_line(corner, label, period, band, vctrl, slope, limits):
    """(vctrl, ip0 lag, [(vctrl, d8 - d0)], whether a run met LOCK_AIM) after at most SEARCH_RUNS short runs.

    Where no run met LOCK_AIM, vctrl is the next secant step and the lag is interpolated to it along the two
    runs."""
    runs, lags = [], []
    for index in range(SEARCH_RUNS):
        if index:
            vctrl = next_vctrl(runs, slope, period, limits)
        delay, lag = lock_run(corner, label, index, period, vctrl, band)
        runs.append((vctrl, delay))
        lags.append(lag)
        if abs(delay - period) <= LOCK_AIM:
            return vctrl, lag, runs, True
    vctrl = next_vctrl(runs, slope, period, limits)
    (first, _), (last, _) = runs[-2], runs[-1]
    lag = lags[-1] if last == first else lags[-1] + (lags[-1] - lags[-2]) * (vctrl - last) / (last - first)
    return vctrl, float(lag), runs, False


def measure_run(table, period, vdd, changes, end, label):
    """Every figure of one frequency's measurement run."""
    held, records, windows, clearance = code_edges(table, period, vdd, changes, end)
    if clearance < CLEARANCE:
        raise measure.MeasurementError(f"{label}: a sweep change lies {clearance * 1e12:.1f} ps from a phase edge")
    detector = detector_delays(table["time"], table["v(xdut.d0)"], table["v(xdut.d8)"], vdd, period, windows[0][1])
    held_delay = float(np.mean(detector))
    if abs(held_delay - period) > HELD_LIMIT:
        raise measure.MeasurementError(f"{label}: d8 - d0 is {held_delay * 1e12:.2f} ps in the measurement run, "
                                       f"more than {HELD_LIMIT * 1e12:g} ps from one period")
    return {"held": held, "records": records, "errors": first_edge_errors(records, held, period),
            "skews": tap_skews(table, windows, period, vdd), "held_delay": held_delay, "clearance": clearance}


def bridged_run(corner, name, period, vctrl, band, schedule_of_run, replay=None):
    """(held delays, judged changes, their records, their errors) of one run with bridged changes."""
    changes, initial, settled, end = schedule_of_run
    table = simulate(corner, name, period, vctrl, band, changes, end + period, initial, replay)
    held, records = bridged_edges(table, period, corner.vdd, changes, end, initial, settled)
    judged = [change for change in changes if change[3] != "bridge"]
    return held, judged, records, first_edge_errors(records, held, period)


def named_cases(corner, label, period, vctrl, band, lag, replay):
    """Small deck runs of the named pairs, and at tt the worst change of each direction on both decks."""
    held, judged, records, errors = {}, [], [], []
    for pair in PAIRS:
        result = bridged_run(corner, f"interp_{label}_small_{pair[0]}", period, vctrl, band,
                             segment_schedule(period, lag, pair), replay)
        held.update(result[0])
        judged += result[1]
        records += result[2]
        errors += list(result[3])
    named = {"held": held, "judged": judged, "records": records, "errors": np.array(errors)}
    if corner.name not in DIFFERENCE_AT:
        return named

    worst = worst_by_direction(judged, records, errors)
    order = list(DIRECTIONS)
    plan = difference_schedule(period, lag, [worst[direction][:4] for direction in order])
    decks = {}
    for deck, source in (("full", None), ("small", replay)):
        _, _, _, found = bridged_run(corner, f"interp_{label}_{deck}_worst", period, vctrl, band, plan, source)
        decks[deck] = dict(zip(order, (float(error) for error in found)))
    named["worst"] = worst
    named["decks"] = decks
    named["difference"] = deck_difference(decks["full"], decks["small"])
    return named


def run_frequency(corner, label, frequency, band, vctrl, slope, limits):
    period = 1 / frequency
    vctrl, lag, lock, verified = search_line(corner, label, period, band, vctrl, slope, limits)
    tail = REPLAY_TAIL if label in NAMED_AT else 0
    trials = []
    while True:
        changes, end = schedule(period, lag, named=False)
        name = f"interp_{label}" + (f"_again{len(trials)}" if trials else "")
        table = simulate(corner, name, period, vctrl, band, changes, end + (1 + tail) * period)
        windows = code_edges(table, period, corner.vdd, changes, end)[2]
        held_delay = float(np.mean(detector_delays(table["time"], table["v(xdut.d0)"], table["v(xdut.d8)"],
                                                   corner.vdd, period, windows[0][1])))
        trials.append((vctrl, held_delay))
        if verified or abs(held_delay - period) <= LOCK_AIM or len(lock) + len(trials) >= LOCK_RUNS:
            break
        print(f"* {label}: d8 - d0 read {(held_delay - period) * 1e12:+.3f} ps off one period in {name}, "
              f"so it runs again at the next secant step")
        lag = tap_lag(table["time"], table["v(xdut.ip0)"], np.full(table["time"].shape, corner.vdd), period,
                      release_cycles(period) * period)
        vctrl = next_vctrl(lock + trials, slope, period, limits)
    result = {"vctrl": vctrl, "lag": lag, "lock": lock, "trials": trials,
              **measure_run(table, period, corner.vdd, changes, end, label)}
    if label in NAMED_AT:
        replay = read_replay(corner.folder / name / "interp.txt", period)
        result["replay"] = replay
        result["named"] = named_cases(corner, label, period, vctrl, band, lag, replay)
    return result


def main():
    corner = Corner()
    before = child_cpu_seconds()

    own = copy.copy(corner)
    own.folder = corner.folder / "op"
    points = operating_points(own)

    with ThreadPoolExecutor(max_workers=workers(len(FREQUENCIES))) as pool:
        jobs = {label: pool.submit(run_frequency, corner, label, FREQUENCIES[label], *points[label])
                for label in FREQUENCIES}
        results = {label: job.result() for label, job in jobs.items()}

    reversals = 0
    first_worst = (-1.0, 0, 0, "")
    skew_worst = (-1.0, 0, "")
    for label, frequency in FREQUENCIES.items():
        period = 1 / frequency
        result = results[label]
        delays = np.array([result["held"][code] for code in range(CODES)])
        figures = summary(delays, period)
        reversals += figures["reversals"]
        print(f"band_{label} = {points[label][0]}")
        print(f"vctrl_line_{label}_v = {points[label][1]:.4f}")
        print(f"vctrl_{label}_v = {result['vctrl']:.4f}")
        print(f"lock_runs_{label} = {len(result['lock'])}")
        for index, (vctrl, delay) in enumerate(result["lock"]):
            print(f"lock_{label}_run{index}_ps = {delay * 1e12:.3f}")
        print(f"measurement_runs_{label} = {len(result['trials'])}")
        print(f"held_delay_{label}_ps = {result['held_delay'] * 1e12:.3f}")
        print(f"ip0_lag_{label}_ps = {result['lag'] * 1e12:.1f}")
        for code, delay in enumerate(delays):
            print(f"delay_{label}_ps_c{code} = {delay * 1e12:.3f}")
        print(f"dnl_{label}_lsb = {figures['dnl_lsb']:.4f}")
        print(f"dnl_{label}_signed_lsb = {figures['dnl_signed_lsb']:.4f}")
        print(f"worst_code_{label} = {figures['worst_code']}")
        print(f"reversals_{label} = {figures['reversals']}")
        print(f"inl_{label}_lsb = {figures['inl_lsb']:.4f}")
        print(f"inl_worst_code_{label} = {figures['inl_worst_code']}")
        print(f"change_clearance_{label}_ps = {result['clearance'] * 1e12:.1f}")

        records, errors = result["records"], list(result["errors"])
        if "named" in result:
            named = result["named"]
            records = records + named["records"]
            errors = errors + list(named["errors"])
            print(f"replay_seam_{label}_mv = {result['replay'][2] * 1e3:.3f}")
            print(f"replay_points_{label} = {len(result['replay'][0])}")
            for code, delay in sorted(named["held"].items()):
                print(f"small_held_{label}_ps_c{code} = {delay * 1e12:.3f}")
                print(f"small_held_offset_{label}_ps_c{code} = "
                      f"{float(wrap(delay - result['held'][code], period)) * 1e12:.3f}")
            if "difference" in named:
                for direction, (moment, old, new, case, error) in named["worst"].items():
                    print(f"* the worst named change going {direction} is {old} to {new}, at "
                          f"{np.mod(moment, period) / period:.4f} of the input cycle")
                    for deck in ("full", "small"):
                        print(f"first_edge_{direction}_{deck}_{label}_lsb = {named['decks'][deck][direction]:.4f}")
                difference, direction = named["difference"]
                print(f"deck_difference_lsb = {difference:.4f}")
                print(f"* the decks differ most going {direction}")
        first = first_edge_figures(records, np.array(errors))
        for case, (error, old, new) in sorted(first.items()):
            print(f"first_edge_{case}_{label}_lsb = {error:.4f}")
        for case in ("sweep", "all"):
            _, old, new = first[case]
            name = "first_edge_worst_sweep" if case == "sweep" else "first_edge_worst"
            print(f"{name}_{label}_from = {old}")
            print(f"{name}_{label}_to = {new}")
        error = first["all"][0]
        if error > first_worst[0]:
            first_worst = (error, old, new, label)

        skew, code = skew_figures(result["skews"])
        for each in range(CODES):
            print(f"tap_skew_{label}_ps_c{each} = {result['skews'][each] * 1e12:.3f}")
        print(f"tap_skew_{label}_ps = {skew * 1e12:.3f}")
        print(f"tap_skew_worst_code_{label} = {code}")
        if skew > skew_worst[0]:
            skew_worst = (skew, code, label)

    print(f"reversals = {reversals}")
    print(f"first_edge_lsb = {first_worst[0]:.4f}")
    print(f"* the worst first edge follows the change from {first_worst[1]} to {first_worst[2]} at {first_worst[3]}")
    print(f"tap_skew_ps = {skew_worst[0] * 1e12:.3f}")
    print(f"* the largest tap skew is at code {skew_worst[1]} at {skew_worst[2]}")
    for name, seconds in sorted(RUN_CPU.items()):
        print(f"run_cpu_{name}_s = {seconds:.1f}")
    longest = max(RUN_CPU, key=RUN_CPU.get)
    print(f"longest_run_cpu_s = {RUN_CPU[longest]:.1f}")
    print(f"* the longest run is {longest}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
