#!/usr/bin/env python3
"""Closed loop of the whole transistor macro, released from a preset band and filter voltage."""

import numpy as np

import linechar
import macro
import measure
import startup
from spicerun import Corner, SimulationError, child_cpu_seconds, read_table, run, run_bench, transient

# The slowest corner is ff_cold at 4 GHz, whose last 0.8 ps creeps in with a time constant of about 8 cycles.
# Its line delay moves less than 0.05 ps over 8 cycles from 42 cycles on, but the lock verdict, which compares
# the last two 16-cycle windows, needs them 0.5 ps apart at most, and they are 0.48 ps apart at 44 cycles and
# 0.38 ps at 46. The run lasts 46 cycles, so that a small change of the cells does not turn it unlocked.
CYCLES = 46
START_ERROR = 20e-12

# A run whose line delay still moves by SETTLE_MOVE or more over its last SETTLE_CYCLES cycles fails, so a
# run too short for its corner never passes unsettled.
SETTLE_CYCLES = 8
SETTLE_MOVE = 0.05e-12

# The loop and its preset keep linechar's 2.5 ps step limit, finer than the 50 steps a cycle that delay needs.
# At ff_cold the loop run collapsed at the clock driver with 5 ps at 4 GHz and 6.7 ps at 3 GHz, and so did
# line runs with 4 and 5 ps, and spicerun.run then repeats them at 1 ps.
MAX_STEP = linechar.MAX_STEP

# The loop runs at the interpolator code that loads the detector taps worst.
ICODE = 12

# Half-width of the two extra points placed around the first estimate of the preset level
REFINE_STEP = 0.01


def choose_start(spans, period, error=START_ERROR):
    """Band and start side for a run that begins `error` away from one period.

    spans maps a band to the (shortest, longest) settled delay it reaches over the pump window. The band
    that holds one period furthest from both of its ends is taken. The start is slow (+1) where the band
    reaches one period plus the error, and fast (-1) where only the short side has room.
    """
    margins = {band: min(period - low, high - period) for band, (low, high) in spans.items() if low < high}
    if not margins or max(margins.values()) < 0:
        raise measure.MeasurementError(f"no band reaches {period * 1e12:.1f} ps inside the pump window")
    band = max(sorted(margins), key=lambda item: margins[item])
    low, high = spans[band]
    if high >= period + error:
        return band, 1
    if low <= period - error:
        return band, -1
    raise measure.MeasurementError(f"band {band} has no room for a {error * 1e12:.0f} ps start on either side")


def settled(delays, cycles=SETTLE_CYCLES, limit=SETTLE_MOVE):
    """The move of the last cycles' line delay, which must stay below limit."""
    move = measure.settle_move(delays, cycles)
    if not move < limit:
        raise measure.MeasurementError(f"the line delay still moves {move * 1e12:.3f} ps over its last {cycles} "
                                       f"cycles, {limit * 1e12:.2f} ps allowed, so the run is too short to settle")
    return move


def band_curves(points, result):
    """{band: [(vctrl, delay)]} of the points where the line kept its edges, sorted by vctrl."""
    curves = {}
    for (band, level), (delay, _) in zip(points, result):
        if np.isfinite(delay):
            curves.setdefault(band, []).append((level, delay))
    return {band: sorted(curve) for band, curve in curves.items()}


def level_for(curve, delay):
    """vctrl at which a band's sampled [(vctrl, delay)] curve reaches delay.

    The line's speed, 1/delay, is close to linear in vctrl, where the delay itself bends by 20 mV or more over
    the window, so the interpolation is done on 1/delay.
    """
    levels, delays = zip(*curve)
    return measure.interpolate_crossing(levels, 1 / np.asarray(delays), 1 / delay)


