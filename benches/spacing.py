#!/usr/bin/env python3
"""Adjacent-phase spacing at the ph pins at 4 GHz, over fixed threshold mismatch seeds."""

import argparse
import copy
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import measure
import mismatch
import startup
from macro import STIMULUS_CELLS
from spicerun import (ROOT, Corner, SimulationError, child_cpu_seconds, kit_cells, plain_deck, read_table, run,
                      run_bench)

PERIOD = 1 / 4e9
DECK = ROOT / "benches/spacing.sp"
OPERATING_DECK = ROOT / "benches/spacing_op.sp"
JOBS = int(os.environ.get("CAPVANE_SPACING_JOBS", "2"))

SEEDS = [1101, 1102, 1103, 1104, 1105, 1106, 1107, 1108, 1109, 1110,
         1111, 1112, 1113, 1114, 1115, 1116, 1117, 1118, 1119, 1120]

# Every run starts from its seed's own regulator point, so a short hold before the line opens is enough.
RELEASE = PERIOD

# Cycles skipped after the first ph0 edge, and cycles measured after them. Started from the seed's own
# regulator point, the spacings of the third cycle were within 0.05 ps of those after ten at tt, against
# 0.28 ps for the second. The gate opens about one period after the release, whatever the release time.
SETTLE_CYCLES = 2
MEASURED_CYCLES = 1
TAIL_CYCLES = 1.75

# a resistor for the running line's load on vreg in the regulator's operating point, as in startup
LINE_LOAD_OHM = startup.LINE_LOAD_OHM

# line runs for the operating point, shorter than the line bench's, because the lock correction takes up
# what a less exact vctrl leaves
LINE_SETTLE = 2
LINE_CYCLES = 7

# Each seed is taken to its own lock by secant steps on the held vctrl and its spacings are interpolated to
# where d8 - d0 is one period. Offsets in the regulator move vreg by up to 0.2 V at a fixed vctrl at tt, so
# the first run of a seed is placed where the seed's own regulator gives the vreg of the nominal lock, read
# from an operating point of the regulator and bias alone. That run lands within about 10 ps of lock.
STEP = -0.02

# Seed 1102 at ss_hot locks below 0.13 V, where the delay flattens, and was still 3.7 ps short after three.
MAX_RUNS = 4

# Held vctrl stays within the window widened by this much. At tt seed 1110's regulator gives 0.31 V at the
# nominal lock against 0.51 V without mismatch, and its line reaches one period only at 0.565 V.
WIDENING = 0.2
CLOSE_ENOUGH = 2e-12
LOCK_LIMIT = 3e-12

PINS = [f"v(ph{index})" for index in range(8)]
DETECTORS = ["v(xdut.d0)", "v(xdut.d8)"]

# leaf cells of the sign-off netlist, and the parents and kit cell that make up the macro
PARENTS = ["dll_line", "capvane"]
MACRO_KIT = ["BUFx2_ASAP7_75t_R"]

# nodes of the regulator's operating point that are bench nodes in the spacing deck
BENCH_NODES = ("0", "vdd", "vctrl", "band0", "band1")


def macro_netlist(corner):
    """Leaf cells, parent cells and the phase buffers' kit cell, as one netlist text."""
    text = corner.netlist.read_text()
    parents = [(ROOT / "cells" / f"{cell}.sp").read_text() for cell in PARENTS]
    return "\n".join([text, *parents, kit_cells(MACRO_KIT)])


