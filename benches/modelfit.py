"""Block runs at one corner that give the loop model its parameters, and the parameter file they make."""

import copy
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import measure
import pumpchar
import regulator
import startup
from spicerun import SimulationError, read_table, run

FIT_PERIOD = 250e-12

# The regulator's lag comes from steps of vctrl under the running line, as the pump makes them in the loop:
# STEP_V after STEP_AT settled cycles and again STEP_GAP cycles later, half a period later in the cycle, watched
# for the rest of STEP_CYCLES. Only an edge in flight at a step tells the lag, and where the line is short
# (band 0 at ff_cold) no edge is in flight at the first step for long enough.
STEP_V = -0.01
STEP_AT = 6
STEP_GAP = 3.5
STEP_CYCLES = 17

# The regulator's input follower and amplifier delay vreg's first move after a vctrl step. Its pole comes
# from the AC run under the running line, and the step run fits the lag beside it, in LAG_STEP steps up to
# LAG_MAX and then finer. A lag on either end of that range means the two disagree, and the fit fails.
# (At ff_cold every edge after the step sees the whole move, so the step run alone cannot tell a pole from a
# lag, and a fit of both ran onto the shortest time constant searched.)
# The level-shift regulator is slower than its AC pole shows near the top of the window at ss_hot. With band 0
# at 0.372 V (pole 1.57 GHz), vreg alone under the line's stand-in load reaches 10% of a 10 mV step after 52 ps
# and fits a lag of 49 ps beside that pole, and the stepped line fits 54 ps, so the search goes to 100 ps.
LAG_STEP = 1e-12
LAG_MAX = 100e-12

# Phase errors of the PFD copies, each run early and late. Near lock the PFD and pump give more charge per
# picosecond than at 8 ps, so the model takes the gain against the error's size. Every cycle of a copy is
# alike once the PFD is enabled, so the charge is taken over PFD_CYCLES after PFD_SETTLE. At tt the second cycle
# after the enable gave every charge within 0.07% of the third's and the overlap 0.02 ps wider, for a quarter
# less CPU, so the second cycle is measured. The overlap is the mean of two pulses, so it takes those of the
# cycle before the window and the window's own.
PFD_SETTLE = 1
PFD_CYCLES = 1
PFD_ERRORS = (1e-12, 3e-12, 8e-12)

# The pump's sweep is cheap, so the model gets its currents at this many levels across the window.
PUMP_POINTS = 7

# The line's delay is curved, so a band's table holds TABLE_POINTS read off a monotone cubic through the
# measured points. The logic's testbench reads the same file and takes at most that many. The compare step's
# band goes in as measured, up to the model's own MEASURED_POINTS, because the model reads its table on
# straight lines and the path's points are only 5 mV apart.
TABLE_POINTS = 8
MEASURED_POINTS = 16

# Line runs take 80 steps a cycle (3.125 ps), as the line bench does. Against 2.5 ps at tt the fitted step
# gain moved by 0.4%, the lag by 0.9 ps and every bandwidth by 0.0002 at most, and relock, hold and cold
# start stayed. A 5 ps step moved the gain by 1% and collapsed the stair run at the clock driver.
LINE_STEP = FIT_PERIOD / 80

# The compare bench keeps 2.5 ps, because its step error at ss_hot moved from 5.53 to 5.14% at 3.125 ps on
# older cells.
FINE_LINE_STEP = 2.5e-12


# A band's points run in one transient, vctrl raised in stairs. The regulator starts from an operating point
# about 20 mV above its running output and can only let the line's own current pull vreg down, so the first
# stair waits FIRST_SETTLE cycles. Each later rise is quicker, because the regulator's pass device sources it.
# An edge counts when it launches STAIR_SETTLE cycles after its stair's rise and reaches tap 8 before the next
# one, and each stair holds STAIR_EDGES such edges of a line up to `reach` periods long.
FIRST_SETTLE = 4
STAIR_SETTLE = 2
STAIR_EDGES = 3

# At ss_hot the regulator still closes about half of the remaining gap every cycle after a 60 mV rise, so a
# stair whose last edges still move by a steady ratio below SETTLING_RATIO is taken at the end of that
# geometric settling. Edges that move less than SETTLED, or more erratically, are averaged instead (at
# ff_cold vreg overshoots and creeps back at the line's own discharge rate). A spread beyond STAIR_SPREAD
# of the delay is no settling at all and fails.
SETTLING_RATIO = 0.75
SETTLED = 0.02e-12
STAIR_SPREAD = 0.03

# The compare step moves vctrl about 20 mV down from the lock point, so its path is covered in PATH_STEP
# stairs from PATH_BELOW under the lock point to PATH_ABOVE over it.
PATH_STEP = 0.005
PATH_BELOW = 0.030
PATH_ABOVE = 0.005

# The early/late flop and the false-lock circuit decide by symmetry, so their design values stand in the
# model until a bench measures them.
EARLYLATE_OFFSET_PS = 0.0
FALSELOCK_THRESHOLD = 4 / 3

# tap 0 to its detector restorer's output, a design value; the PFD's own delay is measured
RESTORER_PS = 30.0

# clk_in to tap 0 outside the leading stage, and tap to clk_out: design values, used only for clk_out's timing
INSERTION_PS = 30.0
OUTPUT_PS = 60.0


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitance(corner, cell, name):
    """A capacitor of a cell in farads, as the corner's netlist has it, times cap_scale where it is scaled."""
    if not corner.netlist.is_file():
        raise SimulationError(f"{corner.netlist} is missing")
    text = corner.netlist.read_text()
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError(f"{cell} is not in the netlist")
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{?\s*([0-9.]+)([fpnum]?)\s*(\*\s*cap_scale)?\s*\}}?",
                      body.group(1), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no capacitor {name} in {cell}")
    value = float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)
    return value * (corner.param("cap_scale") if match.group(3) else 1.0)


