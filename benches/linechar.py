"""Line delay against the filter voltage, through the receiver, the line and the regulator."""

import copy
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import startup
from macro import STIMULUS_CELLS, stimulus_cells
from spicerun import MOST_JOBS, OPTIONS, ROOT, SimulationError, nominal, plain_deck, read_table, run, transient, workers

# Each line point runs as its own one-thread ngspice process, as many side by side as spicerun.workers allows
# and at most JOBS. A bench that runs its own line runs side by side sets JOBS to 1 meanwhile.
JOBS = MOST_JOBS

# Large decks of latches and keepers have no reliable operating point in ngspice, so every transient starts
# from the analog core's own operating point with the other nodes clamped (spicerun.run), and the line is
# released after SETTLE. That start leaves the regulator settled, so a hold of 0.5 ns is enough. Against a
# 1.5 ns hold, band 0 at vhi, band 1 at vmid and band 3 at vlo moved by 0.03 ps at most at tt, ss_hot and
# ff_cold. The line, regulator and spacing benches give a hold of one period instead, which saves little
# because the line costs few iterations while it is held.
SETTLE = 0.5e-9

# Transients take a 2.5 ps step limit. Now and then a run's step collapses at the clock driver with it (at
# 3 GHz, and once at ff_cold within 2 ps of the start), and spicerun.run then repeats that run at 1 ps.
MAX_STEP = 2.5e-12

# 80 steps of the 4 GHz cycle, for benches that hold whole line runs: 13 to 15% fewer Newton iterations than
# 2.5 ps. At tt it moved the delay of band 3 at vlo by -0.20 ps and of band 0 at vhi by +0.25 ps. Its line
# also opens one period after the start instead of two (ONE_PERIOD_HOLD), because the start already leaves
# the regulator near its running point.
RUNNING_STEP = 3.125e-12
ONE_PERIOD_HOLD = 1 / 4e9


DECK = ROOT / "benches/linechar.sp"
LEVELS_DECK = ROOT / "benches/bias_levels.sp"

# preset select codes (s1, s0) and the level each one puts on vpre
PRESET_CODES = {"check_low": (0, 0), "vmid": (0, 1), "check_high": (1, 1)}


def window_levels(corner, name="window_levels"):
    """Pump window ends, vmid and the band search's check levels in volts, from an operating point of
    dll_bias at the corner.

    The window ends are dll_bias's vlo and vhi ports. Each check level is read on vpre with its select code
    applied and nothing else on vpre, so no internal node name of the cell is assumed.
    """
    return read_levels(run(plain_deck(LEVELS_DECK, corner), corner.folder, name), name)


def read_levels(log, name="bias"):
    """The levels that window_levels asks for, from the log of its operating point."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\((\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    wanted = {"vlo": "vlo_vmid", "vmid": "vmid_vmid", "vhi": "vhi_vmid"}
    wanted |= {level: f"vpre_{level}" for level in PRESET_CODES if level != "vmid"}
    missing = [node for node in wanted.values() if node not in found]
    if missing:
        raise SimulationError(f"{name}: the operating point printed no " + ", ".join(missing))
    levels = {key: found[node] for key, node in wanted.items()}
    # The check levels may sit at the window's ends or inside it, never outside.
    slack = 1e-3
    inside = levels["vlo"] - slack <= levels["check_low"] < levels["check_high"] <= levels["vhi"] + slack
    if not inside or not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise measure.MeasurementError(f"{name}: bias levels out of order: {levels}")
    return levels


def copy_name(node, index):
    """The name of an operating-point node in copy `index` of the line deck, or None where it has none."""
    top, _, rest = node.partition(".")
    if top in ("xldo", "xbias"):
        return f"{top}{index}.{rest}" if rest else None
    if not rest and top in ("vreg", "nbias", "vlo", "vmid", "vhi", "vpre"):
        return f"{top}{index}"
    return None


def deck(corner, period, points, name, cycles=10, max_step=MAX_STEP, hold=None):
    """Receiver, line, regulator and bias at one (band, vctrl) point on the input clock, and its release time.

    With several points, one copy of the core runs for each on the same clock. The line is released after
    `hold` (SETTLE unless given), rounded to whole periods.
    """
    if len(points) != 1:
        return copies_deck(corner, period, points, name, cycles, max_step, hold)
    (band, vctrl), = points
    release = release_time(period, hold)
    nodes = startup.operating_point(corner, vctrl, band, f"{name}_op0")
    kept = {node: value for node, value in nodes.items() if copy_name(node, 0)}
    conditions = startup.initial_conditions(kept, lambda node: copy_name(node, 0))
    return filled(corner, period, band, vctrl, release, cycles, max_step, conditions), release


def filled(corner, period, band, vctrl, release, cycles, max_step, conditions=""):
    """The line deck at one point, with the operating point's .ic cards."""
    # Times go in with the digits that the generated decks before it used, so the runs repeat theirs.
    params = {"period": f"{period:.6e}", "clock_delay": f"{period / 2:.6e}",
              "clock_high": f"{period / 2 - 15e-12:.6e}", "release": f"{release:.6e}", "band": band,
              "vctrl": f"{vctrl:.6f}", "time_step": f"{period / 100:.4e}", "stop": f"{release + cycles * period:.6e}",
              "max_step": f"{max_step:.4e}"}
    return plain_deck(DECK, corner, params, parent="dll_line", schematics=STIMULUS_CELLS, lines=[conditions])


