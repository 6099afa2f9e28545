"""Regulator bandwidth and phase margin under the running line's load, against the loop's bandwidth.

The line bench runs the line at the levels below in every band and hands those runs to report().
"""

import copy
import os
import re

import numpy as np

import linechar
import measure
import startup
from macro import STIMULUS_CELLS
from spicerun import ROOT, SimulationError, figures, plain_deck, read_table, run, side_by_side

FREQUENCY = 4e9
POINTS = ("vlo", "vmid", "vhi")

# Line runs per band at vlo, vlo + STEP, vmid, vhi - STEP and vhi. K at each level is the slope of the
# polynomial through all five. On the runs of the last sign-off it agreed within 3.5% with K from runs
# 20 mV apart around each level, at every level and corner.
STEP = 0.02

# The drift test leaves out only the first SKIP delays after the release, so that it watches the line from
# earlier than the delay does.
SKIP = 2

# A line that is losing edges first drifts: at ss_hot band 3 at vlo the delay fell 5% over the measured edges
# before any went missing, while every running point at the three corners stays within 1.0%. A larger spread
# counts as lost.
DRIFT = 0.02

# The loop is broken where the feedback divider leaves vreg: every element of the cell that joins vreg to
# this node is moved onto a sense node, which a large inductor ties back to vreg.
FEEDBACK_NODE = "vfb"

DECK = ROOT / "benches/regulator.sp"
COPIES = ("up", "dn", "open")


# measurements

def window_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop] by the trapezoid rule."""
    return measure.mean_power(time, value, 1.0, start, stop)


def bandwidth(frequency, magnitude):
    """-3 dB frequency of a low-pass response, relative to its lowest-frequency point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.shape != magnitude.shape or not np.all(np.isfinite(magnitude)):
        raise measure.MeasurementError("frequency response is empty or garbled")
    if np.any(np.diff(frequency) <= 0) or magnitude[0] <= 0:
        raise measure.MeasurementError("frequency response has no rising frequency scale or no gain")
    level = 20 * np.log10(magnitude / magnitude[0]) + 3.0103
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise measure.MeasurementError("the response does not fall by 3 dB within the sweep")
    index = below[0]
    if index == 0:
        raise measure.MeasurementError("the response starts 3 dB down")
    share = level[index - 1] / (level[index - 1] - level[index])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return float(10 ** (low + share * (high - low)))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a complex loop gain that is positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != loop_gain.shape or not np.all(np.isfinite(loop_gain)):
        raise measure.MeasurementError("loop gain is empty or garbled")
    if loop_gain[0].real <= 0 or abs(loop_gain[0].imag) > 0.2 * loop_gain[0].real:
        raise measure.MeasurementError("loop gain is not positive at the lowest frequency, so the break is wrong")
    level = 20 * np.log10(np.abs(loop_gain))
    if level[0] <= 0:
        raise measure.MeasurementError("loop gain is below one at the lowest frequency")
    below = np.nonzero(level <= 0)[0]
    if below.size == 0:
        raise measure.MeasurementError("loop gain does not cross one within the sweep")
    index = below[0]
    share = level[index - 1] / (level[index - 1] - level[index])
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    if not -180 <= 180 + crossing <= 180:
        raise measure.MeasurementError(f"loop phase {crossing:.0f} degrees at the crossing, so the response is garbled")
    return float(180 + crossing)


def least(values):
    """The smallest entry of a {name: value} mapping, as (name, value)."""
    if not values:
        raise measure.MeasurementError("nothing to take the least of")
    if not all(np.isfinite(value) for value in values.values()):
        raise measure.MeasurementError("a value to compare is not a number")
    name = min(values, key=values.get)
    return name, values[name]


def slope(levels, delays, level):
    """K = -d(delay)/d(vctrl) at level, from the polynomial through the sampled points."""
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.size < 2 or levels.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise measure.MeasurementError("a delay for the slope is missing")
    if np.unique(levels).size != levels.size:
        raise measure.MeasurementError("two delays at the same vctrl")
    fit = np.polyfit(levels - level, delays, levels.size - 1)
    return float(-fit[-2])


def loop_factor(gain, pump_current, capacitance):
    """beta = K * I_CP / C of the sampled loop."""
    if gain <= 0 or pump_current <= 0:
        raise measure.MeasurementError(f"K {gain:.3g} s/V or I_CP {pump_current:.3g} A is not positive")
    return gain * pump_current / capacitance


