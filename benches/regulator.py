#!/usr/bin/env python3
"""Regulator bench: vctrl-to-vreg bandwidth and phase margin under the running line's load, against the loop."""

import concurrent.futures
import copy
import re
import sys

import numpy as np

import linechar
import measure
import startup
from macro import stimulus_cells
from spicerun import OPTIONS, ROOT, Corner, SimulationError, child_cpu_seconds, figures, read_table, run

FREQUENCY = 4e9
FILTER_CAP = 150e-15
POINTS = ("vlo", "vmid", "vhi")

# K comes from the line run at STEP either side of vmid, and at the window's ends from the level itself and
# two steps inward, because the slowest band loses edges just below vlo at ss_hot.
STEP = 0.02
OFFSETS = {"vlo": (0, 1, 2), "vmid": (-1, 1), "vhi": (-2, -1, 0)}

# Line runs: released after linechar.SETTLE, then CYCLES input cycles, of which the first SKIP are left out
CYCLES = 9
SKIP = 3
MAX_STEP = 2.5e-12

# The loop is broken where the feedback divider leaves vreg: every element of the cell that joins vreg to
# this node is moved onto a sense node, which a large inductor ties back to vreg.
FEEDBACK_NODE = "vfb"

# At most this many ngspice processes at once
WORKERS = 2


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


# window levels

def window(corner):
    """vlo, vmid and vhi as dll_bias gives them at this corner."""
    deck = "\n".join([
        "* bias window levels",
        f".include {corner.header}",
        f".include {corner.netlist}",
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "xbias nbias vlo vmid vhi vpre 0 0 vdd 0 dll_bias",
        ".control",
        "set num_threads=1",
        "op",
        "let level_vlo = v(vlo)",
        "let level_vmid = v(vmid)",
        "let level_vhi = v(vhi)",
        "print level_vlo level_vmid level_vhi",
        ".endc",
        ".end",
    ])
    log = run(deck, corner.folder, "window")
    found = figures(log, [f"level_{point}" for point in POINTS])
    levels = {point: found[f"level_{point}"] for point in POINTS}
    if not 0 < levels["vlo"] < levels["vmid"] < levels["vhi"] < corner.vdd:
        raise measure.MeasurementError(f"bias window out of order: {levels}")
    return levels


# running line