class Circuits:
    """The whole macro's device list, in the order the seeds draw from, and the two flattened parts the bench
    simulates: the line with its loads and the regulator with its bias."""

    def __init__(self, corner):
        macro = macro_netlist(corner)
        _, self.devices = mismatch.flatten(macro, "capvane")
        self.core, core_devices = mismatch.flatten(macro + "\n" + DECK.read_text(), "spacing_core",
                                                   name="spacing_flat")
        self.regulator, regulator_devices = mismatch.flatten(macro + "\n" + OPERATING_DECK.read_text(),
                                                             "spacing_regulator", name="spacing_flat")
        self.core_devices = set(core_devices)
        self.regulator_devices = set(regulator_devices)
        for part in (self.core_devices, self.regulator_devices):
            strange = sorted(part - set(self.devices))
            if strange:
                raise SimulationError("devices the macro does not have: " + ", ".join(strange[:5]))
        if not self.regulator_devices <= self.core_devices:
            raise SimulationError("the regulator's operating point has devices the spacing deck does not")

    def offsets(self, sigma, seed):
        """{device: offset} of the whole macro for a seed, which may also be such a mapping (None: none)."""
        if seed is None:
            return {}
        if isinstance(seed, dict):
            return seed
        return mismatch.offsets(self.devices, sigma, seed)


def restrict(shifts, devices):
    return {name: value for name, value in shifts.items() if name in devices}


def rising_edges(table, name, vdd, after):
    if name not in table:
        raise measure.MeasurementError(f"{name} is missing from the waveforms")
    found = measure.crossings(table["time"], table[name], vdd / 2, "rise")
    return found[found > after]


def cycle_spacings(time_edges, period, first, count):
    """Spacings (ph0 to ph1, ..., ph6 to ph7, ph7 to the next ph0) of each of `count` cycles whose ph0 edge
    comes after `first`, as a count x 8 array in seconds.

    Each pin's edge is the first one after the previous pin's, and every spacing must stay below half a
    period (and the seven inside a cycle above zero), so a missed or extra edge fails instead of shifting
    the pairing.
    """
    ph0 = np.asarray(time_edges[0], dtype=float)
    starts = ph0[ph0 > first]
    if starts.size < count + 1:
        raise measure.MeasurementError(f"{starts.size} ph0 edges after {first * 1e12:.1f} ps, "
                                       f"{count + 1} needed")
    result = []
    for cycle in range(count):
        moment = starts[cycle]
        times = [moment]
        for pin in range(1, 8):
            edges = np.asarray(time_edges[pin], dtype=float)
            later = edges[edges > times[-1]]
            if later.size == 0:
                raise measure.MeasurementError(f"ph{pin} has no edge after {times[-1] * 1e12:.1f} ps")
            times.append(float(later[0]))
        times.append(float(starts[cycle + 1]))
        gaps = np.diff(times)
        # Away from lock a long line puts ph7 after the next ph0, so the wrap may be negative.
        bad = [index for index, gap in enumerate(gaps)
               if gap >= period / 2 or (gap <= 0 if index < 7 else gap <= -period / 2)]
        if bad:
            raise measure.MeasurementError(f"cycle at {moment * 1e12:.1f} ps: spacing {bad[0]} is "
                                           f"{gaps[bad[0]] * 1e12:.1f} ps, so a phase edge is missing")
        result.append(gaps)
    spacings = np.array(result)
    if abs(spacings.sum(axis=1).mean() - period) > period / 16:
        raise measure.MeasurementError(f"the spacings add up to {spacings.sum(axis=1).mean() * 1e12:.1f} ps, "
                                       f"not one period")
    return spacings


def detector_delays(d0, d8, period, first, count):
    """Delay from each d0 edge after `first` to the d8 edge of the same input edge, which comes about one
    period later, for `count` cycles."""
    d0 = np.asarray(d0, dtype=float)
    d8 = np.asarray(d8, dtype=float)
    starts = d0[d0 > first][:count]
    if starts.size < count:
        raise measure.MeasurementError(f"{starts.size} d0 edges after {first * 1e12:.1f} ps, {count} needed")
    delays = []
    for start in starts:
        later = d8[d8 > start + period / 2]
        if later.size == 0:
            raise measure.MeasurementError(f"no d8 edge follows the d0 edge at {start * 1e12:.1f} ps")
        delays.append(later[0] - start)
    delays = np.array(delays)
    if np.any(np.abs(delays - period) > period / 2):
        raise measure.MeasurementError("a detector delay is more than half a period from one period")
    return delays