def resistance(corner, cell, name):
    """A resistor of a cell in ohms, as the corner's netlist has it, times res_scale where it is scaled."""
    if not corner.netlist.is_file():
        raise SimulationError(f"{corner.netlist} is missing")
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", corner.netlist.read_text(),
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError(f"{cell} is not in the netlist")
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{?\s*([0-9.]+)(meg|[kmu]?)\s*(\*\s*res_scale)?\s*\}}?",
                      body.group(1), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no resistor {name} in {cell}")
    scale = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6}[match.group(2).lower()]
    return float(match.group(1)) * scale * (corner.param("res_scale") if match.group(3) else 1.0)


def filter_capacitance(corner, levels, name="model_filter", frequency=10e6):
    """[(vctrl, farads)] of the filter node at each level, from AC runs of band 0 with the pump idle.

    The filter is measured rather than read from the netlist, so the model stays right if part of it is
    gate capacitance, which changes across the window. One deck sweeps every level, each from its own
    operating point.
    """
    lines = pumpchar.bench_header(corner, "* filter node capacitance across the window") + [
        f"Vsweep sweep 0 DC {levels[0]:.6f} AC 1",
        "Vmeter sweep vctrl 0",
        "xbias nbias vlo vmid vhi vpre low low vdd 0 dll_bias",
        "xldo vctrl vreg icp low low nbias vdd 0 dll_ldo",
        "xcp low high low high vctrl icp low low nbias vpre low vdd 0 dll_cp",
    ]
    lines += [".control", "set num_threads=1"]
    for level in levels:
        lines += [f"alter Vsweep dc = {level:.6f}", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let filter_cap = imag(i(vmeter))/(2*pi*{frequency:g})", "print filter_cap", "destroy all"]
    lines += [".endc", ".end"]
    log = run("\n".join(lines), corner.folder, name)
    values = []
    for line in log.splitlines():
        match = re.match(r"^\s*filter_cap\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values.append(float(match.group(1)))
    return read_filter(values, levels, name)


def read_filter(values, levels, name="filter"):
    """[(vctrl, farads)] from the printed AC values, one a level; a missing or non-positive one fails."""
    if len(values) != len(levels):
        raise SimulationError(f"{name}: {len(values)} capacitances printed, {len(levels)} expected")
    result = list(zip(levels, values))
    for level, value in result:
        if not value > 0:
            raise measure.MeasurementError(f"{name}: the filter reads {value:.3e} F at {level:.4f} V")
    return result


def filter_at(results, level):
    return float(np.interp(level, *zip(*results["cap"])))


def window(corner):
    return linechar.window_levels(corner, "model_levels")


def middle_delays(corner, bands, level, name="model_bands", reach=2):
    """{band: delay} at one vctrl level, from a run of one stair in each band. A band whose run cannot find its
    start-up operating point, or that loses edges, is reported and left out."""

    def one(band):
        try:
            points = line_stairs(corner, [(band, [level])], f"{name}{band}", reach)
        except SimulationError as error:
            print(f"* band {band} at vctrl {level:.3f} V could not be simulated and is left out: {error}")
            return None
        return points[band][0][1]

    with ThreadPoolExecutor(max_workers=max(1, linechar.JOBS)) as pool:
        found = list(pool.map(one, bands))
    return {band: delay for band, delay in zip(bands, found) if delay is not None and np.isfinite(delay)}


def line_step_limit(corner):
    """Step limit of the line runs: the corner's own `line_step` where a bench sets one, else LINE_STEP."""
    given = getattr(corner, "line_step", None)
    return given if given else LINE_STEP


def stair_bounds(release, count, reach=1, period=FIT_PERIOD):
    """Start of each stair, the first at the release, and the end of the last."""
    first = FIRST_SETTLE + STAIR_EDGES + reach
    length = STAIR_SETTLE + STAIR_EDGES + reach
    return [release] + [release + (first + index * length) * period for index in range(count)]


def stair_deck(corner, band, levels, name, reach=1):
    """The line deck at one band with vctrl raised through `levels`, its line current metered, and its release."""
    count = len(levels)
    if count < 1 or np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("the stairs' levels must rise")
    text, release = linechar.deck(corner, FIT_PERIOD, [(band, levels[0])], name, cycles=1,
                                  max_step=line_step_limit(corner))
    bounds = stair_bounds(release, count, reach)
    text, found = re.subn(r"^(\.param\s+stop\s*=\s*)\S+\s*$", lambda match: f"{match.group(1)}{bounds[-1]:.6e}", text,
                          flags=re.MULTILINE)
    if found != 1:
        raise SimulationError(f"{name}: the line deck has no single stop parameter")
    points = [f"0 {levels[0]:.6f}"]
    for rise, before, after in zip(bounds[1:-1], levels, levels[1:]):
        points += [f"{rise:.6e} {before:.6f}", f"{rise + 5e-12:.6e} {after:.6f}"]
    text, found = re.subn(r"^Vctrl0 vctrl0 0 \S+$", f"Vctrl0 vctrl0 0 PWL({' '.join(points)})", text,
                          flags=re.MULTILINE)
    if found != 1:
        raise SimulationError(f"{name}: the line deck's vctrl source was not found")

    # ammeter between the regulator and the line, as the regulator bench places it
    return regulator.metered(text, 0), release


def stair_points(table, release, levels, reach=1, period=FIT_PERIOD):
    """[(vctrl, delay, mean vreg, mean line current)] of each stair. A stair with fewer than two whole edges
    gets a delay of NaN, and so does every stair when the line lost an edge."""
    time = np.asarray(table["time"], dtype=float)
    vreg = np.asarray(table["v(vreg0)"], dtype=float)
    bounds = stair_bounds(release, len(levels), reach, period)
    if time.size < 10 or time[-1] < bounds[-1] - period:
        raise measure.MeasurementError("the stair run stops before its last stair")
    start = measure.crossings(time, np.asarray(table["v(xline0.tap0p)"], dtype=float) - vreg / 2, 0, "rise")
    stop = measure.crossings(time, np.asarray(table["v(xline0.tap8p)"], dtype=float) - vreg / 2, 0, "rise")
    start = start[start > release]
    stop = stop[stop > release]

    # Edges pair by count, so one lost edge would pair every later edge with the next one's tap 8. Every edge
    # launched a line's length before the end must have arrived.
    arrived = np.sum(start + (reach + 0.25) * period <= time[-1])
    try:
        delays = measure.paired_delays(start, stop) if stop.size >= arrived else np.array([])
    except measure.MeasurementError:
        delays = np.array([])
    launch = start[:delays.size]
    result = []
    for index, level in enumerate(levels):
        settle = FIRST_SETTLE if index == 0 else STAIR_SETTLE
        begin = bounds[index] + settle * period
        end = bounds[index + 1]
        current = measure.mean_power(time, table["i(vsense)"], 1.0, begin, end)
        mean_vreg = measure.mean_power(time, vreg, 1.0, begin, end)
        chosen = delays[(launch >= begin) & (launch + delays <= end)]
        if chosen.size < 2:
            result.append((level, float("nan"), mean_vreg, current))
            continue
        if np.ptp(chosen) > STAIR_SPREAD * np.mean(chosen):
            listed = " ".join(f"{value * 1e12:.2f}" for value in chosen)
            raise measure.MeasurementError(f"the stair at {level:.4f} V has not settled: its edges take {listed} ps")
        result.append((level, settled_delay(chosen), mean_vreg, current))
    return result


def settled_delay(edges):
    """The delay a stair's edges settle to: the end of a geometric settling over its last three edges, or the
    mean of its last two."""
    edges = np.asarray(edges, dtype=float)
    if edges.size >= 3:
        first, second, third = edges[-3:]
        if abs(second - first) > SETTLED:
            ratio = (third - second) / (second - first)
            if 0 < ratio < SETTLING_RATIO:
                return float((third - ratio * second) / (1 - ratio))
    return float(np.mean(edges[-2:]))


def line_stairs(corner, runs, name="model_stairs", reach=1):
    """{band: [(vctrl, delay, vreg, line current)]} for runs [(band, rising levels)], one transient each, of a
    line up to `reach` periods long."""

    # Each run has a folder of its own, because the line deck writes a fixed output file.
    def one(index):
        band, levels = runs[index]
        own = copy.copy(corner)
        own.folder = corner.folder / f"{name}{index}"
        label = f"{name}{index}"
        text, release = stair_deck(own, band, levels, label, reach)
        output = own.folder / "linechar.txt"
        output.unlink(missing_ok=True)
        run(text, own.folder, label)
        os.replace(output, own.folder / f"{label}.txt")
        return band, stair_points(read_table(own.folder / f"{label}.txt"), release, levels, reach)

    with ThreadPoolExecutor(max_workers=max(1, linechar.JOBS)) as pool:
        found = list(pool.map(one, range(len(runs))))
    result = {}
    for band, points in found:
        result.setdefault(band, []).extend(points)
    for band in result:
        result[band].sort()
        for level, delay, _, _ in result[band]:
            if not np.isfinite(delay):
                print(f"* band {band} at vctrl {level:.3f} V lost edges and is left out of the fit")
    return result


def stair_curve(points, least=2):
    """[(vctrl, delay)] of the stairs that kept their edges; the delay must fall as vctrl rises."""
    curve = [(level, delay) for level, delay, _, _ in points if np.isfinite(delay)]
    if len(curve) < least:
        raise measure.MeasurementError(f"the line keeps its edges at fewer than {least} levels")
    if np.any(np.diff([level for level, _ in curve]) <= 0) or np.any(np.diff([delay for _, delay in curve]) >= 0):
        raise measure.MeasurementError(f"the delay does not fall as vctrl rises: {[delay for _, delay in curve]}")
    return curve


def pump_currents(corner, levels, count=PUMP_POINTS):
    points = {f"p{index}": level for index, level in enumerate(np.linspace(levels["vlo"], levels["vhi"], count))}
    points["vmid"] = levels["vmid"]
    table = pumpchar.currents(corner, range(4), "model_pump", levels=points)
    for band, row in table.items():
        for point, (i_up, i_dn) in row.items():
            if i_up <= 0 or i_dn <= 0:
                raise measure.MeasurementError(f"pump band {band} at {point}: up {i_up:.3e} A, down {i_dn:.3e} A")
    return points, table


def regulator_pole(corner, points, name="model_regulator"):
    """[(vctrl, -3 dB frequency, low-frequency gain, vreg)] of vreg against vctrl under the running line.

    points are [(vctrl, band, vreg, line current)] from line runs at 4 GHz. As in the regulator bench, the
    switching line is a resistance vreg/I beside the capacitance that it switches, I/(vreg*f).
    """
    lines = pumpchar.bench_header(corner, "* regulator pole under the running line")
    for index, (level, band, vreg, current) in enumerate(points):
        if current <= 0 or vreg <= 0:
            raise measure.MeasurementError(f"the line at {level:.4f} V draws {current:.3e} A at {vreg:.4f} V")
        b0 = "high" if band & 1 else "low"
        b1 = "high" if band & 2 else "low"
        lines += [
            f"Vctrl{index} vctrl{index} 0 DC {level:.6f} AC 1",
            f"Rline{index} vreg{index} 0 {vreg / current:.1f}",
            f"Cline{index} vreg{index} 0 {current / (vreg / FIT_PERIOD):.4e}",
            f"xbias{index} nbias{index} vlo{index} vmid{index} vhi{index} vpre{index} low low vdd 0 dll_bias",
            f"xldo{index} vctrl{index} vreg{index} icp{index} {b0} {b1} nbias{index} vdd 0 dll_ldo",
            f"Cicp{index} icp{index} 0 1f",
        ]
    gains = " ".join(f"gain{index}" for index in range(len(points)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "print " + " ".join(f"v(vreg{index})" for index in range(len(points))), "ac dec 40 1e6 1e11"]
    lines += [f"let gain{index} = abs(v(vreg{index}))" for index in range(len(points))]
    lines += [f"wrdata {name}.txt {gains}", ".endc", ".end"]
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    log = run("\n".join(lines), corner.folder, name)
    table = read_table(output)
    frequency = table.get("frequency")
    if frequency is None:
        raise SimulationError(f"{name}: no frequency column")
    vreg = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(vreg(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            vreg[int(match.group(1))] = float(match.group(2))
    if sorted(vreg) != list(range(len(points))):
        raise SimulationError(f"{name}: the operating point printed no vreg for some levels")
    return [(level, corner_frequency(frequency, table[f"gain{index}"]), float(table[f"gain{index}"][0]), vreg[index])
            for index, (level, *_) in enumerate(points)]


def corner_frequency(frequency, gain):
    """First frequency at which gain falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 3 or gain[0] <= 0:
        raise measure.MeasurementError("regulator response is empty or zero")
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasurementError("regulator response does not fall 3 dB inside the sweep")
    k = below[0]
    target = gain[0] / math.sqrt(2)
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(10 ** (np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))))


def pfd_figures(corner, band, level, load_ohm, name="model_pfd"):
    """{"overlap": reset overlap in ps at zero phase error, "delay": ps from the reference edge to UP,
    "errors": phase errors in s, "charge": charge per second of phase error at each}, at one band and level.

    One copy of PFD, pump, regulator and bias runs at zero error and two at each of PFD_ERRORS, the feedback
    edge late and early, each into its own source holding vctrl. The charge comes from that source's
    current, and a late and an early copy together give the charge per second at that error's size.
    """
    period = FIT_PERIOD
    start = period
    offsets = [0.0] + [sign * error for error in PFD_ERRORS for sign in (1, -1)]
    b0 = "high" if band & 1 else "low"
    b1 = "high" if band & 2 else "low"
    lines = pumpchar.bench_header(corner, "* PFD overlap and charge against phase error") + [
        f"Ven en_src 0 PULSE(0 {{vdd}} {start:.6e} 10p 10p 1 2)",
        "xenbuf 0 vbench en_src en BUFx2_ASAP7_75t_R_sch",
        f"Vref ref_src 0 PULSE(0 {{vdd}} {period / 2:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
    ]
    for index, offset in enumerate(offsets):
        lines += [
            f"* copy {index}, feedback {offset * 1e12:+.0f} ps",
            f"Vfb{index} fb_src{index} 0 PULSE(0 {{vdd}} {period / 2 + offset:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
            f"xrefbuf{index} 0 vbench ref_src ref{index} BUFx4_ASAP7_75t_R_sch",
            f"xfbbuf{index} 0 vbench fb_src{index} fb{index} BUFx4_ASAP7_75t_R_sch",
            f"Vctrl{index} vctrl{index} 0 {level:.6f}",
            f"xbias{index} nbias{index} vlo{index} vmid{index} vhi{index} vpre{index} low low vdd 0 dll_bias",
            f"xldo{index} vctrl{index} vreg{index} icp{index} {b0} {b1} nbias{index} vdd 0 dll_ldo",
            f"Rline{index} vreg{index} 0 {load_ohm:.1f}",
            f"xpfd{index} ref{index} fb{index} en high low up{index} upb{index} dn{index} dnb{index} vdd 0 dll_pfd",
            f"xcp{index} up{index} upb{index} dn{index} dnb{index} vctrl{index} icp{index} {b0} {b1} nbias{index} "
            f"vpre{index} low vdd 0 dll_cp",
        ]
    # The PFD's latches leave ngspice without an operating point at some corners, so the run starts with uic
    # from an operating point of bias, regulator and idle pump, as the line decks do.
    nodes = startup.operating_point(corner, level, band, f"{name}_op")
    for index in range(len(offsets)):
        lines.append(startup.initial_conditions(nodes, lambda node, index=index: copy_node(node, index)))
    stop = start + (PFD_SETTLE + PFD_CYCLES + 0.5) * period
    currents = " ".join(f"i(vctrl{index})" for index in range(len(offsets)))
    saves = f"v(up0) v(dn0) v(ref1) v(up1) {currents}"
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {saves}", f"tran 0.5p {stop:.6e} 0 1p uic", f"wrdata {name}.txt {saves}", ".endc", ".end"]
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run("\n".join(lines), corner.folder, name)
    table = read_table(output)
    time = table["time"]
    overlap = pulse_overlap(time, table["v(up0)"], table["v(dn0)"], corner.vdd / 2,
                            start + (PFD_SETTLE - 1) * period)
    window = (start + PFD_SETTLE * period, start + (PFD_SETTLE + PFD_CYCLES) * period)
    charge = [cycle_charge(time, table[f"i(vctrl{index})"], *window, period) for index in range(len(offsets))]
    reference = measure.crossings(time, table["v(ref1)"], corner.vdd / 2, "rise")
    up = measure.crossings(time, table["v(up1)"], corner.vdd / 2, "rise")
    reference = reference[reference > window[0]]
    if reference.size == 0 or not np.any(up > reference[0]):
        raise measure.MeasurementError("no UP pulse follows the reference edge")
    delay = float(up[up > reference[0]][0] - reference[0]) * 1e12
    return {"overlap": overlap, "delay": delay, "errors": list(PFD_ERRORS),
            "charge": charge_gain(offsets, charge)}


def charge_gain(offsets, charge):
    """Charge per second of phase error at each error size, from each copy's charge per cycle.

    offsets holds the feedback edge's offset of each copy, as 0 and +e and -e for each size e. A late
    feedback edge (+e) must give more charge than an early one, or the gain's sign is wrong.
    """
    offsets = np.asarray(offsets, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if offsets.size != charge.size or not np.all(np.isfinite(charge)):
        raise measure.MeasurementError("the PFD copies' charges are missing or not numbers")
    gains = []
    for size in sorted({abs(offset) for offset in offsets if offset != 0}):
        late = np.nonzero(np.isclose(offsets, size, rtol=0, atol=1e-15))[0]
        early = np.nonzero(np.isclose(offsets, -size, rtol=0, atol=1e-15))[0]
        if late.size != 1 or early.size != 1:
            raise measure.MeasurementError(f"the PFD run has no single late and early copy at {size * 1e12:g} ps")
        gain = (charge[late[0]] - charge[early[0]]) / (2 * size)
        if gain <= 0:
            raise measure.MeasurementError(f"at {size * 1e12:g} ps the PFD's charge moves the wrong way")
        gains.append(float(gain))
    if not gains:
        raise measure.MeasurementError("the PFD run has no copy off zero")
    return gains


def copy_node(node, index):
    """An operating-point node of startup's deck, named as in copy `index` of a block deck."""
    top, dot, rest = node.partition(".")
    if top in ("xldo", "xbias", "xcp"):
        return f"{top}{index}.{rest}"
    return f"{node}{index}"


def cycle_charge(time, current, begin, end, period):
    """Mean charge per cycle that a holding source takes in over [begin, end], a whole number of cycles."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 10:
        raise measure.MeasurementError("the charge window holds too few samples")
    t = time[inside]
    i = current[inside]
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / ((end - begin) / period))


def pulse_overlap(time, up, dn, level, after):
    """Mean width of the UP and DN pulses that start after `after`."""
    widths = []
    for wave in (up, dn):
        rise = measure.crossings(time, wave, level, "rise")
        fall = measure.crossings(time, wave, level, "fall")
        rise = rise[rise > after]
        if rise.size < 2:
            raise measure.MeasurementError("fewer than two pulses at zero phase error")
        ends = [fall[fall > edge][0] for edge in rise if np.any(fall > edge)]
        if len(ends) < 2:
            raise measure.MeasurementError("a pulse at zero phase error does not end")
        widths.append(np.mean(np.asarray(ends) - rise[:len(ends)]))
    return float(np.mean(widths)) * 1e12


def leakage(corner, levels, name="model_leak"):
    """[(vctrl, current into the filter in A)] with the pump idle, the PFD's outputs at their disabled levels
    and the preset off."""
    lines = pumpchar.bench_header(corner, "* filter leakage") + [
        f"Vsweep sweep 0 {levels[1]:.6f}",
        "Vmeter sweep vctrl 0",
        "xbias nbias vlo vmid vhi vpre low low vdd 0 dll_bias",
        "xldo vctrl vreg icp low low nbias vdd 0 dll_ldo",
        f"Rline vreg 0 {startup.LINE_LOAD_OHM}",
        "xcp low high low high vctrl icp low low nbias vpre low vdd 0 dll_cp",
    ]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # Each level's plot is dropped, so a failed operating point prints nothing instead of the last level's current.
    for index, level in enumerate(levels):
        lines += [f"alter Vsweep dc = {level:.6f}", "op", "print i(vmeter)", "destroy all"]
    lines += [".endc", ".end"]
    log = run("\n".join(lines), corner.folder, name)
    values = []
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].lower() == "i(vmeter)":
            values.append(float(parts[1]))
    if len(values) != len(levels):
        raise SimulationError(f"{name}: {len(values)} leakage values printed, {len(levels)} expected")
    # The meter's current flows from the forcing source into the circuit, so the circuit's own current into
    # the filter is its negative.
    return [(level, -value) for level, value in zip(levels, values)]


def preset_settling(corner, levels, name="model_preset"):
    """Time constant in ns of the filter's preset, from vlo towards the high check level (s1 s0 = 1 1)."""
    release = 1e-9
    lines = pumpchar.bench_header(corner, "* filter preset settling") + [
        f"Vpre pre_src 0 PULSE(0 {{vdd}} {release:.6e} 10p 10p 1 2)",
        "xprebuf 0 vbench pre_src pre_en BUFx2_ASAP7_75t_R_sch",
        "xbias nbias vlo vmid vhi vpre high high vdd 0 dll_bias",
        "xldo vctrl vreg icp low low nbias vdd 0 dll_ldo",
        f"Rline vreg 0 {startup.LINE_LOAD_OHM}",
        "xcp low high low high vctrl icp low low nbias vpre pre_en vdd 0 dll_cp",
        f".ic v(vctrl)={levels['vlo']:.6f}",
    ]
    stop = release + 40e-9
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop:.6e} 0 50p", f"wrdata {name}.txt v(vctrl)", ".endc", ".end"]
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run("\n".join(lines), corner.folder, name)
    table = read_table(output)
    return settling_tau(table["time"], table["v(vctrl)"], release) * 1e9


def settling_tau(time, value, start):
    """Time from start until value has covered 1 - 1/e of its move to the final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    initial = float(np.interp(start, time, value))
    final = float(value[-1])
    if abs(final - initial) < 1e-3:
        raise measure.MeasurementError("the preset did not move the filter")
    tail = value[time > time[-1] - 0.1 * (time[-1] - start)]
    if np.ptp(tail) > 0.02 * abs(final - initial):
        raise measure.MeasurementError("the preset had not settled by the end of the run")
    share = (value - initial) / (final - initial)
    after = (time > start) & (share >= 1 - math.exp(-1))
    if not np.any(after):
        raise measure.MeasurementError("the preset never covered 63% of its move")
    return float(time[np.nonzero(after)[0][0]] - start)


def fit_blocks(corner, jobs):
    """Window levels, pump, filter, leakage and preset, each block in its own deck, side by side."""
    linechar.JOBS = jobs
    cap_out = capacitance(corner, "dll_ldo", "Cout")
    esr = resistance(corner, "dll_ldo", "Resr")
    levels = window(corner)
    ends = [levels["vlo"], levels["vmid"], levels["vhi"]]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        cap = pool.submit(filter_capacitance, corner, list(np.linspace(levels["vlo"], levels["vhi"], PUMP_POINTS)))
        pump = pool.submit(pump_currents, corner, levels)
        leak = pool.submit(leakage, corner, ends)
        preset = pool.submit(preset_settling, corner, levels)
        results = {"pump": pump.result(), "leak": leak.result(), "preset": preset.result(), "cap": cap.result(),
                   "cap_out": cap_out, "esr": esr}
    return levels, results


def fit_line_blocks(corner, results, band, level, points, jobs):
    """Regulator, PFD and the step run at the step's band and level, with the running line's own load.

    points are the step band's stairs [(vctrl, delay, vreg, line current)]. The regulator runs at the
    lowest and highest of them and at the one nearest the step's level.
    """
    running = [point for point in points if point[3] > 0]
    if len(running) < 2:
        raise measure.MeasurementError(f"band {band}: the line draws current at fewer than two levels")
    nearest = min(running, key=lambda point: abs(point[0] - level))
    chosen = sorted({running[0], nearest, running[-1]})
    results["line_load"] = [(vctrl, vreg, current) for vctrl, _, vreg, current in chosen]
    results["regulator"] = regulator_pole(corner, [(vctrl, band, vreg, current) for vctrl, _, vreg, current in chosen])
    load_ohm = nearest[2] / nearest[3]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        pfd = pool.submit(pfd_figures, corner, band, level, load_ohm)
        step = pool.submit(line_step, corner, band, level, *fall_rate(results, level), regulator_tau(results, level))
        results["pfd"] = pfd.result()
        results["step"] = step.result() | {"band": band, "level": level}
    return results


def pump_at(results, band, level):
    """Mean of the pump's up and down currents in a band at a level, from the pump sweep."""
    points, pump = results["pump"]
    ordered = sorted((volts, point) for point, volts in points.items())
    currents = [sum(pump[band][point]) / 2 for _, point in ordered]
    return float(np.interp(level, [volts for volts, _ in ordered], currents))


def pfd_gains(results):
    """[(error in ps, charge per second over the pump's mean current)] at the PFD run's band and level."""
    current = pump_at(results, results["step"]["band"], results["step"]["level"])
    if current <= 0:
        raise measure.MeasurementError("no pump current at the PFD run's level")
    pfd = results["pfd"]
    return [(error * 1e12, charge / current) for error, charge in zip(pfd["errors"], pfd["charge"])]


def regulator_tau(results, level):
    """Time constant (s) of the regulator's pole under the running line at a vctrl level, from its AC run."""
    table = sorted((entry[0], entry[1]) for entry in results["regulator"])
    return 1 / (2 * math.pi * float(np.interp(level, *zip(*table))))


def fall_limits(results):
    """[(vctrl, fastest fall of vreg in V/s, its drop at once in V)] at the regulator's levels.

    Once the pass device is off, the running line's current discharges the regulator's output capacitor, and
    since that capacitor sits behind its series resistor, vreg first drops by the current times that
    resistor (about 10 mV at every corner, as much as a 10 mV step of vctrl moves vreg).
    """
    return [(vctrl, current / results["cap_out"], current * results["esr"]) for vctrl, _, current in
            results["line_load"]]


def fall_rate(results, level):
    """Fastest fall of vreg at a vctrl level and its drop at once, in volts of vctrl per second and volts."""
    gains = {entry[0]: entry[2] for entry in results["regulator"]}
    limits = sorted(fall_limits(results))
    levels = [vctrl for vctrl, _, _ in limits]
    rate = np.interp(level, levels, [fall / gains[vctrl] for vctrl, fall, _ in limits])
    drop = np.interp(level, levels, [drop / gains[vctrl] for vctrl, _, drop in limits])
    return float(rate), float(drop)


def line_step(corner, band, level, fall, drop, tau, name="model_step"):
    """The line's response at (band, level) to two vctrl steps of STEP_V, with a regulator of time constant tau:
    {"tau": tau, "lag": regulator lag in s, "gain": delay move per volt of vctrl in s/V, "lead_share": tap 0's
    move as a share of the line's}.

    Two copies of the line run on one clock, and only copy 0 is stepped. Both start from the same operating
    point and creep alike while the regulator settles, so their difference is the steps' own response. Each
    edge's share of the final move is matched to the share that a first-order regulator, limited on the way
    down to a drop of `drop` and then `fall` V/s, gives averaged over that edge's own transit from tap 0 to tap 8. The model treats
    every edge the same way.
    """
    period = FIT_PERIOD
    text, release = linechar.deck(corner, period, [(band, level), (band, level)], name, cycles=STEP_CYCLES,
                                  max_step=line_step_limit(corner))
    moments = step_moments(release)
    points = [f"0 {level:.6f}"]
    for index, moment in enumerate(moments):
        points += [f"{moment:.6e} {level + index * STEP_V:.6f}", f"{moment + 5e-12:.6e} {level + (index + 1) * STEP_V:.6f}"]
    text, count = re.subn(r"^Vctrl0 vctrl0 0 \S+$", f"Vctrl0 vctrl0 0 PWL({' '.join(points)})", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{name}: the line deck's vctrl source was not found")
    text = clock_buffers(text, 2, name)
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(text, corner.folder, name)
    return step_figures(read_table(output), release, moments, fall, drop, tau)


def clock_buffers(text, count=2, name="model_step"):
    """The copies deck with a clock buffer of its own in front of each copy's receiver, all on one source.

    Each receiver then sees the driver that it sees in a stair run. With one buffer driving both receivers its
    output fell in about 6 ps, trapezoidal integration rang on it at a 3.125 ps step, and at ff_cold the step
    run's time step collapsed on clk_in just after the input's fourth fall (1.026 ns).
    """
    text, found = re.subn(r"^xclkbuf 0 vbench clk_src clk_in (\S+)$",
                          lambda match: "\n".join(f"xclkbuf{index} 0 vbench clk_src clk_in{index} {match.group(1)}"
                                                   for index in range(count)), text, flags=re.MULTILINE)
    if found != 1:
        raise SimulationError(f"{name}: the line deck's clock buffer was not found")
    for index in range(count):
        text, found = re.subn(rf"^(xin{index}) clk_in ", rf"\1 clk_in{index} ", text, flags=re.MULTILINE)
        if found != 1:
            raise SimulationError(f"{name}: the receiver of copy {index} was not found")
    return text


def step_moments(release, period=FIT_PERIOD):
    """Times of the two vctrl steps: on a clock edge, and half a period off one."""
    first = release + STEP_AT * period + period / 2
    return [first, first + STEP_GAP * period]


def step_figures(table, release, moments, fall, drop, tau):
    """The step run's figures (see line_step) from its table of both copies' taps and vreg."""
    time = table["time"]
    copies = []
    for index in range(2):
        vreg = table[f"v(vreg{index})"]
        start = measure.crossings(time, table[f"v(xline{index}.tap0p)"] - vreg / 2, 0, "rise")
        stop = measure.crossings(time, table[f"v(xline{index}.tap8p)"] - vreg / 2, 0, "rise")
        start = start[start > release]
        delays = measure.paired_delays(start, stop[stop > release])
        copies.append((start[:delays.size], delays))
    count = min(copies[0][1].size, copies[1][1].size)
    start = copies[0][0][:count]
    moved = copies[0][1][:count] - copies[1][1][:count]
    lag, final = step_lag(start, copies[0][1][:count], moved, moments, STEP_V, fall, tau, drop)
    return {"tau": tau, "lag": lag, "gain": final / STEP_V,
            "lead_share": lead_share(copies[0][0][:count] - copies[1][0][:count], moved)}


def lead_share(shift, moved, last=4):
    """Tap 0's move as a share of the line delay's move, over the last edges of a step run.

    Tap 0 comes after the first and leading stages, which run on vreg like the line, so a step moves it too.
    """
    shift = np.asarray(shift, dtype=float)[-last:]
    moved = np.asarray(moved, dtype=float)[-last:]
    if moved.size < last or np.min(np.abs(moved)) < 0.5e-12:
        raise measure.MeasurementError("the step run's last edges did not move enough to give tap 0's share")
    share = float(np.mean(shift) / np.mean(moved))
    if not 0 < share < 0.5:
        raise measure.MeasurementError(f"tap 0 moved by {share:.3f} of the line's move")
    return share


def step_shares(tau, start, delays, moments, step, fall, samples=40, lag=0.0, drop=0.0):
    """Steps of vctrl, one at each of `moments`, that each edge launched at `start` sees, averaged over its
    transit, for a regulator that starts to move `lag` after each step and falls by at most `drop` at once
    and then `fall` V/s."""
    shares = []
    for launch, delay in zip(start, delays):
        total = 0.0
        for moment in moments:
            t = np.clip(np.linspace(launch, launch + delay, samples) - moment - lag, 0, None)
            moved = 1 - np.exp(-t / tau)
            if step < 0 and fall > 0:
                moved = np.minimum(moved, np.where(t > 0, drop + fall * t, 0.0) / abs(step))
            total += float(np.mean(moved))
        shares.append(total)
    return np.array(shares)


def step_lag(start, delays, moved, moments, step, fall, tau, drop=0.0):
    """Regulator lag (s) and the final move of one step (s) that best match a stepped line's move against its
    unstepped copy, for a regulator of time constant `tau` and steps at `moments`.

    The final move is fitted with the lag, so the run need not have settled. For each lag the move is linear
    in the steps that the edges see.
    """
    start = np.asarray(start, dtype=float)
    delays = np.asarray(delays, dtype=float)
    moved = np.asarray(moved, dtype=float)
    before = np.nonzero(start + delays < moments[0])[0]
    after = np.nonzero(start + delays > moments[0])[0]
    if before.size < 2 or after.size < 5:
        raise measure.MeasurementError("the step run has too few edges on one side of the step")
    if np.max(np.abs(moved[before])) > 0.1e-12:
        raise measure.MeasurementError("the two copies differ before the step")
    moved = moved[after]
    if np.max(np.abs(moved)) < 0.5e-12:
        raise measure.MeasurementError("the vctrl step did not move the line delay")

    def fit(lag):
        shares = step_shares(tau, start[after], delays[after], moments, step, fall, samples=400, lag=lag, drop=drop)
        scale = np.dot(shares, moved) / np.dot(shares, shares)
        return float(np.sum((moved - scale * shares) ** 2)), scale

    lags = np.arange(0.0, LAG_MAX + LAG_STEP / 2, LAG_STEP)
    errors = [fit(lag)[0] for lag in lags]
    best = int(np.argmin(errors))
    if best == 0 or best == lags.size - 1:
        raise measure.MeasurementError(f"the step fit's regulator lag ({lags[best] * 1e12:g} ps) lies on its search "
                                       f"bound, 0 to {LAG_MAX * 1e12:g} ps, with a pole of "
                                       f"{1e-6 / (2 * math.pi * tau):.0f} MHz")
    lag = golden_section(lambda value: fit(value)[0], lags[best - 1], lags[best + 1], 30)
    return float(lag), fit(lag)[1]


def golden_section(cost, low, high, steps):
    """The point of [low, high] where cost is least, for a cost with one minimum there, after `steps`
    golden-section narrowings."""
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def monotone_cubic(x, y, at):
    """Fritsch-Carlson monotone cubic through (x, y), evaluated at `at` inside x's range."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise measure.MeasurementError("the curve's levels must rise")
    if x.size == 2:
        return np.interp(at, x, y)
    width = np.diff(x)
    secant = np.diff(y) / width
    slope = np.zeros_like(x)
    slope[0], slope[-1] = secant[0], secant[-1]
    for k in range(1, x.size - 1):
        if secant[k - 1] * secant[k] > 0:
            w1 = 2 * width[k] + width[k - 1]
            w2 = width[k] + 2 * width[k - 1]
            slope[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    h = width[k]
    t = (at - x[k]) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * slope[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * slope[k + 1])


def resample(curve, count):
    levels = [level for level, _ in curve]
    fine = np.linspace(levels[0], levels[-1], count) if len(curve) > 2 else np.asarray(levels)
    return list(zip(fine, monotone_cubic(levels, [delay for _, delay in curve], fine)))


def parameters(corner, levels, curves, results, measured=()):
    """The model's parameter file as (name, value) pairs; a band without a curve takes its neighbour's, and the
    bands in `measured` keep their points as they are."""
    pump_points, pump = results["pump"]
    values = [("vdd_v", corner.vdd), ("filter_points", len(results["cap"]))]
    for index, (level, cap) in enumerate(results["cap"]):
        values.append((f"filter_vctrl_v_{index}", level))
        values.append((f"filter_ff_{index}", cap * 1e15))
    step = results.get("step", {})
    for band in range(4):
        curve = curves.get(band) or curves[min(curves, key=lambda known: abs(known - band))]
        if band not in measured or len(curve) > MEASURED_POINTS:
            curve = resample(curve, TABLE_POINTS)
        values.append((f"line_points_b{band}", len(curve)))
        for index, (level, delay) in enumerate(curve):
            values.append((f"line_vctrl_v_b{band}_{index}", level))
            values.append((f"line_delay_ps_b{band}_{index}", delay * 1e12))
    ordered = sorted((level, point) for point, level in pump_points.items() if point != "vmid")
    values.append(("pump_points", len(ordered)))
    for index, (level, point) in enumerate(ordered):
        values.append((f"pump_vctrl_v_{index}", level))
        for band in range(4):
            values.append((f"pump_up_ua_b{band}_{index}", pump[band][point][0] * 1e6))
            values.append((f"pump_dn_ua_b{band}_{index}", pump[band][point][1] * 1e6))
    values.append(("leak_points", len(results["leak"])))
    for index, (level, current) in enumerate(results["leak"]):
        values.append((f"leak_vctrl_v_{index}", level))
        values.append((f"leak_na_{index}", current * 1e9))
    falls = {vctrl: (fall, drop) for vctrl, fall, drop in fall_limits(results)}
    values.append(("regulator_points", len(results["regulator"])))
    for index, (level, frequency, gain, vreg) in enumerate(results["regulator"]):
        values.append((f"regulator_vctrl_v_{index}", level))
        values.append((f"regulator_pole_mhz_{index}", frequency * 1e-6))
        values.append((f"regulator_gain_{index}", gain))
        values.append((f"regulator_fall_mv_per_ns_{index}", falls[level][0] * 1e-6))
        values.append((f"regulator_drop_mv_{index}", falls[level][1] * 1e3))
    gains = pfd_gains(results)
    values.append(("pfd_points", len(gains)))
    for index, (error, gain) in enumerate(gains):
        values.append((f"pfd_error_ps_{index}", error))
        values.append((f"pfd_gain_{index}", gain))
    values += [
        ("pfd_overlap_ps", results["pfd"]["overlap"]),
        ("earlylate_offset_ps", EARLYLATE_OFFSET_PS),
        ("falselock_threshold_periods", FALSELOCK_THRESHOLD),
        ("window_low_v", levels["vlo"]),
        ("window_high_v", levels["vhi"]),
        ("preset_low_v", levels["check_low"]),
        ("preset_mid_v", levels["vmid"]),
        ("preset_high_v", levels["check_high"]),
        ("preset_tau_ns", results["preset"]),
        ("charge_delay_ps", RESTORER_PS + results["pfd"]["delay"]),
        ("lead_share", step["lead_share"]),
        ("regulator_lag_ps", step["lag"] * 1e12),
        ("insertion_ps", INSERTION_PS),
        ("output_ps", OUTPUT_PS),
    ]
    return values


def write_parameters(path, values, first_line, cells_line):
    """The parameter file: a line on how it was made, the cells' fingerprint, then one `name value` a line."""
    lines = [f"# {first_line}", cells_line,
             "# earlylate_offset_ps, falselock_threshold_periods, insertion_ps, output_ps and the restorer's share of "
             "charge_delay_ps are design values."]
    for name, value in values:
        if isinstance(value, int):
            lines.append(f"{name} {value}")
        else:
            lines.append(f"{name} {value:.6g}")
    path.write_text("\n".join(lines) + "\n")