def preset(corner, period):
    """Band, filter voltage and start side that put the settled line delay START_ERROR away from one period.

    The settled delay is taken because the first edges after a release run up to a tenth faster, before the
    regulator's output droops under the running line. At ff_cold and 3 GHz no band reaches one period on its
    first edge, while band 3 does once settled, and the loop locks on the settled delay.
    """
    window = linechar.window_levels(corner, "preset_levels")
    points = [(band, level) for band in range(4) for level in (window["vlo"], window["vhi"])]
    curves = band_curves(points, linechar.characterise(corner, period, points, "preset_window"))

    # a band that loses edges at one end gets a point at vmid as well
    short = [band for band in range(4) if len(curves.get(band, [])) < 2]
    if short:
        points = [(band, window["vmid"]) for band in short]
        middle = linechar.characterise(corner, period, points, "preset_middle")
        for band, curve in band_curves(points, middle).items():
            curves[band] = sorted(curves.get(band, []) + curve)
        for band in short:
            print(f"* band {band} loses edges at vlo or vhi, and runs at {len(curves.get(band, []))} of three levels")
    spans = {band: (min(d for _, d in curve), max(d for _, d in curve)) for band, curve in curves.items()
             if len(curve) >= 2}
    band, side = choose_start(spans, period)
    target = period + side * START_ERROR

    # two more points around the first estimate, inside the window
    estimate = level_for(curves[band], target)
    extra = [min(max(estimate + offset, window["vlo"] + 1e-3), window["vhi"] - 1e-3) for offset in (-REFINE_STEP, REFINE_STEP)]
    points = [(band, level) for level in sorted(set(extra))]
    fine = band_curves(points, linechar.characterise(corner, period, points, "preset_fine"))
    curves[band] = sorted(curves[band] + fine.get(band, []))
    return band, level_for(curves[band], target), side


def detector_error(time, d0, d8, vdd, release, period, cycles=CYCLES):
    """Static phase error between the detector restorers' outputs, at VDD/2, over the settled window."""
    start = measure.crossings(time, d0, vdd / 2, "rise")
    stop = measure.crossings(time, d8, vdd / 2, "rise")
    delays = measure.paired_delays(start[start > release], stop[stop > release])
    if delays.size < cycles:
        raise measure.MeasurementError(f"{delays.size} detector edges after release, {cycles} expected")
    return measure.lock_figures(delays[:cycles], period)["static_error"]


def icode_levels(code):
    if not 0 <= code < 64:
        raise ValueError(f"interpolator code {code} is not 0 to 63")
    return {f"icode{bit}": (code >> bit) & 1 for bit in range(6)}


def loop_deck(corner, period, band, vctrl):
    release = period * round(linechar.SETTLE / period)
    stop = release + (CYCLES + 1.5) * period
    levels = macro.band_levels(band) | {"psel0": 1} | icode_levels(ICODE)
    saves = ["v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.d0)", "v(xdut.d8)", "v(xdut.vreg)",
             "v(xdut.vctrl)", "i(vdd)"]
    text = "\n".join([
        macro.preamble(corner, "* closed loop from a preset"),
        macro.drivers(period, levels, rising={"line_en": release, "pfd_en": release}),
        f".ic v(xdut.vctrl)={vctrl:.6f}",
        startup.initial_conditions(startup.operating_point(corner, vctrl, band, "core_op"), lambda node: "xdut." + node),
        transient(saves, period / 50, stop, MAX_STEP, "loop.txt"),
    ])
    return text, release


def main():
    corner = Corner()
    frequency = corner.param("fin_ghz") * 1e9
    period = 1 / frequency
    before = child_cpu_seconds()
    band, vctrl, side = preset(corner, period)
    preset_cpu = child_cpu_seconds() - before
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"start_side = {side}")
    print(f"* the run starts {START_ERROR * 1e12:.0f} ps {'slow' if side > 0 else 'fast'} on the settled line delay, "
          f"the side that band {band} leaves room for")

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
    detector = detector_error(time, table["v(xdut.d0)"], table["v(xdut.d8)"], corner.vdd, release, period)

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

    print(f"icode = {ICODE}")
    print(f"start_error_ps = {(delays[0] - period) * 1e12:.3f}")
    print(f"final_error_ps = {figures['error'] * 1e12:.3f}")
    print(f"last_window_move_ps = {figures['moved'] * 1e12:.3f}")
    print(f"locked = {figures['locked']}")
    print(f"static_phase_error_ps = {figures['static_error'] * 1e12:.3f}")
    print(f"static_phase_error_detector_ps = {detector * 1e12:.3f}")
    print(f"analog_power_mw = {power * 1e3:.4f}")
    print(f"preset_cpu_s = {preset_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    with open(corner.folder / "delays.txt", "w") as stream:
        stream.write("\n".join(f"{value * 1e12:.4f}" for value in delays))

    # judged last, so that an unsettled run still leaves its figures and delays
    move = measure.settle_move(delays[:CYCLES], SETTLE_CYCLES)
    print(f"settle_move_ps = {move * 1e12:.4f}")
    settled(delays[:CYCLES])


if __name__ == "__main__":
    run_bench(main)