def sampled_bandwidth(beta):
    """-3 dB bandwidth, as a fraction of the input frequency, of the loop e[n+1] = (1 - beta) e[n].

    Its closed-loop gain is beta / |e^jw - (1 - beta)|, which falls to 1/sqrt(2) where
    cos w = (1 + (1 - beta)^2 - 2 beta^2) / (2 (1 - beta)). beta / 2 pi reads 27% low at beta = 0.456.
    """
    if not 0 < beta < 1:
        raise measure.MeasurementError(f"beta {beta:.4g} is outside the sampled loop's range")
    keep = 1 - beta
    cosine = (1 + keep ** 2 - 2 * beta ** 2) / (2 * keep)
    if not -1 <= cosine <= 1:
        raise measure.MeasurementError(f"beta {beta:.4g} has no 3 dB point below half the input frequency")
    return float(np.arccos(cosine) / (2 * np.pi))


def level_slopes(levels, delays, points):
    """{level: K} at each of points from the running levels of one band, or NaN where the line lost edges at
    that level itself.

    A level with no delay (NaN) is left out of the fit, so the levels that run still give their K.
    """
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.size != delays.size:
        raise measure.MeasurementError("levels and delays differ in number")
    running = np.isfinite(delays)
    result = {}
    for name, level in points.items():
        match = np.nonzero(np.isclose(levels, level, rtol=0, atol=1e-6))[0]
        if match.size != 1:
            raise measure.MeasurementError(f"{name} ({level:.4f} V) is not one of the line levels")
        result[name] = slope(levels[running], delays[running], level) if running[match[0]] else float("nan")
    return result


# running line

def metered(text, index=0):
    """A linechar deck with an ammeter Vsense between copy index's regulator and its line, saved beside
    v(vreg). The deck holds one xline line for each band, of which one is taken."""
    line = re.compile(rf"^(xline{index} .*) vreg{index} (vdd 0 dll_line)$", re.MULTILINE)
    text, count = line.subn(rf"\1 supply{index} \2\nVsense vreg{index} supply{index} 0", text)
    if count == 0:
        raise SimulationError(f"the line deck has no xline{index} on vreg{index}")
    for command in ("save", "wrdata"):
        text, count = re.subn(rf"^({command} .*v\(vreg{index}\))$", r"\1 i(vsense)", text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"the line deck has no single {command} line that ends at v(vreg{index})")
    return text


def spread(table, release):
    """Range of the line delays after SKIP cycles over their mean, taps crossing half of vreg as in linechar."""
    each = linechar.edge_delays(table["time"], table["v(xline0.tap0p)"], table["v(xline0.tap8p)"],
                                table["v(vreg0)"], release)[SKIP:]
    if each.size < 2:
        raise measure.MeasurementError("fewer than two line delays after the settling cycles")
    return float(np.ptp(each) / np.mean(each))


def line_point(corner, band, vctrl, name, cycles, settle, max_step, hold):
    """One metered line run at a band and level, as a dict.

    delay is linechar's over the cycles after `settle`, NaN where the line lost edges, and vreg its mean vreg.
    steady is False where the delays after SKIP spread by more than DRIFT. vreg_load and current are the means
    of vreg and of the line current over whole cycles after `settle`.
    """
    corner = own_folder(corner, name)
    period = 1 / FREQUENCY
    output = corner.folder / "linechar.txt"
    text, release = linechar.deck(corner, period, [(band, vctrl)], name, cycles=cycles, max_step=max_step,
                                  hold=hold)
    output.unlink(missing_ok=True)
    run(metered(text), corner.folder, name)
    os.replace(output, corner.folder / f"{name}.txt")
    table = read_table(corner.folder / f"{name}.txt")
    if "i(vsense)" not in table:
        raise SimulationError(f"{name}: the line current was not saved")
    delay, vreg = linechar.delays(table, 1, release, settle=settle)[0]
    steady = bool(np.isfinite(delay) and spread(table, release) <= DRIFT)
    start = release + settle * period
    stop = release + cycles * period
    return {"delay": delay, "vreg": vreg, "steady": steady,
            "vreg_load": window_mean(table["time"], table["v(vreg0)"], start, stop),
            "current": window_mean(table["time"], table["i(vsense)"], start, stop)}


# small-signal regulator

def element_nodes(tokens):
    """The node names of one element line of a subcircuit, by its first letter."""
    kind = tokens[0][0].lower()
    if kind in "rclvi":
        return tokens[1:3]
    if kind in "nmeg":
        return tokens[1:5]
    if kind == "x":
        return [token for token in tokens[1:-1] if "=" not in token]
    raise SimulationError(f"dll_ldo: element {tokens[0]} is of a kind the loop break does not know")


