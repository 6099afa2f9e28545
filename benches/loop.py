#!/usr/bin/env python3
"""Closed loop of the whole transistor macro, released from a preset band and filter voltage."""

import sys

import numpy as np

import linechar
import macro
import measure
import startup
from spicerun import Corner, SimulationError, child_cpu_seconds, read_table, run

CYCLES = 48
START_ERROR = 20e-12



def preset(corner, period):
    """Band and filter voltage that put the line START_ERROR slower than one period on the first edge.

    The first edge is taken because the regulator's output then droops for a few cycles as the line starts,
    in the loop as in these runs, and the loop must see the stated error when it starts.
    """
    target = period + START_ERROR
    middle = linechar.characterise(corner, period, [(band, linechar.VMID) for band in range(4)], "preset_bands",
                                     settle=0, edges=1)
    errors = [abs(delay - target) for delay, _ in middle]
    if np.all(np.isnan(errors)):
        raise measure.MeasurementError("no band runs at vmid")
    band = int(np.nanargmin(errors))
    levels = [linechar.VMID - 0.1, linechar.VMID, linechar.VMID + 0.1]
    curve = linechar.characterise(corner, period, [(band, level) for level in levels], "preset_curve",
                                  settle=0, edges=1)
    found = [(level, delay) for level, (delay, _) in zip(levels, curve) if np.isfinite(delay)]
    if len(found) < 2:
        raise measure.MeasurementError(f"band {band} runs at fewer than two preset levels")
    vctrl = measure.interpolate_crossing([level for level, _ in found], [delay for _, delay in found], target)
    return band, vctrl


def loop_deck(corner, period, band, vctrl):
    release = period * round(linechar.SETTLE / period)
    stop = release + (CYCLES + 1.5) * period
    levels = macro.band_levels(band) | {"psel0": 1, "icode3": 1, "icode2": 1}
    saves = ["v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.vreg)", "v(xdut.vctrl)", "i(vdd)"]
    text = "\n".join([
        macro.preamble(corner, "* closed loop from a preset"),
        macro.drivers(period, levels, rising={"line_en": release, "pfd_en": release}),
        f".ic v(xdut.vctrl)={vctrl:.6f}",
        startup.initial_conditions(startup.operating_point(corner, vctrl, band, "core_op"), lambda node: "xdut." + node),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran {period / 50:.4e} {stop:.6e} 0 {linechar.MAX_STEP:.4e} uic",
        "wrdata loop.txt " + " ".join(saves),
        ".endc",
        ".end",
    ])
    return text, release


def main():
    corner = Corner()
    frequency = corner.param("fin_ghz") * 1e9
    period = 1 / frequency
    band, vctrl = preset(corner, period)

    text, release = loop_deck(corner, period, band, vctrl)
    output = corner.folder / "loop.txt"
    output.unlink(missing_ok=True)
    before = child_cpu_seconds()
    run(text, corner.folder, "loop", minutes=55)
    cpu = child_cpu_seconds() - before
    table = read_table(output)

    time = table["time"]
    level = table["v(xdut.vreg)"] / 2
    start = measure.crossings(time, table["v(xdut.xline.tap0p)"] - level, 0, "rise")
    stop = measure.crossings(time, table["v(xdut.xline.tap8p)"] - level, 0, "rise")
    delays = measure.paired_delays(start[start > release], stop[stop > release])
    if delays.size < CYCLES:
        raise measure.MeasurementError(f"{delays.size} line edges after release, {CYCLES} expected")
    figures = measure.lock_figures(delays[:CYCLES], period)

    # The power window is the last 16 cycles, edge to edge, so it needs one tap 0 edge past the last cycle.
    released = start[start > release]
    if released.size < CYCLES + 1:
        raise measure.MeasurementError(f"{released.size} tap 0 edges after release, {CYCLES + 1} needed for power")
    window_start = released[CYCLES - 16]
    window_stop = released[CYCLES]
    current = table.get("i(vdd)", table.get("vdd#branch"))
    if current is None:
        raise SimulationError("supply current was not saved")
    power = measure.mean_power(time, -current, corner.vdd, window_start, window_stop)

    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"start_error_ps = {(delays[0] - period) * 1e12:.3f}")
    print(f"final_error_ps = {figures['error'] * 1e12:.3f}")
    print(f"locked = {figures['locked']}")
    print(f"static_phase_error_ps = {figures['static_error'] * 1e12:.3f}")
    print(f"analog_power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    with open(corner.folder / "delays.txt", "w") as stream:
        stream.write("\n".join(f"{value * 1e12:.3f}" for value in delays))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"Error: {error}")
        sys.exit(1)
