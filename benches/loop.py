#!/usr/bin/env python3
"""Closed loop of the whole transistor macro, released from a preset band and filter voltage."""

import numpy as np

import linechar
import macro
import measure
import startup
from spicerun import Corner, SimulationError, child_cpu_seconds, read_table, run, run_bench, transient

# The run lasts as long as the lock verdict needs, which wants the last two 16-cycle windows less than 0.5 ps
# apart and takes longer than the settle check below (35 cycles at ss_hot and 4 GHz). ss_hot at 4 GHz rings
# back by 0.8 ps after its first correction and is still 0.53 ps apart at 39 cycles. At 40 every corner
# locks, the worst being ff_cold at 4 GHz with 0.26 ps, and at 41 every corner is within 0.15 ps. We run 41,
# one cycle more than the fewest at which every corner locks.
CYCLES = 41
START_ERROR = 20e-12

# A run whose line delay still moves by SETTLE_MOVE or more over its last SETTLE_CYCLES cycles fails, so a
# run too short for its corner never passes unsettled.
SETTLE_CYCLES = 8
SETTLE_MOVE = 0.05e-12

# The loop and its preset keep linechar's 2.5 ps step limit. The static error needs it. From the same start at
# tt and 4 GHz it read 0.209 ps with a 1 ps limit, 0.248 ps with 2.5 ps, 0.347 ps with 3.3 ps and 1.009 ps
# with 5 ps, and 3.3 ps saved only a sixth of the run. At ff_cold the loop run also collapsed at the clock
# driver with 5 ps at 4 GHz and 6.7 ps at 3 GHz, and spicerun.run then repeats a run at 1 ps.
MAX_STEP = linechar.MAX_STEP

# The loop runs at the interpolator code that loads the detector taps worst.
ICODE = 12

# The preset search starts in band 1 below 300 ps (4 GHz) and in band 2 above (3 GHz), which took fewer line
# runs over the six corner runs than either band alone. Any start gives the same choice.
FIRST_BAND_SPLIT = 300e-12
BANDS = range(4)


def choose_start(spans, period, error=START_ERROR):
    """Band and start side for a run that begins `error` away from one period.

    spans maps a band to the (shortest, longest) settled delay it reaches over the pump window. The band
    that holds one period furthest from both of its ends is taken. The start is slow (+1) where the band
    reaches one period plus the error, and fast (-1) where only the short side has room.
    """
    margins = margins_of(spans, period)
    if not margins or max(margins.values()) < 0:
        raise measure.MeasurementError(f"no band reaches {period * 1e12:.1f} ps inside the pump window")
    band = max(sorted(margins), key=lambda item: margins[item])
    low, high = spans[band]
    if high >= period + error:
        return band, 1
    if low <= period - error:
        return band, -1
    raise measure.MeasurementError(f"band {band} has no room for a {error * 1e12:.0f} ps start on either side")


def margins_of(spans, period):
    return {band: min(period - low, high - period) for band, (low, high) in spans.items() if low < high}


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


def band_span(band, delays):
    """(done, span) of a band from the window points run so far.

    delays maps (band, level name) to the settled delay, NaN where the line lost its edges. A band is done
    once vlo and vhi have run, and vmid too where one of them lost edges. Its span is the shortest and longest
    delay over its good points, or None where fewer than two kept their edges.
    """
    ends = [delays.get((band, level)) for level in ("vlo", "vhi")]
    if None in ends:
        return False, None
    good = [value for value in ends if np.isfinite(value)]
    if len(good) < 2:
        middle = delays.get((band, "vmid"))
        if middle is None:
            return False, None
        if np.isfinite(middle):
            good.append(middle)
    return True, ((min(good), max(good)) if len(good) >= 2 else None)


def margin_bound(band, delays, period):
    """Largest margin that choose_start could still find for a band that is not done.

    Each band bit adds load to every stage, so at any vctrl a higher band is slower. A band's shortest delay
    is then no shorter than a lower band's delay at vhi, and its longest no longer than a higher band's at
    vlo, and its own ends bound it the same way.
    """
    def good(other, level):
        value = delays.get((other, level))
        return value is not None and np.isfinite(value)

    shortest = max((delays[(other, "vhi")] for other in BANDS if other <= band and good(other, "vhi")), default=0.0)
    longest = min((delays[(other, "vlo")] for other in BANDS if other >= band and good(other, "vlo")),
                  default=float("inf"))
    return min(period - shortest, longest - period)


