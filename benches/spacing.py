#!/usr/bin/env python3
"""Adjacent-phase spacing at the ph pins at 4 GHz, over fixed threshold mismatch seeds."""

import argparse
import copy
import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import macrocut
import measure
import mismatch
import startup
from macro import STIMULUS_CELLS
from spicerun import (ROOT, Corner, SimulationError, child_cpu_seconds, kit_cells, merged_parallel, plain_deck,
                      read_table, run, run_bench, workers)

PERIOD = 1 / 4e9

# 80 steps a cycle, which takes 15% fewer Newton iterations than 100. Against 100, every seed kept its runs,
# band and worst interval at tt, ss_hot and ff_cold. Its spacings at lock moved by 0.10, 0.05 and 0.21 ps at
# most, and its error by 0.09, 0.04 and 0.17 ps. At 50 (and at 4 ps) every run at ff_cold collapsed on clk_in
# and was repeated at 1 ps.
MAX_STEP = linechar.RUNNING_STEP
DECK = ROOT / "benches/spacing.sp"
OPERATING_DECK = ROOT / "benches/spacing_op.sp"

SEEDS = [1101, 1102, 1103, 1104, 1105, 1106, 1107, 1108, 1109, 1110,
         1111, 1112, 1113, 1114, 1115, 1116, 1117, 1118, 1119, 1120]

# Every run starts from its seed's own regulator point, so a short hold before the line opens is enough. The
# enable and a single 40 ps clock pulse start just after the clamped start's 30 ps listing run, so the enable
# is taken on that pulse's falling edge and the gate opens at OPENING, the first rising edge of the regular
# clock. The line sees no clock before it. The held line draws less than the regulator point's load, so vreg
# creeps up while it is held, and the held time took 22% of a run's CPU when the gate opened at 290 ps.
# Against that, OPENING at 165 ps moved the spacings of seed 1103 at tt by less than 1 fs.
FIRST_RISE = 40e-12
FIRST_HIGH = 40e-12
RELEASE = 35e-12
OPENING = 165e-12

# Phase edges are counted from OPENING, not from RELEASE. At ss_hot ph0 crosses vdd/2 about 36 ps after the
# start as it leaves its clamped level, and that rise would otherwise count as the line's first edge.

# Cycles skipped after the first ph0 edge, and cycles measured after them. Started from the seed's own
# regulator point, the spacings of the third cycle were within 0.05 ps of those after ten at tt, against
# 0.28 ps for the second. A run stops SETTLE_CYCLES + MEASURED_CYCLES + TAIL_CYCLES periods after OPENING,
# which leaves the d8 edge of a line 92 ps longer than a period (ss_hot, band 0 at vhi) 23 ps inside the run.
SETTLE_CYCLES = 2
MEASURED_CYCLES = 1
TAIL_CYCLES = 1.25

# A seed's run in the nominal band stops EDGE_MARGIN after the later of two edges of the nominal's first run:
# the ph0 edge that closes its measured cycle, and the d8 edge that a line DELAY_ALLOWANCE longer than a
# period would give. That is 110 ps before FULL_STOP at tt and 78 ps at ss_hot. Nothing after the last edge
# read can move it, so the figures stay. A run stopped early that misses an edge runs again to FULL_STOP.
DELAY_ALLOWANCE = 20e-12
EDGE_MARGIN = 20e-12

# a resistor for the running line's load on vreg in the regulator's operating point, as in startup
LINE_LOAD_OHM = startup.LINE_LOAD_OHM

# line runs for the operating point, shorter than the line bench's and held one period, because the lock
# correction takes up what a less exact vctrl leaves
LINE_SETTLE = 2
LINE_CYCLES = 7
LINE_HOLD = PERIOD

# Each seed is started at its own lock estimate, the vctrl at which its own regulator gives the vreg that puts
# the nominal line at one period. The estimate is refined by a few operating points of the seed's regulator,
# which cost far less than a line run, so that the first run misses lock only by the line's own mismatch.
STEP = -0.02
REGULATOR_STEPS = 3
VREG_TOLERANCE = 0.5e-3