def line_ports():
    """dll_line's ports, read from its .subckt line."""
    text = (ROOT / "cells/dll_line.sp").read_text()
    match = re.search(r"^\.subckt\s+dll_line\s+(.*?)$((?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError("cells/dll_line.sp has no .subckt dll_line")
    return (match.group(1) + match.group(2).replace("\n+", " ")).split()


def line_deck(corner, band, vctrl, name):
    """Receiver, line, regulator and bias on a 4 GHz input clock, with an ammeter between regulator and line."""
    period = 1 / FREQUENCY
    release = period * round(linechar.SETTLE / period)
    b0 = "high" if band & 1 else "low"
    b1 = "high" if band & 2 else "low"

    # The receiver's complement drives the line's true input, as in the macro.
    nets = {"gp": "gn", "gn": "gp", "b0": b0, "b1": b1, "vreg": "supply", "vdd": "vdd", "vss": "0"}
    ports = line_ports()
    outputs = [port for port in ports if port not in nets]
    lines = [
        f"* running line as the regulator's load, band {band}, vctrl {vctrl:.4f} V",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'cells/dll_line.sp'}",
        stimulus_cells(),
        ".options method=trap",
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {period / 2:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch",
        f"Vline line_src 0 PULSE(0 {{vdd}} {release:.6e} 10p 10p 1 2)",
        "xlinebuf 0 vbench line_src line_en BUFx2_ASAP7_75t_R_sch",
        "Vlow low 0 0",
        "Vhigh high_src 0 {vdd}",
        "xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch",
        f"Vctrl0 vctrl0 0 {vctrl:.6f}",
        "xin0 clk_in line_en low gp gn clk refen vdd 0 dll_inbuf",
        "xline0 " + " ".join(nets.get(port, port) for port in ports) + " dll_line",
        "Vsense vreg0 supply 0",
        f"xldo0 vctrl0 vreg0 vdd {b0} {b1} nbias0 vdd 0 dll_ldo",
        "xbias0 nbias0 vlo0 vmid0 vhi0 vpre0 low low vdd 0 dll_bias",
    ]
    lines += [f"C{port} {port} 0 2f" for port in outputs if port.startswith("r")]
    nodes = startup.operating_point(corner, vctrl, band, f"{name}_op")
    kept = {node: value for node, value in nodes.items() if linechar.copy_name(node, 0)}
    lines.append(startup.initial_conditions(kept, lambda node: linechar.copy_name(node, 0)))
    saves = ["v(xline0.tap0p)", "v(xline0.tap8p)", "v(vreg0)", "i(vsense)"]
    stop = release + CYCLES * period
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran {period / 100:.4e} {stop:.6e} 0 {MAX_STEP:.4e} uic",
        f"wrdata {name}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines), release, stop


def line_point(corner, band, vctrl, name):
    """(delay, mean vreg, mean line current) over whole cycles after SKIP cycles; the delay is NaN if the
    line lost edges."""
    corner = own_folder(corner, name)
    text, release, stop = line_deck(corner, band, vctrl, name)
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(text, corner.folder, name)
    table = read_table(output)
    delay, _ = linechar.delays(table, 1, release, settle=SKIP)[0]
    if "i(vsense)" not in table:
        raise SimulationError(f"{name}: the line current was not saved")
    start = release + SKIP / FREQUENCY
    vreg = window_mean(table["time"], table["v(vreg0)"], start, stop)
    return delay, vreg, window_mean(table["time"], table["i(vsense)"], start, stop)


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
    b0 = "high" if band & 1 else "low"
    b1 = "high" if band & 2 else "low"
    steering = {"up": "high low low high", "dn": "low high high low", "open": "low high low high"}
    lines = [
        f"* regulator under the line's load, band {band}, vctrl {vctrl:.4f} V",
        f".include {corner.header}",
        f".include {corner.netlist}",
        open_loop_cell(corner.netlist.read_text()),
        stimulus_cells(),
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vlow low 0 0",
        "Vhigh high_src 0 {vdd}",
        "xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch",
        f"Vctrl vctrl 0 DC {vctrl:.6f} AC 1",
        "Vinject inject 0 DC 0 AC 1",
    ]
    for instance, steer in steering.items():
        regulator = "dll_ldo"
        lines.append(f"* copy {instance}")
        if instance == "open":
            lines += [
                f"Vctrl_{instance} vctrl_{instance} 0 {vctrl:.6f}",
                f"Lbreak vreg_{instance} vsense 1",
                "Cinject inject vsense 1",
            ]
            regulator = "vsense dll_ldo_open"
        else:
            lines.append(f"Vm{instance} vctrl vctrl_{instance} 0")
        lines += [
            f"xldo_{instance} vctrl_{instance} vreg_{instance} icp_{instance} {b0} {b1} nbias_{instance} vdd 0 {regulator}",
            f"xbias_{instance} nbias_{instance} vlo_{instance} vmid_{instance} vhi_{instance} vpre_{instance} low low vdd 0 dll_bias",
            f"xcp_{instance} {steer} vctrl_{instance} icp_{instance} {b0} {b1} nbias_{instance} vpre_{instance} low vdd 0 dll_cp",
            f"Rline_{instance} vreg_{instance} 0 {load_ohm:.1f}",
            f"Cline_{instance} vreg_{instance} 0 {load_farad:.4e}",
            f"Cwire_{instance} vreg_{instance} 0 {{2f*wire_scale}}",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let pump_up = -i(vmup)",
        "let pump_dn = i(vmdn)",
        "let vreg_op = v(vreg_up)",
        "print pump_up pump_dn vreg_op",
        "ac dec 40 1e5 1e11",
        "let response = mag(v(vreg_up))",
        "let loop = -v(vreg_open)/v(vsense)",
        "let loop_re = real(loop)",
        "let loop_im = imag(loop)",
        f"wrdata {name}.txt response loop_re loop_im",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def regulator_point(corner, band, vctrl, load_ohm, load_farad, name):
    """{bandwidth, phase_margin, pump_up, pump_dn, vreg} of the regulator at one band and level."""
    corner = own_folder(corner, name)
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    log = run(regulator_deck(corner, band, vctrl, load_ohm, load_farad, name), corner.folder, name, minutes=10)
    found = figures(log, ["pump_up", "pump_dn", "vreg_op"])
    table = read_table(output)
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


# bench

def own_folder(corner, name):
    """The corner with a folder of its own for one job, because every run rewrites .spiceinit in its folder and
    a run started beside that write can read it empty."""
    job = copy.copy(corner)
    job.folder = corner.folder / name
    return job


def parallel(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def main():
    corner = Corner()
    before = child_cpu_seconds()
    levels = window(corner)
    for point in POINTS:
        print(f"window_v_{point} = {levels[point]:.4f}")

    # running line at and around every level
    tags = [(band, point) for band in range(4) for point in POINTS]
    jobs = [(corner, band, vctrl, f"line_b{band}_v{vctrl * 1000:.0f}")
            for band, point in tags for vctrl in (levels[point] + offset * STEP for offset in OFFSETS[point])]
    runs = iter(parallel(line_point, jobs))
    line = {}
    for band, point in tags:
        vctrl = [levels[point] + offset * STEP for offset in OFFSETS[point]]
        delays, vregs, currents = zip(*(next(runs) for _ in vctrl))
        entry = {"vctrl": vctrl, "delays": delays,
                 "vreg": float(np.interp(levels[point], vctrl, vregs)),
                 "current": float(np.interp(levels[point], vctrl, currents))}
        if entry["current"] <= 0:
            raise measure.MeasurementError(f"band {band} at {point}: the line draws no current from vreg")
        line[band, point] = entry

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
        if np.all(np.isfinite(entry["delays"])):
            gain = slope(entry["vctrl"], entry["delays"], levels[point])
            betas[tag] = loop_factor(gain, pump, FILTER_CAP * corner.param("cap_scale"))
            print(f"k_ps_per_v_{tag} = {gain * 1e12:.1f}")
            print(f"beta_{tag} = {betas[tag]:.4f}")
        else:
            lost = [f"{vctrl:.3f}" for vctrl, delay in zip(entry["vctrl"], entry["delays"]) if not np.isfinite(delay)]
            print(f"* {tag}: the line lost edges at vctrl {', '.join(lost)} V, so K is not measured")
        bandwidths[tag] = result["bandwidth"]
        margins[tag] = result["phase_margin"]
        print(f"bandwidth_mhz_{tag} = {bandwidths[tag] / 1e6:.1f}")
        print(f"phase_margin_deg_{tag} = {margins[tag]:.2f}")

    narrowest, least_bandwidth = least(bandwidths)
    print(f"* narrowest regulator bandwidth at {narrowest}")
    if len(betas) == len(tags):
        widest = max(betas, key=betas.get)
        loop_bandwidth = betas[widest] * FREQUENCY / (2 * np.pi)
        print(f"* largest beta at {widest}")
        print(f"loop_bandwidth_mhz = {loop_bandwidth / 1e6:.1f}")
        print(f"bandwidth_ratio = {least_bandwidth / loop_bandwidth:.3f}")
    else:
        print("* the loop's bandwidth needs beta at every band and level, so bandwidth_ratio is not printed")
    worst, margin = least(margins)
    print(f"* least phase margin at {worst}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