def measure_run(table, period, vdd, release):
    """(mean spacings over the measured cycles, mean detector delay) of one run's waveforms."""
    if "time" not in table:
        raise measure.MeasurementError("the waveforms have no time column")
    pins = [rising_edges(table, name, vdd, release) for name in PINS]
    if pins[0].size == 0:
        raise measure.MeasurementError("ph0 has no edge after the release")
    first = pins[0][0] + (SETTLE_CYCLES - 0.5) * period
    spacings = cycle_spacings(pins, period, first, MEASURED_CYCLES)
    d0 = rising_edges(table, DETECTORS[0], vdd, release)
    d8 = rising_edges(table, DETECTORS[1], vdd, release)
    delays = detector_delays(d0, d8, period, first - period / 2, MEASURED_CYCLES)
    return spacings.mean(axis=0), float(delays.mean())


def interpolated_spacings(first, second, period):
    """Spacings at the vctrl where the detector pair is one period apart, by linear interpolation between
    two runs, each given as (spacings, detector delay)."""
    (spacings_a, delay_a), (spacings_b, delay_b) = first, second
    if delay_a == delay_b:
        raise measure.MeasurementError("the two runs have the same detector delay")
    share = (period - delay_a) / (delay_b - delay_a)
    return np.asarray(spacings_a) + share * (np.asarray(spacings_b) - np.asarray(spacings_a))


def spacing_error(spacings, period):
    """(largest |spacing - T/8|, its interval index, its signed error)."""
    errors = np.asarray(spacings, dtype=float) - period / 8
    if errors.shape != (8,) or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("eight finite spacings are needed")
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index, float(errors[index])


def worst_seed(errors):
    """(seed, (error, interval)) with the largest error, from {seed: (error, interval)}."""
    seed, value = measure.worst(errors, key=lambda item: item[0])
    return seed, value


def bias_levels(corner):
    """vlo, vmid and vhi of dll_bias, which does not depend on the filter voltage."""
    nodes = startup.operating_point(corner, 0.3, 0, "spacing_bias")
    missing = [name for name in ("vlo", "vmid", "vhi") if name not in nodes]
    if missing:
        raise SimulationError("the bias operating point has no " + ", ".join(missing))
    return nodes["vlo"], nodes["vmid"], nodes["vhi"]


def operating_point(corner):
    """Band and vctrl that put the line's delay nearest one period, from short line runs at vlo, vmid and vhi."""
    vlo, vmid, vhi = bias_levels(corner)
    middle = linechar.characterise(corner, PERIOD, [(band, vmid) for band in range(4)], "spacing_bands",
                                   settle=LINE_SETTLE, cycles=LINE_CYCLES)
    errors = np.array([abs(delay - PERIOD) for delay, _ in middle])
    if np.all(np.isnan(errors)):
        raise measure.MeasurementError("the line runs in no band at vmid")
    band = int(np.nanargmin(errors))
    ends = linechar.characterise(corner, PERIOD, [(band, vlo), (band, vhi)], "spacing_curve",
                                 settle=LINE_SETTLE, cycles=LINE_CYCLES)
    curve = [(vlo, ends[0][0]), (vmid, middle[band][0]), (vhi, ends[1][0])]
    found = [(level, delay) for level, delay in curve if np.isfinite(delay)]
    if len(found) < 2:
        raise measure.MeasurementError(f"band {band} runs at fewer than two bias levels")
    delays = [delay for _, delay in found]
    if min(delays) <= PERIOD <= max(delays):
        vctrl = measure.interpolate_crossing([level for level, _ in found], delays, PERIOD)
    else:
        vctrl = min(found, key=lambda item: abs(item[1] - PERIOD))[0]
        print(f"* band {band} does not reach one period between vlo and vhi, vctrl held at {vctrl:.3f} V")
    return band, vctrl, (vlo, vhi)