# A run within TOLERANCE of lock is moved onto it along the nominal line's own sensitivity of each spacing to
# the detector delay. Any run further off gets a second run, and the spacings are then interpolated between
# the two runs nearest lock where they bracket it or both lie within LOCK_LIMIT. At tt a single run moved by
# up to 2 ps came within 0.17 ps of the interpolation, so the single run is trusted for 1 ps only.
TOLERANCE = 1e-12
LOCK_LIMIT = 3e-12
MAX_RUNS = 4

# a run this close to a window end counts as a run at that end
EDGE = 1e-6

PINS = [f"v(ph{index})" for index in range(8)]
DETECTORS = ["v(xdut.d0)", "v(xdut.d8)"]

# leaf cells of the sign-off netlist, and the parents and kit cell that make up the macro
PARENTS = ["dll_line", "capvane"]
MACRO_KIT = ["BUFx2_ASAP7_75t_R"]

# Blocks cut from the macro for the spacing deck. None of them sets a phase edge, and the cut keeps their
# input devices, which load the taps, restorers and bias nets as in the macro. Of those, the 102 that touch
# only rails, held nets and the nets the cut leaves undriven (without_idle_loads) go as well. That took 11%
# off a run of seed 1103 at tt and moved its spacings by less than 1 fs.
REMOVED = ["xdiv", "xcp", "xpfd", "xfl", "xwin", "xint", "xout"]

# Nets that stay put through a run: vctrl, which the deck holds, and the controls it ties low or to the band.
HELD_NETS = {"vctrl", "band0", "band1", "line_en", "pfd_en", "fu_en", "pre_en", "bypass",
             *(f"icode{bit}" for bit in range(6))}
RAILS = {"vdd", "vss", "0", "gnd"}

# nodes of the regulator's operating point that are bench nodes in the spacing deck
BENCH_NODES = ("0", "vdd", "vctrl", "band0", "band1")


def macro_netlist(corner):
    """Leaf cells, parent cells and the phase buffers' kit cell, as one netlist text."""
    text = corner.netlist.read_text()
    parents = [(ROOT / "cells" / f"{cell}.sp").read_text() for cell in PARENTS]
    return "\n".join([text, *parents, kit_cells(MACRO_KIT)])


def pump_loads(cells):
    """Subcircuit spacing_pump_loads, with dll_cp's ports: the pump's devices that the cut keeps, idle ones
    included."""
    library = mismatch.subcircuits(cells)
    if "dll_cp" not in library:
        raise SimulationError("the netlist has no dll_cp")
    ports = library["dll_cp"][0]
    # The cut names them after the macro's instance, which the operating deck's own xcp adds again.
    body = [re.sub(r"^nxcp_", "n", line) for line in macrocut.input_loads("xcp", "dll_cp", ports, library)]
    return "\n".join([f".subckt spacing_pump_loads {' '.join(ports)}", *body, ".ends spacing_pump_loads"])


def without_idle_loads(cut, removed):
    """(cut macro text, [dropped device names]) without the load devices of removed blocks whose drain, gate
    and source all lie on rails, held nets or nets that only such loads and capacitors touch.

    The PFD and pump outputs, iout and the window flags are left with nothing that drives them, and vctrl and
    the controls do not move, so those devices load no net that switches or carries a bias.
    """
    cells = mismatch.subcircuits(cut)
    if len(cells) != 1:
        raise SimulationError("the cut macro must be one subcircuit")
    name, (ports, body) = next(iter(cells.items()))
    prefixes = tuple(f"n{instance.lower()}_" for instance in removed)
    touched = {}
    for line in body:
        element, terminals, _ = mismatch.split_element(line)
        for node in terminals:
            touched.setdefault(node, []).append(element)
    undriven = {node for node, elements in touched.items()
                if all(element.startswith(prefixes) or element[0] == "c" for element in elements)}
    idle = RAILS | HELD_NETS | undriven

    kept = []
    dropped = []
    for line in body:
        element, terminals, _ = mismatch.split_element(line)
        if element.startswith(prefixes) and set(terminals[:3]) <= idle:
            dropped.append(element)
        else:
            kept.append(line)
    if not dropped:
        raise SimulationError("the cut macro has no idle load, so its nets are not the ones expected")
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *kept, f".ends {name}"]) + "\n"
    return text, dropped