def in_order(delays):
    """Whether every level run so far has a longer delay in each higher band."""
    for level in ("vlo", "vmid", "vhi"):
        values = [delays[(band, level)] for band in BANDS
                  if (band, level) in delays and np.isfinite(delays[(band, level)])]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            return False
    return True


def first_band(period):
    return 1 if period < FIRST_BAND_SPLIT else 2


def next_points(band, delays, best):
    """Window levels to run next for a band: the end that bounds it against the best band so far, both
    ends at the start, and vmid once an end has lost its edges."""
    missing = [level for level in ("vlo", "vhi") if (band, level) not in delays]
    if not missing:
        return ["vmid"]
    if len(missing) == 2 and best is not None:
        return ["vhi"] if band > best else ["vlo"]
    return missing


def search_spans(period, window, characterise):
    """Spans of the bands that choose_start needs, with only as many window points run as it takes.

    characterise(points, name) returns a (delay, vreg) pair for each (band, vctrl) point. A band is left out
    once margin_bound shows that it cannot beat the best band done so far, so the choice is the one that
    every band at vlo and vhi, and vmid where an end lost edges, would give.
    """
    delays = {}
    while True:
        spans = {}
        open_bands = []
        for band in BANDS:
            done, span = band_span(band, delays)
            if not done:
                open_bands.append(band)
            elif span is not None:
                spans[band] = span
        margins = margins_of(spans, period)
        best = max(sorted(margins), key=lambda item: margins[item]) if margins else None

        # The bounds hold only while the bands run in order, so out of order every band runs.
        if in_order(delays):
            bounds = {band: margin_bound(band, delays, period) for band in open_bands}
        else:
            bounds = {band: float("inf") for band in open_bands}
        candidates = [band for band in open_bands if best is None or bounds[band] > margins[best]]
        if not candidates:
            return spans, delays

        # highest bound first, and of equal bounds the band nearest the best one
        pivot = first_band(period) if best is None else best
        band = max(sorted(candidates, key=lambda item: (abs(item - pivot), item)), key=lambda item: bounds[item])
        levels = next_points(band, delays, best)
        points = [(band, window[level]) for level in levels]
        result = characterise(points, f"preset_b{band}_{'_'.join(levels)}")
        if len(result) != len(points):
            raise measure.MeasurementError(f"{len(result)} line results for {len(points)} points")
        for level, (delay, _) in zip(levels, result):
            delays[(band, level)] = delay


def preset(corner, period):
    """Band, filter voltage and start side that put the settled line delay START_ERROR away from one period.

    The settled delay is taken because the first edges after a release run up to a tenth faster, before the
    regulator's output droops under the running line. At ff_cold and 3 GHz no band reaches one period on its
    first edge, while band 3 does once settled, and the loop locks on the settled delay.
    """
    window = linechar.window_levels(corner, "preset_levels")

    def characterise(points, name):
        return linechar.characterise(corner, period, points, name)

    return choose_preset(period, window, characterise)


def choose_preset(period, window, characterise):
    """preset() on a given characterise(points, name), so that the search runs on a line model too."""
    spans, delays = search_spans(period, window, characterise)
    if not in_order(delays):
        print("* the bands do not slow down in order of their code, so every band ran at both ends")
    for band in BANDS:
        lost = [level for level in ("vlo", "vhi") if not np.isfinite(delays.get((band, level), 0.0))]
        if lost:
            print(f"* band {band} loses edges at {' and '.join(lost)}")
    band, side = choose_start(spans, period)
    target = period + side * START_ERROR
    curve = sorted((window[level], delay) for (other, level), delay in delays.items()
                   if other == band and np.isfinite(delay))

    # one more point at the estimate, so that the final level is interpolated over a short stretch
    estimate = level_for(curve, target)
    estimate = min(max(estimate, window["vlo"] + 1e-3), window["vhi"] - 1e-3)
    points = [(band, estimate)]
    fine = band_curves(points, characterise(points, "preset_fine"))
    curve = sorted(curve + fine.get(band, []))
    return band, level_for(curve, target), side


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