def regulator_point(corner, circuits, shifts, band, vhold, name):
    """{node: volts} of the regulator and bias with the given offsets, at a held vctrl."""
    own = copy.copy(corner)
    own.folder = corner.folder / name
    params = {"vhold": vhold, "b0": band & 1, "b1": (band >> 1) & 1, "line_load": LINE_LOAD_OHM}
    flat = mismatch.apply_offsets(circuits.regulator, restrict(shifts, circuits.regulator_devices))
    log = run(plain_deck(OPERATING_DECK, own, params=params, lines=[flat]), own.folder, f"{name}_op")
    nodes = operating_nodes(log)
    if "vreg" not in nodes:
        raise SimulationError(f"{name}_op: the operating point has no vreg")
    return nodes


def operating_nodes(log):
    """{node: volts} from the `print all` listing of an operating point, without the OSDI internal nodes."""
    nodes = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and not match.group(1).lower().startswith("n."):
            nodes[match.group(1).lower()] = float(match.group(2))
    return nodes


def deck_node(node):
    return node if node.startswith("xdut.") else "xdut." + node


def simulate(corner, circuits, shifts, band, vhold, name):
    """(spacings, detector delay) of one run of the line and its loads with the given offsets, started from the
    regulator's own operating point at that vctrl."""
    own = copy.copy(corner)
    own.folder = corner.folder / name
    stop = RELEASE + (SETTLE_CYCLES + MEASURED_CYCLES + TAIL_CYCLES) * PERIOD
    params = {"period": PERIOD, "release": RELEASE, "vhold": vhold, "b0": band & 1, "b1": (band >> 1) & 1,
              "tstop": stop, "tmax": linechar.MAX_STEP}
    nodes = regulator_point(corner, circuits, shifts, band, vhold, name)
    start = startup.initial_conditions(nodes, deck_node, skip=BENCH_NODES)
    core = mismatch.apply_offsets(circuits.core, restrict(shifts, circuits.core_devices))
    text = plain_deck(DECK, own, params=params, schematics=STIMULUS_CELLS, lines=[core, start])
    output = own.folder / "spacing.txt"
    output.unlink(missing_ok=True)
    run(text, own.folder, name)
    return measure_run(read_table(output), PERIOD, own.vdd, RELEASE)


def first_guess(nominal, seed_vreg, gain, limits):
    """vctrl at which a seed's regulator gives the nominal lock's vreg, from the nominal (vctrl, vreg), the
    seed's vreg at that vctrl and the nominal dvreg/dvctrl, limited to the widened window."""
    if not gain > 0:
        raise measure.MeasurementError(f"vreg does not rise with vctrl ({gain:.3f} V/V)")
    vctrl, vreg = nominal
    return float(np.clip(vctrl - (seed_vreg - vreg) / gain, limits[0] - WIDENING, limits[1] + WIDENING))


# The second run of a seed stays at least this far from its first, so that a first run close to lock does
# not leave the interpolation between two nearly equal delays.
SMALLEST_STEP = 0.01


def next_vctrl(runs, slope, limits):
    """The held vctrl for the next run of one seed, from its runs [(vctrl, spacings, delay)] so far: a secant
    step, or a step along the nominal slope of at least SMALLEST_STEP after the first run. Limited to the
    widened window."""
    if len(runs) == 1 or runs[-1][2] == runs[-2][2]:
        step = (PERIOD - runs[-1][2]) / slope
        if len(runs) == 1 and abs(step) < SMALLEST_STEP:
            step = SMALLEST_STEP if step >= 0 else -SMALLEST_STEP
        vctrl = runs[-1][0] + step
    else:
        (v_a, _, d_a), (v_b, _, d_b) = runs[-2], runs[-1]
        vctrl = v_b + (PERIOD - d_b) * (v_b - v_a) / (d_b - d_a)
    return float(np.clip(vctrl, limits[0] - WIDENING, limits[1] + WIDENING))