class Circuits:
    """The whole macro's devices, and the two flattened parts the bench simulates: the macro cut to what sets
    or loads a phase edge, and the regulator with its bias."""

    def __init__(self, corner):
        macro = macro_netlist(corner)
        _, self.devices = mismatch.flatten(macro, "capvane")
        cut = macrocut.cut_macro(REMOVED, cells_text=corner.netlist.read_text(), name="spacing_cut")
        cut, idle = without_idle_loads(cut, REMOVED)
        self.core, core_devices = mismatch.flatten(macro + "\n" + cut, "spacing_cut", name="spacing_flat")
        regulator = "\n".join([macro, pump_loads(corner.netlist.read_text()), OPERATING_DECK.read_text()])
        self.regulator, regulator_devices = mismatch.flatten(regulator, "spacing_regulator", name="spacing_flat")
        self.core_devices = set(core_devices)
        self.regulator_devices = set(regulator_devices)
        for part in (self.core_devices, self.regulator_devices):
            strange = sorted(part - set(self.devices))
            if strange:
                raise SimulationError("devices the macro does not have: " + ", ".join(strange[:5]))
        # The regulator's point keeps all of the pump's loads, so it stays the point that the regulator offset
        # bench reads.
        self.idle_devices = set(idle)
        if not self.regulator_devices <= self.core_devices | self.idle_devices:
            raise SimulationError("the regulator's operating point has devices the spacing deck does not")

        # runs without mismatch
        self.merged_core = merged_parallel(self.core)
        self.merged_regulator = merged_parallel(self.regulator)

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


def middle_delays(corner, bands, vmid):
    """{band: line delay at vmid} from the line bench's deck, each band in a run of its own."""
    found = linechar.characterise(corner, PERIOD, [(band, vmid) for band in bands],
                                  "spacing_bands_" + "".join(str(band) for band in bands), settle=LINE_SETTLE,
                                  cycles=LINE_CYCLES, max_step=MAX_STEP, hold=LINE_HOLD)
    return {band: delay for band, (delay, _) in zip(bands, found)}


def more_bands(delays, period):
    """Bands still to run at vmid before the one nearest a period is known, from {band: delay} of bands 1
    and 2. The delay grows with the band code, so only band 0 can beat band 1 and only band 3 band 2."""
    if not all(np.isfinite(delays[band]) for band in (1, 2)):
        return [0, 3]
    if delays[1] >= delays[2]:
        raise measure.MeasurementError(f"band 2 at vmid ({delays[2] * 1e12:.1f} ps) is not slower than band 1 "
                                       f"({delays[1] * 1e12:.1f} ps)")
    return [0] if period <= delays[1] else [3] if period >= delays[2] else []


def window_ends(delay, period, low, high):
    """The window ends to run after vmid, nearest first: the end towards which the line at vmid must move
    to be one period long (high where it is longer than a period), then the other."""
    if not np.isfinite(delay):
        raise measure.MeasurementError("the chosen band has no delay at vmid")
    return [high, low] if delay > period else [low, high]


def operating_point(corner):
    """Band and vctrl that put the line's delay nearest one period, from short line runs at vlo, vmid and vhi,
    with the window and the line bench's delays: bands at vmid, and the chosen band at its levels.

    The vctrl is interpolated between vmid and the window end on the side of one period, so the other end is
    run only where the line loses edges at that end.
    """
    vlo, vmid, vhi = bias_levels(corner)
    middle = middle_delays(corner, [1, 2], vmid)
    extra = more_bands(middle, PERIOD)
    if extra:
        middle.update(middle_delays(corner, extra, vmid))
    running = {band: abs(delay - PERIOD) for band, delay in middle.items() if np.isfinite(delay)}
    if not running:
        raise measure.MeasurementError("the line runs in no band at vmid")
    band = min(running, key=running.get)
    curve = [(vmid, middle[band])]
    for index, level in enumerate(window_ends(middle[band], PERIOD, vlo, vhi)):
        (delay, _), = linechar.characterise(corner, PERIOD, [(band, level)], f"spacing_curve_{index}",
                                            settle=LINE_SETTLE, cycles=LINE_CYCLES, max_step=MAX_STEP,
                                            hold=LINE_HOLD)
        curve.append((level, delay))
        if np.isfinite(delay):
            break
    found = sorted((level, delay) for level, delay in curve if np.isfinite(delay))
    if len(found) < 2:
        raise measure.MeasurementError(f"band {band} runs at fewer than two bias levels")
    delays = [delay for _, delay in found]
    if min(delays) <= PERIOD <= max(delays):
        vctrl = measure.interpolate_crossing([level for level, _ in found], delays, PERIOD)
    else:
        vctrl = min(found, key=lambda item: abs(item[1] - PERIOD))[0]
        print(f"* band {band} does not reach one period between vlo and vhi, vctrl held at {vctrl:.3f} V")
    line = {"vmid": vmid, "middle": middle, "curve": found}
    return band, vctrl, (vlo, vhi), line


