"""Block runs at one corner that give the loop model its parameters, and the parameter file they make."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import measure
import pumpchar
import startup
from spicerun import SimulationError, read_table, run

FIT_PERIOD = 250e-12

# The regulator's time constant comes from a step of vctrl under the running line, as the pump makes it in the
# loop: STEP_V after STEP_AT settled cycles, watched for the rest of STEP_CYCLES.
STEP_V = -0.01
STEP_AT = 9
STEP_CYCLES = 16

# The regulator's input follower and amplifier delay vreg's first move after a vctrl step, so the step fit
# searches a lag up to LAG_MAX in LAG_STEP steps beside the pole.
LAG_STEP = 5e-12
LAG_MAX = 40e-12

# phase error of the two outer PFD copies
PFD_ERROR = 8e-12

# The pump's sweep is cheap, so the model gets its currents at this many levels across the window.
PUMP_POINTS = 7

# The line's delay is curved, so the model's table holds this many points per band, read off a monotone
# cubic through the measured ones.
TABLE_POINTS = 8

# Line points run at a 2.5 ps step, as the line bench does at 4 GHz. The regulator starts from an operating
# point about 20 mV above its running output and can only let the line's own current pull vreg down, which
# takes about seven cycles at tt, so only the edges after SETTLE are averaged.
LINE_CYCLES = 13
LINE_SETTLE = 8
LINE_STEP = 2.5e-12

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


def filter_capacitance(corner, levels, name="model_filter"):
    """[(vctrl, farads)] of the filter node at each level, from pumpchar's AC run with the pump idle.

    The filter is measured rather than read from the netlist, so the model stays right if part of it is
    gate capacitance, which changes across the window.
    """
    points = {f"level{index}": level for index, level in enumerate(levels)}
    measured = pumpchar.filter_capacitance(corner, [0], name, levels=points)[0]
    return [(level, measured[f"level{index}"]) for index, level in enumerate(levels)]


def filter_at(results, level):
    return float(np.interp(level, *zip(*results["cap"])))


def window(corner):
    return linechar.window_levels(corner, "model_levels")


def line_levels(levels, count):
    return list(np.linspace(levels["vlo"], levels["vhi"], count))


def line_curves(corner, points, name="model_line", least=2):
    """{band: [(vctrl, delay)]} at 4 GHz for (band, vctrl) points, leaving out points where the line lost edges."""
    points = sorted(points)
    bands = sorted({band for band, _ in points})

    # A point whose start-up operating point ngspice cannot find is reported and left out like a point that
    # lost edges; the band still needs `least` points.
    def one(index):
        try:
            return linechar.characterise(corner, FIT_PERIOD, [points[index]], f"{name}{index}", settle=LINE_SETTLE,
                                         max_step=LINE_STEP, cycles=LINE_CYCLES)[0]
        except SimulationError as error:
            return error

    jobs = linechar.JOBS
    linechar.JOBS = 1
    try:
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            result = list(pool.map(one, range(len(points))))
    finally:
        linechar.JOBS = jobs
    curves = {band: [] for band in bands}
    for (band, level), outcome in zip(points, result):
        if isinstance(outcome, SimulationError):
            print(f"* band {band} at vctrl {level:.3f} V could not be simulated and is left out of the fit: {outcome}")
        elif np.isfinite(outcome[0]):
            curves[band].append((level, outcome[0]))
        else:
            print(f"* band {band} at vctrl {level:.3f} V lost edges and is left out of the fit")
    for band, curve in curves.items():
        if len(curve) < least:
            raise measure.MeasurementError(f"band {band} keeps its edges at fewer than {least} levels")
        delays = [delay for _, delay in curve]
        if np.any(np.diff([level for level, _ in curve]) <= 0) or np.any(np.diff(delays) >= 0):
            raise measure.MeasurementError(f"band {band}: the delay does not fall as vctrl rises: {delays}")
    return curves


def pump_currents(corner, levels, count=PUMP_POINTS):
    points = {f"p{index}": level for index, level in enumerate(np.linspace(levels["vlo"], levels["vhi"], count))}
    points["vmid"] = levels["vmid"]
    table = pumpchar.currents(corner, range(4), "model_pump", levels=points)
    for band, row in table.items():
        for point, (i_up, i_dn) in row.items():
            if i_up <= 0 or i_dn <= 0:
                raise measure.MeasurementError(f"pump band {band} at {point}: up {i_up:.3e} A, down {i_dn:.3e} A")
    return points, table


def regulator_pole(corner, levels, name="model_regulator"):
    """[(vctrl, -3 dB frequency, low-frequency gain, vreg)] of vreg against vctrl, with a resistor drawing the
    running line's current."""
    lines = pumpchar.bench_header(corner, "* regulator pole")
    for index, level in enumerate(levels):
        lines += [
            f"Vctrl{index} vctrl{index} 0 DC {level:.6f} AC 1",
            f"Rline{index} vreg{index} 0 {startup.LINE_LOAD_OHM}",
            f"xbias{index} nbias{index} vlo{index} vmid{index} vhi{index} vpre{index} low low vdd 0 dll_bias",
            f"xldo{index} vctrl{index} vreg{index} icp{index} low low nbias{index} vdd 0 dll_ldo",
            f"Cicp{index} icp{index} 0 1f",
        ]
    gains = " ".join(f"gain{index}" for index in range(len(levels)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "print " + " ".join(f"v(vreg{index})" for index in range(len(levels))), "ac dec 40 1e6 1e11"]
    lines += [f"let gain{index} = abs(v(vreg{index}))" for index in range(len(levels))]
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
    if sorted(vreg) != list(range(len(levels))):
        raise SimulationError(f"{name}: the operating point printed no vreg for some levels")
    return [(level, corner_frequency(frequency, table[f"gain{index}"]), float(table[f"gain{index}"][0]), vreg[index])
            for index, level in enumerate(levels)]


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


def pfd_figures(corner, levels, name="model_pfd"):
    """Reset overlap in ps at zero phase error, the charge per second of phase error that PFD and pump
    deliver, and the delay in ps from the reference edge to UP, all in band 0 at vmid.

    Three copies of PFD, pump, regulator and bias run with the feedback edge 0, +ERROR and -ERROR from the
    reference edge, each into its own source holding vctrl. The charge comes from that source's current.
    """
    period = FIT_PERIOD
    start = 2 * period
    error = PFD_ERROR
    lines = pumpchar.bench_header(corner, "* PFD overlap and charge against phase error") + [
        f"Ven en_src 0 PULSE(0 {{vdd}} {start:.6e} 10p 10p 1 2)",
        "xenbuf 0 vbench en_src en BUFx2_ASAP7_75t_R_sch",
        f"Vref ref_src 0 PULSE(0 {{vdd}} {period / 2:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
    ]
    for index, offset in enumerate((0.0, error, -error)):
        lines += [
            f"* copy {index}, feedback {offset * 1e12:+.0f} ps",
            f"Vfb{index} fb_src{index} 0 PULSE(0 {{vdd}} {period / 2 + offset:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
            f"xrefbuf{index} 0 vbench ref_src ref{index} BUFx4_ASAP7_75t_R_sch",
            f"xfbbuf{index} 0 vbench fb_src{index} fb{index} BUFx4_ASAP7_75t_R_sch",
            f"Vctrl{index} vctrl{index} 0 {levels['vmid']:.6f}",
            f"xbias{index} nbias{index} vlo{index} vmid{index} vhi{index} vpre{index} low low vdd 0 dll_bias",
            f"xldo{index} vctrl{index} vreg{index} icp{index} low low nbias{index} vdd 0 dll_ldo",
            f"Rline{index} vreg{index} 0 {startup.LINE_LOAD_OHM}",
            f"xpfd{index} ref{index} fb{index} en high low up{index} upb{index} dn{index} dnb{index} vdd 0 dll_pfd",
            f"xcp{index} up{index} upb{index} dn{index} dnb{index} vctrl{index} icp{index} low low nbias{index} "
            f"vpre{index} low vdd 0 dll_cp",
        ]
    # The PFD's latches leave ngspice without an operating point at some corners, so the run starts with uic
    # from an operating point of bias, regulator and idle pump, as the line decks do.
    nodes = startup.operating_point(corner, levels["vmid"], 0, f"{name}_op")
    for index in range(3):
        lines.append(startup.initial_conditions(nodes, lambda node, index=index: copy_node(node, index)))
    stop = start + 9 * period
    saves = "v(up0) v(dn0) v(ref1) v(up1) i(vctrl0) i(vctrl1) i(vctrl2)"
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {saves}", f"tran 0.5p {stop:.6e} 0 1p uic", f"wrdata {name}.txt {saves}", ".endc", ".end"]
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run("\n".join(lines), corner.folder, name)
    table = read_table(output)
    time = table["time"]
    overlap = pulse_overlap(time, table["v(up0)"], table["v(dn0)"], corner.vdd / 2, start + 3 * period)
    window = (start + 3 * period, start + 8 * period)
    charge = [cycle_charge(time, table[f"i(vctrl{index})"], *window, period) for index in range(3)]
    reference = measure.crossings(time, table["v(ref1)"], corner.vdd / 2, "rise")
    up = measure.crossings(time, table["v(up1)"], corner.vdd / 2, "rise")
    reference = reference[reference > window[0]]
    if reference.size == 0 or not np.any(up > reference[0]):
        raise measure.MeasurementError("no UP pulse follows the reference edge")
    delay = float(up[up > reference[0]][0] - reference[0]) * 1e12
    return overlap, (charge[1] - charge[2]) / (2 * error), delay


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
    """Window levels and every block figure except the line's, each block in its own deck, side by side."""
    linechar.JOBS = jobs
    cap_out = capacitance(corner, "dll_ldo", "Cout")
    levels = window(corner)
    ends = [levels["vlo"], levels["vmid"], levels["vhi"]]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        cap = pool.submit(filter_capacitance, corner, list(np.linspace(levels["vlo"], levels["vhi"], PUMP_POINTS)))
        pump = pool.submit(pump_currents, corner, levels)
        regulator = pool.submit(regulator_pole, corner, ends)
        overlap = pool.submit(pfd_figures, corner, levels)
        leak = pool.submit(leakage, corner, ends)
        preset = pool.submit(preset_settling, corner, levels)
        results = {"pump": pump.result(), "regulator": regulator.result(), "pfd": overlap.result(),
                   "leak": leak.result(), "preset": preset.result(), "cap": cap.result(), "cap_out": cap_out}
    return levels, results


def pfd_gain_ratio(results):
    """Charge per second of phase error over the pump's mean DC current, both in band 0 at vmid."""
    _, pump = results["pump"]
    current = sum(pump[0]["vmid"]) / 2
    if current <= 0:
        raise measure.MeasurementError("no pump current at vmid")
    return results["pfd"][1] / current


def fall_rate(results, level):
    """Fastest fall of vreg at a vctrl level, in volts of vctrl per second: the line's current, here the
    operating point's stand-in resistor, discharging the regulator's output capacitor."""
    table = sorted((entry[0], entry[3] / (startup.LINE_LOAD_OHM * results["cap_out"]) / entry[2])
                   for entry in results["regulator"])
    return float(np.interp(level, *zip(*table)))


def line_step(corner, band, level, fall, name="model_step"):
    """The line's response at (band, level) to a vctrl step of STEP_V: {"tau": regulator time constant in s,
    "lag": regulator lag in s, "gain": delay move per volt of vctrl in s/V, "lead_share": tap 0's move as a
    share of the line's}.

    Two copies of the line run on one clock, and only copy 0 is stepped. Both start from the same operating
    point and creep alike while the regulator settles, so their difference is the step's own response. Each
    edge's share of the final move is matched to the share that a first-order regulator, limited to `fall`
    V/s on the way down, gives averaged over that edge's own transit from tap 0 to tap 8. The model treats
    every edge the same way.
    """
    period = FIT_PERIOD
    text, release = linechar.deck(corner, period, [(band, level), (band, level)], name, cycles=STEP_CYCLES,
                                  max_step=LINE_STEP)
    moment = release + STEP_AT * period + period / 2
    source = (f"Vctrl0 vctrl0 0 PWL(0 {level:.6f} {moment:.6e} {level:.6f} {moment + 5e-12:.6e} "
              f"{level + STEP_V:.6f})")
    text, count = re.subn(r"^Vctrl0 vctrl0 0 \S+$", source, text, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{name}: the line deck's vctrl source was not found")
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(text, corner.folder, name)
    table = read_table(output)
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
    tau, final, lag = step_time_constant(start, copies[0][1][:count], moved, moment, STEP_V, fall)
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


def step_shares(tau, start, delays, moment, step, fall, samples=40, lag=0.0):
    """Share of a vctrl step that each edge launched at `start` sees, averaged over its transit, for a
    regulator that starts to move `lag` after the step."""
    shares = []
    for launch, delay in zip(start, delays):
        t = np.linspace(launch, launch + delay, samples) - moment - lag
        t = np.clip(t, 0, None)
        moved = 1 - np.exp(-t / tau)
        if step < 0 and fall > 0:
            moved = np.minimum(moved, fall * t / abs(step))
        shares.append(float(np.mean(moved)))
    return np.array(shares)


def step_time_constant(start, delays, moved, moment, step, fall):
    """Regulator time constant (s), lag (s) and final move (s) that best match a stepped line's move against
    its unstepped copy.

    The final move is fitted with the time constant, so the run need not have settled. For each time constant
    the move is linear in the shares of the step that the edges see. The lag is searched in LAG_STEP steps,
    and the time constant by golden section for each lag.
    """
    start = np.asarray(start, dtype=float)
    delays = np.asarray(delays, dtype=float)
    moved = np.asarray(moved, dtype=float)
    before = np.nonzero(start + delays < moment)[0]
    after = np.nonzero(start + delays > moment)[0]
    if before.size < 2 or after.size < 5:
        raise measure.MeasurementError("the step run has too few edges on one side of the step")
    if np.max(np.abs(moved[before])) > 0.1e-12:
        raise measure.MeasurementError("the two copies differ before the step")
    moved = moved[after]
    if np.max(np.abs(moved)) < 0.5e-12:
        raise measure.MeasurementError("the vctrl step did not move the line delay")

    def fit(tau, lag):
        shares = step_shares(tau, start[after], delays[after], moment, step, fall, lag=lag)
        scale = np.dot(shares, moved) / np.dot(shares, shares)
        return float(np.sum((moved - scale * shares) ** 2)), scale

    best = None
    for lag in np.arange(0.0, LAG_MAX + LAG_STEP / 2, LAG_STEP):
        low, high = 5e-12, 5e-9
        golden = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            left = high - golden * (high - low)
            right = low + golden * (high - low)
            if fit(left, lag)[0] < fit(right, lag)[0]:
                high = right
            else:
                low = left
        tau = (low + high) / 2
        error, final = fit(tau, lag)
        if best is None or error < best[0]:
            best = (error, tau, float(lag), final)
    return best[1], best[3], best[2]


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


def local_gain(curve, level, gain):
    """The curve scaled about `level` so that its slope there is `gain` (s/V).

    A monotone cubic through a few points across the window can miss the slope at one level, so the compare
    bench takes the slope at its lock point from the step run there.
    """
    levels = [point for point, _ in curve]
    delays = [delay for _, delay in curve]
    if len(curve) < 2 or not levels[0] < level < levels[-1]:
        raise measure.MeasurementError(f"the step level {level:.3f} V is not inside the fitted curve")
    centre, low, high = monotone_cubic(levels, delays, [level, level - 1e-3, level + 1e-3])
    factor = gain / ((high - low) / 2e-3)
    if not 0.5 < factor < 2:
        raise measure.MeasurementError(f"the step run's slope is {factor:.2f} times the curve's")
    return [(point, centre + (delay - centre) * factor) for point, delay in curve]


def resample(curve, count):
    levels = [level for level, _ in curve]
    fine = np.linspace(levels[0], levels[-1], count) if len(curve) > 2 else np.asarray(levels)
    return list(zip(fine, monotone_cubic(levels, [delay for _, delay in curve], fine)))


def parameters(corner, levels, curves, results):
    """The model's parameter file as (name, value) pairs; a band without a curve takes its neighbour's."""
    pump_points, pump = results["pump"]
    values = [("vdd_v", corner.vdd), ("filter_points", len(results["cap"]))]
    for index, (level, cap) in enumerate(results["cap"]):
        values.append((f"filter_vctrl_v_{index}", level))
        values.append((f"filter_ff_{index}", cap * 1e15))
    step = results.get("step", {})
    for band in range(4):
        curve = curves.get(band) or curves[min(curves, key=lambda known: abs(known - band))]
        if step.get("local") and band == step["band"]:
            curve = local_gain(curve, step["level"], step["gain"])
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
    # The AC run gives the pole's shape across the window, and the step under the running line its scale.
    scale = 1.0
    if step:
        shape = [(level, frequency) for level, frequency, _, _ in results["regulator"]]
        at_step = np.interp(step["level"], *zip(*shape))
        scale = 1 / (2 * math.pi * step["tau"]) / at_step
    # The pass device only sources current, so vreg falls no faster than the line's current (the operating
    # point's stand-in resistor) discharges the regulator's output capacitor.
    values.append(("regulator_points", len(results["regulator"])))
    for index, (level, frequency, gain, vreg) in enumerate(results["regulator"]):
        values.append((f"regulator_vctrl_v_{index}", level))
        values.append((f"regulator_pole_mhz_{index}", frequency * scale * 1e-6))
        values.append((f"regulator_gain_{index}", gain))
        values.append((f"regulator_fall_mv_per_ns_{index}", vreg / (startup.LINE_LOAD_OHM * results["cap_out"]) * 1e-6))
    values += [
        ("pfd_overlap_ps", results["pfd"][0]),
        ("pfd_gain_ratio", pfd_gain_ratio(results)),
        ("earlylate_offset_ps", EARLYLATE_OFFSET_PS),
        ("falselock_threshold_periods", FALSELOCK_THRESHOLD),
        ("window_low_v", levels["vlo"]),
        ("window_high_v", levels["vhi"]),
        ("preset_low_v", levels["check_low"]),
        ("preset_mid_v", levels["vmid"]),
        ("preset_high_v", levels["check_high"]),
        ("preset_tau_ns", results["preset"]),
        ("charge_delay_ps", RESTORER_PS + results["pfd"][2]),
        ("lead_share", step["lead_share"]),
        ("regulator_lag_ps", step["lag"] * 1e12),
        ("insertion_ps", INSERTION_PS),
        ("output_ps", OUTPUT_PS),
    ]
    return values


def write_parameters(path, values, first_line):
    lines = [f"# {first_line}",
             "# earlylate_offset_ps, falselock_threshold_periods, insertion_ps, output_ps and the restorer's share of "
             "charge_delay_ps are design values."]
    for name, value in values:
        if isinstance(value, int):
            lines.append(f"{name} {value}")
        else:
            lines.append(f"{name} {value:.6g}")
    path.write_text("\n".join(lines) + "\n")