def new_points(jobs, runs):
    """The (seed, vctrl) jobs whose vctrl that seed has not run yet."""
    return [(seed, vctrl) for seed, vctrl in jobs if all(abs(vctrl - item[0]) > 1e-6 for item in runs[seed])]


def lock_spacings(runs):
    """Spacings at lock from one seed's runs, interpolated between the two whose detector delays are nearest
    one period."""
    if len(runs) < 2:
        raise measure.MeasurementError("lock needs two runs")
    nearest = sorted(runs, key=lambda item: abs(item[2] - PERIOD))[:2]
    if abs(nearest[0][2] - PERIOD) > LOCK_LIMIT and not (nearest[0][2] - PERIOD) * (nearest[1][2] - PERIOD) < 0:
        raise measure.MeasurementError(f"no run came within {LOCK_LIMIT * 1e12:g} ps of lock "
                                       f"(nearest detector delay {nearest[0][2] * 1e12:.2f} ps)")
    spacings = interpolated_spacings(*[(item[1], item[2]) for item in nearest], PERIOD)
    share = (PERIOD - nearest[0][2]) / (nearest[1][2] - nearest[0][2])
    vctrl = nearest[0][0] + share * (nearest[1][0] - nearest[0][0])
    return spacings, vctrl


# known answer: every device of stage 3 made 50 mV slower must delay ph3 and every later phase alike
KNOWN_STAGE = "nxline_xs3_"
KNOWN_OFFSET = 0.05


def known_answer(corner, circuits, band, vhold):
    """Shift of each raw spacing when stage 3's devices get a 50 mV higher threshold; a wrong sign raises."""
    slow = {device: KNOWN_OFFSET for device in circuits.devices if device.startswith(KNOWN_STAGE)}
    if not slow:
        raise SimulationError(f"the flattened macro has no devices {KNOWN_STAGE}*")
    jobs = [("spacing_nominal", {}), ("spacing_stage3", slow)]
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        runs = list(pool.map(lambda job: simulate(corner, circuits, job[1], band, vhold, job[0]), jobs))
    shift = runs[1][0] - runs[0][0]
    for index, value in enumerate(shift):
        print(f"shift_ps_{index} = {value * 1e12:.3f}")
    print(f"stage3_devices = {len(slow)}")
    others = np.abs(shift[[0, 1, 3, 4, 5, 6]])
    if not (shift[2] > 0.5e-12 and shift[7] < -0.5e-12 and np.all(others < 0.25 * shift[2])):
        raise measure.MeasurementError("a slower stage 3 did not delay ph3 alone")