def regulator_point(corner, circuits, shifts, band, vhold, name, merged=False):
    """{node: volts} of the regulator and bias with the given offsets, at a held vctrl. merged takes the
    netlist with its parallel instances merged, for a run without offsets."""
    own = copy.copy(corner)
    own.folder = corner.folder / name
    params = {"vhold": vhold, "b0": band & 1, "b1": (band >> 1) & 1, "line_load": LINE_LOAD_OHM}
    if merged and shifts:
        raise SimulationError(f"{name}: a merged netlist cannot carry offsets")
    flat = circuits.merged_regulator if merged else mismatch.apply_offsets(
        circuits.regulator, restrict(shifts, circuits.regulator_devices))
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


FULL_STOP = OPENING + (SETTLE_CYCLES + MEASURED_CYCLES + TAIL_CYCLES) * PERIOD


def simulate(corner, circuits, shifts, band, vhold, name, nodes=None, merged=False, listing=None, stop=None):
    """(spacings, detector delay) of one run of the line and its loads with the given offsets, started from the
    regulator's own operating point at that vctrl (run here unless given as nodes).

    merged runs the netlists with their parallel instances merged (no offsets), listing takes the start's
    clamps from an earlier run's listing table, and stop ends the run early, before FULL_STOP. A run stopped
    early that misses an edge is run again to FULL_STOP.
    """
    own = copy.copy(corner)
    own.folder = corner.folder / name
    if nodes is None:
        nodes = regulator_point(corner, circuits, shifts, band, vhold, name, merged=merged)
    start = startup.initial_conditions(nodes, deck_node, skip=BENCH_NODES)
    if merged and shifts:
        raise SimulationError(f"{name}: a merged netlist cannot carry offsets")
    core = circuits.merged_core if merged else mismatch.apply_offsets(circuits.core,
                                                                      restrict(shifts, circuits.core_devices))
    output = own.folder / "spacing.txt"
    for end in ([stop, FULL_STOP] if stop is not None and stop < FULL_STOP else [FULL_STOP]):
        params = {"period": PERIOD, "clock_delay": OPENING, "first_rise": FIRST_RISE, "first_high": FIRST_HIGH,
                  "release": RELEASE, "vhold": vhold, "b0": band & 1, "b1": (band >> 1) & 1, "tstop": end,
                  "tmax": MAX_STEP}
        text = plain_deck(DECK, own, params=params, schematics=STIMULUS_CELLS, lines=[core, start])
        output.unlink(missing_ok=True)
        run(text, own.folder, name, listing=listing)
        try:
            return measure_run(read_table(output), PERIOD, own.vdd, OPENING)
        except measure.MeasurementError as error:
            if end == FULL_STOP:
                raise
            print(f"* {name}: {error} when stopped at {end * 1e12:.1f} ps, so it runs again to "
                  f"{FULL_STOP * 1e12:.1f} ps")


def measured_edges(table, period, vdd, release):
    """Times after release of the ph0 edge that closes the measured cycle and of the d0 edge whose detector
    delay is read, as measure_run picks them."""
    pins = [rising_edges(table, name, vdd, release) for name in PINS]
    if pins[0].size == 0:
        raise measure.MeasurementError("ph0 has no edge after the release")
    first = pins[0][0] + (SETTLE_CYCLES - 0.5) * period
    starts = pins[0][pins[0] > first]
    d0 = rising_edges(table, DETECTORS[0], vdd, release)
    d0 = d0[d0 > first - period / 2]
    if starts.size < MEASURED_CYCLES + 1 or d0.size < MEASURED_CYCLES:
        raise measure.MeasurementError("the run has too few ph0 or d0 edges after its settling cycles")
    return float(starts[MEASURED_CYCLES] - release), float(d0[MEASURED_CYCLES - 1] - release)