def release_time(period, hold=None):
    """The release after `hold` (SETTLE unless given), rounded to a whole number of periods."""
    return period * round((SETTLE if hold is None else hold) / period)


def copies_deck(corner, period, points, name, cycles, max_step, hold=None):
    """One copy of receiver, line, regulator and bias for each (band, vctrl) point, all on one input clock."""
    release = release_time(period, hold)
    lines = [
        "* line delay against vctrl",
        f".include {corner.header}",
        f".include {nominal(corner, corner.netlist)}",
        f".include {nominal(corner, ROOT / 'cells/dll_line.sp')}",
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
    ]
    saves = []
    for index, (band, vctrl) in enumerate(points):
        b0 = "high" if band & 1 else "low"
        b1 = "high" if band & 2 else "low"
        taps = " ".join(f"r{tap}_{index}" for tap in range(9)) + f" d0_{index} d8_{index}"
        lines += [
            f"* point {index}: band {band}, vctrl {vctrl:.4f} V",
            f"Vctrl{index} vctrl{index} 0 {vctrl:.6f}",
            f"xin{index} clk_in line_en low gp{index} gn{index} clk{index} refen{index} vdd 0 dll_inbuf",
            f"xline{index} gn{index} gp{index} {b0} {b1} {taps} vreg{index} vdd 0 dll_line",
            f"xldo{index} vctrl{index} vreg{index} vdd {b0} {b1} nbias{index} vdd 0 dll_ldo",
            f"xbias{index} nbias{index} vlo{index} vmid{index} vhi{index} vpre{index} low low vdd 0 dll_bias",
        ]
        lines += [f"Cr{tap}_{index} r{tap}_{index} 0 2f" for tap in range(9)]
        nodes = startup.operating_point(corner, vctrl, band, f"{name}_op{index}")
        kept = {node: value for node, value in nodes.items() if copy_name(node, index)}
        lines.append(startup.initial_conditions(kept, lambda node, index=index: copy_name(node, index)))
        saves += [f"v(xline{index}.tap0p)", f"v(xline{index}.tap8p)", f"v(vreg{index})"]
    stop = release + cycles * period
    lines.append(transient(saves, period / 100, stop, max_step, f"{name}.txt"))
    return "\n".join(lines), release


def edge_delays(time, tap0, tap8, vreg, release):
    """Delay from tap 0 to tap 8 of every input edge launched after release, both taps crossing half of vreg."""
    level = np.asarray(vreg, dtype=float) / 2
    start = measure.crossings(time, np.asarray(tap0, dtype=float) - level, 0, "rise")
    stop = measure.crossings(time, np.asarray(tap8, dtype=float) - level, 0, "rise")
    return measure.paired_delays(start[start > release], stop[stop > release])


def delays(table, count, release, settle=4, edges=None):
    """Mean line delay of each copy over `edges` cycles (all, by default) after `settle` cycles, and the
    copy's mean vreg.

    A copy whose line loses or misorders edges gets a delay of NaN, since it has no delay to report. A slow
    drift of vreg is allowed for, and shows up as a spread far below a quarter of the delay.
    """
    time = table["time"]
    result = []
    for index in range(count):
        vreg = table[f"v(vreg{index})"]
        level = vreg / 2
        mean_vreg = float(np.mean(vreg[time > release]))
        start = measure.crossings(time, table[f"v(xline{index}.tap0p)"] - level, 0, "rise")
        stop = measure.crossings(time, table[f"v(xline{index}.tap8p)"] - level, 0, "rise")
        try:
            each = measure.paired_delays(start[start > release], stop[stop > release])
        except measure.MeasurementError:
            result.append((float("nan"), mean_vreg))
            continue
        settled = each[settle:] if edges is None else each[settle:settle + edges]
        if each.size < settle + 3 or stop[stop > release].size < start[start > release].size - 2 or np.ptp(settled) > 0.25 * np.mean(settled):
            result.append((float("nan"), mean_vreg))
            continue
        result.append((float(np.mean(settled)), mean_vreg))
    return result


def characterise(corner, period, points, name, settle=4, edges=None, max_step=MAX_STEP, cycles=10, hold=None):
    """[(delay, mean vreg)] for each (band, vctrl) point, each point in its own deck NAME/pINDEX/NAME_pINDEX."""

    # Every point runs in a folder of its own, because each ngspice run rewrites .spiceinit in its folder
    # and a process starting beside that rewrite can read it empty and miss the device models.
    def one(index):
        label = f"{name}_p{index}"
        own = copy.copy(corner)
        own.folder = corner.folder / name / f"p{index}"
        text, release = deck(own, period, [points[index]], label, cycles=cycles, max_step=max_step, hold=hold)
        output = own.folder / "linechar.txt"
        output.unlink(missing_ok=True)
        run(text, own.folder, label)
        os.replace(output, own.folder / f"{label}.txt")
        return delays(read_table(own.folder / f"{label}.txt"), 1, release, settle, edges)[0]

    with ThreadPoolExecutor(max_workers=max(1, min(JOBS, workers(len(points))))) as pool:
        return list(pool.map(one, range(len(points))))