def open_loop_cell(netlist):
    """dll_ldo as subcircuit dll_ldo_open with a last port vsense, on which the feedback divider sits."""
    match = re.search(r"^\.subckt\s+dll_ldo\s+(.*?)$(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("the netlist has no .subckt dll_ldo")
    body = re.sub(r"\n\+", " ", match.group(2))
    lines = []
    moved = 0
    for line in body.splitlines():
        text = line.split("$")[0].strip()
        if not text or text.startswith("*") or text.startswith("."):
            lines.append(line)
            continue
        tokens = text.split()
        nodes = element_nodes(tokens)
        if "vreg" in nodes and FEEDBACK_NODE in nodes:
            tokens[1:1 + len(nodes)] = ["vsense" if node == "vreg" else node for node in nodes]
            moved += 1
            lines.append(" ".join(tokens))
        else:
            lines.append(line)
    if moved == 0:
        raise SimulationError(f"dll_ldo has no element between vreg and {FEEDBACK_NODE}, so its loop cannot be broken")
    return "\n".join([f".subckt dll_ldo_open {match.group(1).strip()} vsense", *lines, ".ends dll_ldo_open"])


def regulator_deck(corner, band, vctrl, load_ohm, load_farad, name):
    """Regulator, bias and pump with the running line's load on vreg, three times.

    A switching line draws I = C*V*f from vreg, so for small signals it is a resistance vreg/I in parallel with
    the line's capacitance on vreg. vreg and I come from a running line at 4 GHz at the same band and level,
    and the capacitance is taken as the switched one, I/(vreg*f). It is larger than a resting line's (36 to
    49 fF at tt), whose operating point ngspice does not always find.

    The copies steer the pump up into vctrl, down from vctrl, and into its idle node with the regulator's loop
    broken. The first copy gives the vctrl-to-vreg response, and the first two give I_CP the way pumpchar
    reads it, but with the line's load on vreg.
    """
    params = {"band0": band & 1, "band1": (band >> 1) & 1, "vctrl": f"{vctrl:.6f}",
              "load_ohm": f"{load_ohm:.1f}", "load_farad": f"{load_farad:.4e}"}

    # The kit buffer and three copies of the core stall the operating point at ff_cold (band 2 at vlo went
    # to NaN through gmin and source stepping), so each copy starts from the core's own operating point.
    # vsense gets no nodeset: one there garbled the open loop's AC solution above 30 MHz.
    nodes = startup.operating_point(corner, vctrl, band, f"{name}_op")
    lines = [open_loop_cell(corner.netlist.read_text())]
    for instance in COPIES:
        kept = {node: value for node, value in nodes.items() if copy_name(node, instance)}
        cards = startup.initial_conditions(kept, lambda node, instance=instance: copy_name(node, instance))
        lines.append(cards.replace(".ic ", ".nodeset "))
    return plain_deck(DECK, corner, params, schematics=STIMULUS_CELLS, lines=lines)


def regulator_point(corner, band, vctrl, load_ohm, load_farad, name):
    """{bandwidth, phase_margin, pump_up, pump_dn, vreg} of the regulator at one band and level."""
    corner = own_folder(corner, name)
    output = corner.folder / "regulator.txt"
    output.unlink(missing_ok=True)
    log = run(regulator_deck(corner, band, vctrl, load_ohm, load_farad, name), corner.folder, name, minutes=10)
    found = figures(log, ["pump_up", "pump_dn", "vreg_op"])
    os.replace(output, corner.folder / f"{name}.txt")
    table = read_table(corner.folder / f"{name}.txt")
    frequency = table.get("frequency")
    if frequency is None or any(column not in table for column in ("response", "loop_re", "loop_im")):
        raise SimulationError(f"{name}: a column of the AC table is missing")
    loop = table["loop_re"] + 1j * table["loop_im"]
    return {
        "bandwidth": bandwidth(frequency, table["response"]),
        "phase_margin": phase_margin(frequency, loop),
        "pump_up": found["pump_up"],
        "pump_dn": found["pump_dn"],
        "vreg": found["vreg_op"],
    }


def copy_name(node, instance):
    """The name of an operating-point node in copy instance of the AC deck, or None where it has none."""
    top, _, rest = node.partition(".")
    if top in ("xldo", "xbias", "xcp"):
        return f"{top}_{instance}.{rest}" if rest else None
    if not rest and top in ("vreg", "nbias", "icp", "vlo", "vmid", "vhi", "vpre"):
        return f"{top}_{instance}"
    return None


# bench

def own_folder(corner, name):
    """The corner with a folder of its own for one job, because every run rewrites .spiceinit in its folder and
    a run started beside that write can read it empty."""
    job = copy.copy(corner)
    job.folder = corner.folder / name
    return job


def parallel(function, jobs):
    return side_by_side(lambda job: function(*job), jobs)


def line_levels(levels):
    """The five vctrl levels of the line runs in one band, rising."""
    return [levels["vlo"], levels["vlo"] + STEP, levels["vmid"], levels["vhi"] - STEP, levels["vhi"]]


def report(corner, levels, runs, filter_cap):
    """Print K, beta, the regulator's bandwidth and phase margin at every band and window level, and the
    bandwidth ratio and least phase margin, from the line runs {(band, vctrl): line_point()} at line_levels()
    and the filter's capacitance {band: {point: farads}}."""
    sweep = line_levels(levels)
    tags = [(band, point) for band in range(4) for point in POINTS]
    gains = {}
    line = {}
    for band in range(4):
        delays = [runs[band, vctrl]["delay"] if runs[band, vctrl]["steady"] else float("nan") for vctrl in sweep]
        gains |= {(band, point): gain for point, gain in
                  level_slopes(sweep, delays, {point: levels[point] for point in POINTS}).items()}
        for point in POINTS:
            entry = runs[band, levels[point]]
            if entry["current"] <= 0:
                raise measure.MeasurementError(f"band {band} at {point}: the line draws no current from vreg")
            line[band, point] = {"vreg": entry["vreg_load"], "current": entry["current"]}

    capacitance = [line[tag]["current"] / (line[tag]["vreg"] * FREQUENCY) for tag in tags]

    # regulator under each load
    jobs = [(corner, band, levels[point], line[band, point]["vreg"] / line[band, point]["current"], farad,
             f"regulator_b{band}_{point}") for (band, point), farad in zip(tags, capacitance)]
    results = parallel(regulator_point, jobs)

    bandwidths = {}
    margins = {}
    betas = {}
    for (band, point), farad, result in zip(tags, capacitance, results):
        tag = f"b{band}_{point}"
        entry = line[band, point]
        print(f"line_vreg_v_{tag} = {entry['vreg']:.4f}")
        print(f"line_current_ua_{tag} = {entry['current'] * 1e6:.2f}")
        print(f"line_cap_ff_{tag} = {farad * 1e15:.2f}")
        print(f"regulator_vreg_v_{tag} = {result['vreg']:.4f}")
        pump = (result["pump_up"] + result["pump_dn"]) / 2
        print(f"icp_ua_{tag} = {pump * 1e6:.2f}")
        gain = gains[band, point]
        if np.isfinite(gain):
            betas[tag] = loop_factor(gain, pump, filter_cap[band][point])
            print(f"filter_ff_{tag} = {filter_cap[band][point] * 1e15:.2f}")
            print(f"k_ps_per_v_{tag} = {gain * 1e12:.1f}")
            print(f"kicp_ff_{tag} = {gain * pump * 1e15:.2f}")
            print(f"beta_{tag} = {betas[tag]:.4f}")
        else:
            print(f"* {tag}: the line lost edges at vctrl {levels[point]:.4f} V, so K is not measured")
        bandwidths[tag] = result["bandwidth"]
        margins[tag] = result["phase_margin"]
        print(f"bandwidth_mhz_{tag} = {bandwidths[tag] / 1e6:.1f}")
        print(f"phase_margin_deg_{tag} = {margins[tag]:.2f}")

    narrowest, least_bandwidth = least(bandwidths)
    print(f"* narrowest regulator bandwidth at {narrowest}")
    if len(betas) == len(tags):
        widest = max(betas, key=betas.get)
        loop_bandwidth = sampled_bandwidth(betas[widest]) * FREQUENCY
        print(f"* largest beta at {widest}")
        print(f"loop_bandwidth_mhz = {loop_bandwidth / 1e6:.1f}")
        print(f"bandwidth_ratio = {least_bandwidth / loop_bandwidth:.3f}")
    else:
        print("* the loop's bandwidth needs beta at every band and level, so bandwidth_ratio is not printed")
    worst, margin = least(margins)
    print(f"* least phase margin at {worst}")
    print(f"phase_margin_deg = {margin:.2f}")