def early_stop(closing, detector):
    """Stop for a run near lock, from the times after OPENING of the nominal run's closing ph0 edge and of its
    read d0 edge."""
    return OPENING + max(closing, detector + PERIOD + DELAY_ALLOWANCE) + EDGE_MARGIN


def regulator_step(points, target, gain, limits):
    """The next vctrl towards a seed's vreg target from its own regulator points [(vctrl, vreg)]: a secant
    through its last two points where vreg rises between them, else a step along the nominal dvreg/dvctrl.
    Limited to the window."""
    vctrl, vreg = points[-1]
    if len(points) >= 2 and points[-1][0] != points[-2][0]:
        local = (vreg - points[-2][1]) / (vctrl - points[-2][0])
        if local > 0:
            gain = local
    if not gain > 0:
        raise measure.MeasurementError(f"vreg does not rise with vctrl ({gain:.3f} V/V)")
    return float(np.clip(vctrl + (target - vreg) / gain, *limits))


class Reference:
    """Where a band's nominal line is one period long: the vreg target, the vctrl to start the regulator
    search from, dvreg/dvctrl there, and the line's d(delay)/d(vctrl)."""

    def __init__(self, vctrl, target, gain, slope):
        self.vctrl = vctrl
        self.target = target
        self.gain = gain
        self.slope = slope


def lock_estimate(regulator, reference, limits):
    """(vctrl, points) where a seed's own regulator, regulator(vctrl) -> vreg, gives the reference's vreg
    target, from at most REGULATOR_STEPS operating points after the first, limited to the window."""
    points = [(reference.vctrl, regulator(reference.vctrl))]
    for _ in range(REGULATOR_STEPS):
        if abs(points[-1][1] - reference.target) <= VREG_TOLERANCE:
            break
        vctrl = regulator_step(points, reference.target, reference.gain, limits)
        # pinned at a window end
        if any(abs(vctrl - item[0]) < EDGE for item in points):
            break
        points.append((vctrl, regulator(vctrl)))
    best = min(points, key=lambda item: abs(item[1] - reference.target))
    return best[0], points


# The second run of a seed stays at least this far from its first, so that a first run close to lock does
# not leave the interpolation between two nearly equal delays.
SMALLEST_STEP = 0.01


def next_vctrl(runs, slope, limits):
    """The held vctrl for the next run of one seed, from its runs [(vctrl, spacings, delay)] so far: a secant
    step, or a step along the nominal slope of at least SMALLEST_STEP after the first run. Limited to the
    window."""
    if len(runs) == 1 or runs[-1][2] == runs[-2][2]:
        step = (PERIOD - runs[-1][2]) / slope
        if len(runs) == 1 and abs(step) < SMALLEST_STEP:
            step = SMALLEST_STEP if step >= 0 else -SMALLEST_STEP
        vctrl = runs[-1][0] + step
    else:
        (v_a, _, d_a), (v_b, _, d_b) = runs[-2], runs[-1]
        vctrl = v_b + (PERIOD - d_b) * (v_b - v_a) / (d_b - d_a)
    return float(np.clip(vctrl, *limits))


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


def one_run_lock(run, slope, sensitivity):
    """Spacings and vctrl at lock from a single run (vctrl, spacings, delay) near it, moved along the nominal
    slope and the nominal sensitivity of each spacing to the detector delay."""
    vctrl, spacings, delay = run
    miss = PERIOD - delay
    return np.asarray(spacings) + miss * np.asarray(sensitivity), vctrl + miss / slope


def paired(runs):
    """Whether the two runs nearest lock bracket it or both lie within LOCK_LIMIT of it."""
    if len(runs) < 2:
        return False
    first, second = (item[2] - PERIOD for item in sorted(runs, key=lambda item: abs(item[2] - PERIOD))[:2])
    return (first * second <= 0 and first != second) or max(abs(first), abs(second)) <= LOCK_LIMIT