def label(seed, vctrl):
    return ("spacing_nominal" if seed is None else f"spacing_seed{seed}") + f"_{vctrl * 1e4:.0f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--known-answer", action="store_true")
    parser.add_argument("--seeds", type=int, nargs="*", help="only these seeds, for development")
    arguments = parser.parse_args()
    corner = Corner()
    before = child_cpu_seconds()
    sigma = corner.param("vt_sigma")

    band, vhold, limits = operating_point(corner)
    circuits = Circuits(corner)
    if arguments.known_answer:
        known_answer(corner, circuits, band, vhold)
        print(f"cpu_s = {child_cpu_seconds() - before:.1f}")
        return
    chosen = SEEDS if arguments.seeds is None else arguments.seeds
    seeds = [None] + chosen
    shifts = {seed: circuits.offsets(sigma, seed) for seed in seeds}
    runs = {seed: [] for seed in seeds}

    def one(job):
        seed, vctrl = job
        return simulate(corner, circuits, shifts[seed], band, vctrl, label(seed, vctrl))

    def regulator(job):
        seed, vctrl = job
        return regulator_point(corner, circuits, shifts[seed], band, vctrl, label(seed, vctrl) + "_guess")["vreg"]

    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        # nominal line at its lock and one step off, for the slope
        jobs = [(None, vhold), (None, vhold + STEP)]
        for (seed, vctrl), result in zip(jobs, pool.map(one, jobs)):
            runs[seed].append((vctrl, *result))
        slope = (runs[None][1][2] - runs[None][0][2]) / STEP
        if not slope < 0:
            raise measure.MeasurementError(f"the line delay rises with vctrl ({slope * 1e12:.1f} ps/V)")

        # each seed's vreg at the nominal lock, against the vreg at which the nominal line is one period long
        jobs += [(seed, vhold) for seed in chosen]
        levels = list(pool.map(regulator, jobs))
        gain = (levels[1] - levels[0]) / STEP
        target = levels[0] + gain * (PERIOD - runs[None][0][2]) / slope
        levels = dict(zip(chosen, levels[2:]))
        guesses = {seed: first_guess((vhold, target), levels[seed], gain, limits) for seed in chosen}

        # first run of each seed where its regulator gives that vreg
        jobs = [(seed, guesses[seed]) for seed in chosen]
        for (seed, vctrl), result in zip(jobs, pool.map(one, jobs)):
            runs[seed].append((vctrl, *result))

        # Secant steps towards each seed's own lock. A seed whose next step is a vctrl it has run already
        # stands at the edge of the widened window and gets no more runs.
        while True:
            jobs = [(seed, next_vctrl(runs[seed], slope, limits)) for seed in seeds
                    if len(runs[seed]) < MAX_RUNS
                    and (len(runs[seed]) < 2 or min(abs(item[2] - PERIOD) for item in runs[seed]) > CLOSE_ENOUGH)]
            jobs = new_points(jobs, runs)
            if not jobs:
                break
            for (seed, vctrl), result in zip(jobs, pool.map(one, jobs)):
                runs[seed].append((vctrl, *result))

    errors = {}
    outside = 0
    unlocked = []
    for seed in seeds:
        try:
            locked, vctrl = lock_spacings(runs[seed])
        except measure.MeasurementError as failure:
            nearest = min(runs[seed], key=lambda item: abs(item[2] - PERIOD))
            print(f"Error: seed {seed} does not lock in band {band}: {failure}; nearest run "
                  f"{nearest[2] * 1e12:.2f} ps at {nearest[0]:.4f} V")
            unlocked.append(seed)
            continue
        error, index, _ = spacing_error(locked, PERIOD)
        outside += seed is not None and not limits[0] <= vctrl <= limits[1]
        print(f"* seed {seed}: detector pair {runs[seed][0][2] * 1e12:.2f} ps at {runs[seed][0][0]:.4f} V, lock at "
              f"{vctrl:.4f} V after {len(runs[seed])} runs, spacings "
              + " ".join(f"{value * 1e12:.2f}" for value in locked))
        if seed is not None:
            print(f"error_ps_s{seed} = {error * 1e12:.3f}")
        errors[seed] = (error, index)
    if unlocked:
        worst, (error, _) = worst_seed({seed: value for seed, value in errors.items() if seed is not None})
        print(f"seeds_unlocked = {len(unlocked)}")
        print(f"error_ps_locked_seeds = {error * 1e12:.3f}")
        print(f"worst_locked_seed = {worst}")
        print(f"cpu_s = {child_cpu_seconds() - before:.1f}")
        raise measure.MeasurementError(f"{len(unlocked)} of {len(seeds)} runs do not lock, so the spacing is "
                                       f"not measured")
    nominal = errors.pop(None)
    seed, (error, index) = worst_seed(errors)

    print(f"band = {band}")
    print(f"vctrl_v = {vhold:.4f}")
    print(f"error_ps = {error * 1e12:.3f}")
    print(f"worst_seed = {seed}")
    print(f"worst_interval = {index}")
    print(f"nominal_error_ps = {nominal[0] * 1e12:.3f}")
    print(f"line_delay_ps = {np.mean([runs[seed][0][2] for seed in chosen]) * 1e12:.2f}")
    print(f"seeds_outside_window = {outside}")
    print(f"runs = {sum(len(item) for item in runs.values())}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