def verdict(runs, limits, slope, sensitivity):
    """What one seed's runs [(vctrl, spacings, delay)] in one band say: ("locked", spacings, vctrl),
    ("faster", ...) or ("slower", ...) where a run at vhi is still too slow or one at vlo already too fast,
    or ("run", None, vctrl) for its next run."""
    low, high = limits
    if any(vctrl >= high - EDGE and delay > PERIOD for vctrl, _, delay in runs):
        return "faster", None, None
    if any(vctrl <= low + EDGE and delay < PERIOD for vctrl, _, delay in runs):
        return "slower", None, None

    nearest = min(runs, key=lambda item: abs(item[2] - PERIOD))
    if paired(runs):
        spacings, vctrl = lock_spacings(runs)
    elif abs(nearest[2] - PERIOD) <= TOLERANCE:
        spacings, vctrl = one_run_lock(nearest, slope, sensitivity)
    else:
        spacings, vctrl = None, next_vctrl(runs, slope, limits)
    if spacings is not None:
        if low - EDGE <= vctrl <= high + EDGE:
            return "locked", spacings, vctrl
        # a lock just beyond a window end is judged by a run at that end
        vctrl = high if vctrl > high else low

    if len(runs) >= MAX_RUNS:
        raise measure.MeasurementError(f"no lock after {len(runs)} runs (nearest detector delay "
                                       f"{nearest[2] * 1e12:.2f} ps at {nearest[0]:.4f} V)")
    if any(abs(vctrl - item[0]) < EDGE for item in runs):
        raise measure.MeasurementError(f"the next run at {vctrl:.4f} V repeats one, so the delay is not "
                                       f"monotonic in vctrl")
    return "run", None, vctrl


def next_band(band, direction, tried):
    """The band the window comparator moves to, or None where there is none or it was tried already."""
    band = band - 1 if direction == "faster" else band + 1
    if not 0 <= band <= 3 or band in tried:
        return None
    return band


def seek(band, estimate, line, limits, slopes, sensitivity):
    """One seed walked to its lock as the window comparator would move it: estimate(band) gives its first
    vctrl in a band, line(band, vctrl) a run's (spacings, detector delay), slopes(band) the nominal slope.
    Returns ("locked", spacings, vctrl, band) or ("unlocked", reason), and the runs {band: [...]}."""
    tried = {band}
    runs = {}
    vctrl = estimate(band)
    while True:
        runs.setdefault(band, []).append((vctrl, *line(band, vctrl)))
        kind, spacings, value = verdict(runs[band], limits, slopes(band), sensitivity)
        if kind == "locked":
            return ("locked", spacings, value, band), runs
        if kind == "run":
            vctrl = value
            continue
        end = "vhi" if kind == "faster" else "vlo"
        moved = next_band(band, kind, tried)
        if moved is None:
            level = limits[1] if kind == "faster" else limits[0]
            delay = next(item[2] for item in runs[band] if abs(item[0] - level) < EDGE)
            return ("unlocked", f"band {band} gives {delay * 1e12:.2f} ps at {end}, and no untried band is "
                                f"{kind}"), runs
        band = moved
        tried.add(band)
        vctrl = estimate(band)


def interval_sigma(spacings, period):
    """Standard deviation of every interval's error over a list of eight-spacing arrays."""
    if not spacings:
        raise measure.MeasurementError("no spacings to take a sigma over")
    errors = np.concatenate([np.asarray(item, dtype=float) - period / 8 for item in spacings])
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("no spacings to take a sigma over")
    return float(np.std(errors, ddof=1))


# known answer: every device of stage 3 made 50 mV slower must delay ph3 and every later phase alike
KNOWN_STAGE = "nxline_xs3_"
KNOWN_OFFSET = 0.05


def known_answer(corner, circuits, band, vhold):
    """Shift of each raw spacing when stage 3's devices get a 50 mV higher threshold; a wrong sign raises."""
    slow = {device: KNOWN_OFFSET for device in circuits.devices if device.startswith(KNOWN_STAGE)}
    if not slow:
        raise SimulationError(f"the flattened macro has no devices {KNOWN_STAGE}*")
    jobs = [("spacing_nominal", {}), ("spacing_stage3", slow)]
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        runs = list(pool.map(lambda job: simulate(corner, circuits, job[1], band, vhold, job[0]), jobs))
    shift = runs[1][0] - runs[0][0]
    for index, value in enumerate(shift):
        print(f"shift_ps_{index} = {value * 1e12:.3f}")
    print(f"stage3_devices = {len(slow)}")
    others = np.abs(shift[[0, 1, 3, 4, 5, 6]])
    if not (shift[2] > 0.5e-12 and shift[7] < -0.5e-12 and np.all(others < 0.25 * shift[2])):
        raise measure.MeasurementError("a slower stage 3 did not delay ph3 alone")


def label(seed, band, vctrl):
    return ("spacing_nominal" if seed is None else f"spacing_seed{seed}") + f"_b{band}_{vctrl * 1e5:.0f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--known-answer", action="store_true")
    parser.add_argument("--seeds", type=int, nargs="*", help="only these seeds, for development")
    arguments = parser.parse_args()
    corner = Corner()
    before = child_cpu_seconds()
    sigma = corner.param("vt_sigma")

    band, vhold, limits, line = operating_point(corner)
    circuits = Circuits(corner)
    if arguments.known_answer:
        known_answer(corner, circuits, band, vhold)
        print(f"cpu_s = {child_cpu_seconds() - before:.1f}")
        return
    chosen = SEEDS if arguments.seeds is None else arguments.seeds
    seeds = [None] + chosen
    shifts = {seed: circuits.offsets(sigma, seed) for seed in seeds}
    runs = {seed: {} for seed in seeds}
    operating = {}

    # start and stop of the runs in the nominal band, from the nominal's first run
    nominal_start = {}

    def regulator(seed, code):
        def vreg(vctrl):
            name = label(seed, code, vctrl)
            nodes = regulator_point(corner, circuits, shifts[seed], code, vctrl, name, merged=seed is None)
            operating[name] = nodes
            return nodes["vreg"]
        return vreg

    def line_run(job):
        seed, code, vctrl = job
        name = label(seed, code, vctrl)
        if seed is None:
            return simulate(corner, circuits, {}, code, vctrl, name, operating.get(name), merged=True)
        listing, stop = nominal_start.get(code, (None, None))
        return simulate(corner, circuits, shifts[seed], code, vctrl, name, operating.get(name), listing=listing,
                        stop=stop)

    with ThreadPoolExecutor(max_workers=workers(2)) as pool:
        # nominal line at its lock and one step off, for the slope and each spacing's sensitivity
        jobs = [(None, band, vhold), (None, band, vhold + STEP)]
        levels = list(pool.map(regulator(None, band), [vhold, vhold + STEP]))
        runs[None][band] = [(vctrl, *result) for (_, _, vctrl), result in zip(jobs, pool.map(line_run, jobs))]
    (v_a, s_a, d_a), (v_b, s_b, d_b) = runs[None][band]

    # The seeds' runs in this band start from the clamps of the nominal's first listing run, which moved
    # the spacings of seed 1103 at tt by less than 1 fs against its own, and stop early.
    first = corner.folder / label(None, band, vhold)
    closing, detector = measured_edges(read_table(first / "spacing.txt"), PERIOD, corner.vdd, OPENING)
    nominal_start[band] = (first / f"{label(None, band, vhold)}.start.txt", early_stop(closing, detector))
    slope = (d_b - d_a) / (v_b - v_a)
    if not slope < 0:
        raise measure.MeasurementError(f"the line delay rises with vctrl ({slope * 1e12:.1f} ps/V)")
    sensitivity = (np.asarray(s_b) - np.asarray(s_a)) / (d_b - d_a)
    gain = (levels[1] - levels[0]) / STEP
    references = {band: Reference(vhold, levels[0] + gain * (PERIOD - d_a) / slope, gain, slope)}

    while True:
        kind, spacings, value = verdict(runs[None][band], limits, slope, sensitivity)
        if kind == "locked":
            outcomes = {None: ("locked", spacings, value, band)}
            break
        if kind != "run":
            raise measure.MeasurementError(f"the nominal line locks outside the window in band {band}")
        runs[None][band].append((value, *line_run((None, band, value))))

    # The detector pair of the spacing deck against the line bench's taps, so that another band's delay at
    # vmid from the line bench places that band's vreg target.
    levels_run, delays_run = zip(*line["curve"])
    offset = d_a - float(np.interp(vhold, levels_run, delays_run))
    guard = threading.Lock()

    def reference(code):
        with guard:
            if code not in references:
                if code not in line["middle"]:
                    line["middle"].update(middle_delays(corner, [code], line["vmid"]))
                delay = line["middle"][code] + offset
                if not np.isfinite(delay):
                    raise measure.MeasurementError(f"the line does not run in band {code} at vmid")
                own_slope = slope * line["middle"][code] / line["middle"][band]
                nominal = [regulator(None, code)(level) for level in (line["vmid"], line["vmid"] + STEP)]
                own_gain = (nominal[1] - nominal[0]) / STEP
                target = nominal[0] + own_gain * (PERIOD - delay) / own_slope
                references[code] = Reference(line["vmid"], target, own_gain, own_slope)
            return references[code]

    regulator_points = {seed: 0 for seed in chosen}

    def one_seed(seed):
        def estimate(code):
            vctrl, points = lock_estimate(regulator(seed, code), reference(code), limits)
            regulator_points[seed] += len(points)
            return vctrl

        def line(code, vctrl):
            return line_run((seed, code, vctrl))

        outcome, runs[seed] = seek(band, estimate, line, limits, lambda code: reference(code).slope, sensitivity)
        return outcome

    # Each seed runs its own sequence, seeds side by side.
    with ThreadPoolExecutor(max_workers=workers(len(chosen))) as pool:
        outcomes.update(zip(chosen, pool.map(one_seed, chosen)))

    locked = {}
    unlocked = []
    checks = []
    for seed in seeds:
        outcome = outcomes[seed]
        count = sum(len(item) for item in runs[seed].values())
        if outcome[0] != "locked":
            print(f"* seed {seed} is held inside the window by no band: {outcome[1]}")
            unlocked.append(seed)
            continue
        _, spacings, vctrl, code = outcome
        error, index, _ = spacing_error(spacings, PERIOD)
        first = runs[seed][code][0]
        print(f"* seed {seed}: band {code}, first run {first[2] * 1e12:.2f} ps at {first[0]:.4f} V, lock at "
              f"{vctrl:.4f} V after {count} runs, spacings " + " ".join(f"{value * 1e12:.2f}" for value in spacings))
        own = runs[seed][code]
        if paired(own):
            near = min(own, key=lambda item: abs(item[2] - PERIOD))
            if abs(near[2] - PERIOD) <= TOLERANCE:
                single, _ = one_run_lock(near, references[code].slope, sensitivity)
                checks.append(float(np.max(np.abs(single - spacings))))
        if seed is not None:
            print(f"error_ps_s{seed} = {error * 1e12:.3f}")
        locked[seed] = (error, index, spacings, code)

    nominal = locked.pop(None)
    if not locked:
        raise measure.MeasurementError(f"none of the {len(chosen)} seeds locks, so the spacing is not measured")
    seed, (error, index) = worst_seed({key: value[:2] for key, value in locked.items()})
    if checks:
        print(f"* a single run moved along the nominal sensitivity is within {max(checks) * 1e12:.3f} ps of the "
              f"interpolated spacings on the {len(checks)} seeds that have both")
    counts = [sum(len(item) for item in runs[seed].values()) for seed in chosen]

    print(f"band = {band}")
    print(f"vctrl_v = {vhold:.4f}")
    # over the seeds that lock, while seeds_unlocked counts the others
    print(f"error_ps = {error * 1e12:.3f}")
    print(f"worst_seed = {seed}")
    print(f"worst_interval = {index}")
    print(f"sigma_ps = {interval_sigma([value[2] for value in locked.values()], PERIOD) * 1e12:.3f}")
    print(f"seeds_locked = {len(locked)}")
    print(f"seeds_unlocked = {len(unlocked)}")
    print(f"seeds_moved = {sum(value[3] != band for value in locked.values())}")
    print(f"nominal_error_ps = {nominal[0] * 1e12:.3f}")
    print(f"runs = {sum(len(item) for seed in seeds for item in runs[seed].values())}")
    print(f"runs_per_seed = {np.mean(counts):.2f}")
    print(f"runs_per_seed_max = {max(counts)}")
    print(f"regulator_points = {sum(regulator_points.values())}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
