#!/usr/bin/env python3
"""PFD bench: reset overlap, pulse widths and dead zone of dll_pfd behind the detector restorers."""

import copy
import os

import numpy as np

import linechar
import measure
import startup
from spicerun import ROOT, TRAN, Corner, SimulationError, child_cpu_seconds, plain_deck, read_table, run, run_bench

DECK = ROOT / "benches/pfd.sp"
DRIVERS = ["BUFx2_ASAP7_75t_R"]

# Cycles skipped after the reference opens: the first pair may start from a DN that fired alone. A run at a
# fixed error skips one more, because its overlap is still 0.02 ps short of the later cycles at tt. The
# cycles after that agree to 0.0001 ps, so two of them (three where the last window fits) are measured.
SKIPPED = 1
FIXED_SKIPPED = 2
FIXED_CYCLES = 2

# The sweep moves fb by SWEEP_STEP a cycle from -SWEEP_SPAN to +SWEEP_SPAN.
SWEEP_SPAN = 3e-12
SWEEP_STEP = 0.25e-12

# The PFD answers an error when UP minus DN width, less its value at zero error, has the error's sign and at
# least this share of its size. A larger gain counts as an answer, and the bench prints the gain on its own.
ANSWER_SHARE = 0.5

# An open cycle is counted from the first reference edge after refen rises while ref is high.
FIRST_OPEN_CYCLE = 1

# The zero-error run keeps a 0.5 ps step limit, because its overlap is the row and grew by 0.01 ps at 1 ps
# (tt). The runs at 5 ps of error and the sweep take 1 ps, 250 steps a cycle, for about half their CPU.
# Against 0.5 ps at tt that moved their widths by 0.04 ps at most, the gain by 0.004 and the longer pulse's
# peak by 0.3% of the supply, and the sweep found no dead zone either way.
ZERO_STEP = 0.5e-12
STEP = 1e-12

# The restorers' inputs swing to vreg where the line through the regulator delays one input period. The lock
# search's line runs are short. The line is released one period after the clamped start, which leaves the
# regulator settled, and runs three and a quarter cycles. Its delay is the second edge's where that arrives in
# time (up to about 300 ps at tt: tap 0 follows the input by about 135 ps through the receiver and the first
# stages, so three whole cycles end 10 ps short of the second edge at one period) and otherwise the first
# edge's, which is enough to pick the band. The regulator is still
# settling then. Near the lock point the second edge lies 0.09 ps above the settled delay at tt (within
# 0.01 ps of the second edge after linechar's 0.5 ns hold) and 0.23 ps below it at ss_hot, where the delay
# creeps up for ten cycles. That puts vreg within 0.5 mV of the settled lock point, which moves the overlap
# and the early/late offset by about 0.001 ps.
LINE_RELEASE = 1
LINE_CYCLES = 3.25

# The line runs take the line bench's 80 steps of the 4 GHz cycle.
LINE_STEP = linechar.RUNNING_STEP

# The first step from vmid takes the delay to fall by LOCK_SLOPE of itself per volt of vctrl (2.1 near the tt
# lock point) and goes LOCK_REACH times as far as that predicts, so that it usually ends past one period.
# vctrl is then interpolated on the log of the delay, which falls nearly exponentially, in a bracket no wider
# than LOCK_CHORD. Over 30 mV of band 3 at ff_cold that lands 0.18 mV from the crossing of a 15 mV bracket,
# where a straight line on the delay itself lands 0.36 mV off, and a straight line over 17.5 mV of band 1 at
# tt about 0.2 mV off. A wider bracket is narrowed by a run LOCK_NUDGE past its crossing, on the side of its
# far end, because its near end alone would creep up on one period from one side (four runs at ss_hot, where
# band 0 delays 281 ps at vmid).
LOCK_SLOPE = 2.1
LOCK_REACH = 1.3
LOCK_CHORD = 0.035
LOCK_NUDGE = 0.005
LOCK_STEPS = 4

# Least delay ratio at vmid of each band over the one below it. The lock search's band runs gave 1.19 (tt) and
# 1.22 (ss_hot) for band 1 over band 0, and 1.097 and 1.121 for bands 2 and 3 over the band below at ff_cold.
# A neighbour that far away from a band's own delay that cannot lie nearer the period is not run.
BAND_RATIOS = {1: 1.1, 2: 1.05, 3: 1.05}

# Band 1 over band 0 lies within BAND_0_RATIOS. Where band 0 lies nearer the period than band 1 at every ratio
# in it (band 1 at 346 ps at ss_hot), band 0 is not run at vmid but at the vctrl where a delay of band 1 over
# BAND_0_RATIO would fall to one period at LOCK_SLOPE, because its lock point then lies too far from vmid for
# a vmid run to end the bracket.
BAND_0_RATIOS = (1.1, 1.3)
BAND_0_RATIO = 1.2


def pulses(time, wave, level, windows):
    """(rise, fall, peak) of the pulse that rises inside each window, or None where it never crosses level.

    A pulse that is already high when its window opens belongs to the window before.
    """
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    found = []
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises < stop)]
        span = (time >= start) & (time < stop)
        if not span.any():
            raise measure.MeasurementError(f"no samples between {start:.4e} and {stop:.4e} s")
        peak = float(np.max(np.asarray(wave)[span]))
        if inside.size == 0:
            found.append((None, None, peak))
            continue
        later = falls[falls > inside[0]]
        if later.size == 0:
            raise measure.MeasurementError(f"the pulse rising at {inside[0]:.4e} s never falls")
        found.append((float(inside[0]), float(later[0]), peak))
    return found


def cycles(table, vdd, period):
    """Phase error and UP and DN pulses of every compared cycle, one dict a cycle.

    A cycle is the window of half a period either side of a rising ref edge. Errors are fb's crossing less ref's,
    so a positive error is a late fb, which UP must answer.
    """
    for name in ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)"):
        if name not in table:
            raise measure.MeasurementError(f"{name} is not in the waveform")
    time = table["time"]
    level = vdd / 2
    ref = measure.crossings(time, table["v(ref)"], level, "rise")
    fb = measure.crossings(time, table["v(fb)"], level, "rise")
    if ref.size < 2 or fb.size < 2:
        raise measure.MeasurementError("ref or fb has fewer than two rising edges")
    windows = [(edge - period / 2, edge + period / 2) for edge in ref if edge + period / 2 <= time[-1]]
    up = pulses(time, table["v(up)"], level, windows)
    dn = pulses(time, table["v(dn)"], level, windows)
    found = []
    for (start, stop), (up_rise, up_fall, up_peak), (dn_rise, dn_fall, dn_peak) in zip(windows, up, dn):
        edge = start + period / 2
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) >= period / 2:
            raise measure.MeasurementError(f"no fb edge within half a period of the ref edge at {edge:.4e} s")
        found.append({
            "ref": edge, "error": nearest - edge,
            "up": (up_rise, up_fall), "dn": (dn_rise, dn_fall), "up_peak": up_peak, "dn_peak": dn_peak,
        })
    return found


def width(pulse):
    rise, fall = pulse
    return 0.0 if rise is None else fall - rise


def compared(found, skipped=SKIPPED, least=1):
    """The cycles in which the PFD compared both inputs, less the first `skipped` of them; fewer than `least`
    left raises."""
    opened = [index for index, cycle in enumerate(found) if cycle["up"][0] is not None]
    if not opened:
        raise measure.MeasurementError("UP never reached vdd/2: the reference input never opened")
    kept = found[opened[0] + skipped:]
    if len(kept) < least:
        raise measure.MeasurementError(f"{len(kept)} compared cycles are left after the first {skipped}, "
                                       f"{least} wanted")
    return kept


def overlap(cycle):
    """Time in one cycle during which UP and DN are both above vdd/2; a missing pulse raises."""
    (up_rise, up_fall), (dn_rise, dn_fall) = cycle["up"], cycle["dn"]
    if up_rise is None or dn_rise is None:
        missing = "UP" if up_rise is None else "DN"
        raise measure.MeasurementError(f"{missing} did not reach vdd/2 in the cycle at {cycle['ref']:.4e} s")
    return max(0.0, min(up_fall, dn_fall) - max(up_rise, dn_rise))


def worst_overlap(found):
    values = {f"cycle_{index}": overlap(cycle) for index, cycle in enumerate(found)}
    return measure.worst(values, key=lambda value: value)[1]


def answers(difference, error, offset):
    """True when UP minus DN width, less its zero-error value, has the error's sign and half its size or more."""
    moved = difference - offset
    return moved * error > 0 and abs(moved) >= ANSWER_SHARE * abs(error)


def width_gain(errors, differences):
    """Slope of UP minus DN width against the error over the sweep, by least squares."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or np.ptp(errors) <= 0:
        raise measure.MeasurementError("the sweep holds too few distinct errors for a gain")
    return float(np.polyfit(errors, np.asarray(differences, dtype=float), 1)[0])


def dead_zone(errors, differences, offset, sign):
    """Smallest error magnitude of one sign from which the PFD answers every larger error of the sweep.

    The sweep's own step bounds it from below, so with no dead zone it is the smallest error swept.
    """
    errors = np.asarray(errors, dtype=float)
    differences = np.asarray(differences, dtype=float)
    side = errors * sign > 0
    if not side.any():
        raise measure.MeasurementError(f"the sweep has no error of sign {sign:+d}")
    order = np.argsort(np.abs(errors[side]))
    magnitudes = np.abs(errors[side])[order]
    good = [answers(difference, error, offset) for error, difference in zip(errors[side][order], differences[side][order])]
    if not good[-1]:
        raise measure.MeasurementError(f"the PFD does not answer the largest swept error of sign {sign:+d}")
    bad = [index for index, ok in enumerate(good) if not ok]
    return float(magnitudes[bad[-1] + 1] if bad else magnitudes[0])


def nearest_band(delays, period):
    """The band whose delay at vmid lies nearest the period, from {band: delay}; a band without one is skipped."""
    found = {band: abs(delay - period) for band, delay in delays.items() if np.isfinite(delay)}
    if not found:
        raise measure.MeasurementError("the line runs in no band at vmid")
    return min(found, key=lambda band: (found[band], band))


def neighbour_could_win(delay, period, ratio):
    """Whether the next band toward the period, at least ratio times faster or slower, could lie nearer it."""
    closest = delay / ratio if delay > period else delay * ratio
    return abs(closest - period) <= abs(delay - period)


def band_0_nearer(delay, period, ratios=BAND_0_RATIOS):
    """Whether band 0 lies nearer the period than a band 1 delay at every ratio of band 1 over band 0 in ratios."""
    return delay > period and all(abs(delay / ratio - period) < delay - period for ratio in ratios)


def pick_band(run_bands, period, ratios=None):
    """The band nearest one period at vmid, and the delays run at vmid, running band 1 first and a neighbour only
    on the side it points to.

    Band 0 is the fastest, so a band 1 slower than the period leaves only band 0 to try, and a band 2 faster
    than it only band 3. A neighbour is left out where, at its least ratio to the band beside it (ratios, as
    BAND_RATIOS), it cannot lie nearer, and band 0 is picked without a run where band_0_nearer says so.
    run_bands(bands) returns their delays, and a band 1 without one makes all four run.
    """
    ratios = BAND_RATIOS if ratios is None else ratios
    delays = dict(zip((1,), run_bands([1])))
    if not np.isfinite(delays[1]):
        delays |= dict(zip((0, 2, 3), run_bands([0, 2, 3])))
    elif band_0_nearer(delays[1], period):
        return 0, delays
    elif delays[1] > period:
        if neighbour_could_win(delays[1], period, ratios[1]):
            delays[0] = run_bands([0])[0]
    elif neighbour_could_win(delays[1], period, ratios[2]):
        delays[2] = run_bands([2])[0]
        if not np.isfinite(delays[2]) or (delays[2] < period and neighbour_could_win(delays[2], period, ratios[3])):
            delays[3] = run_bands([3])[0]
    return nearest_band(delays, period), delays


def bracket(points, period):
    """The two (vctrl, delay) points nearest each other in vctrl whose delays lie either side of the period.

    The line is faster at a higher vctrl, so the delay must fall across the pair. A point without a delay is
    left out, and a period outside every pair raises.
    """
    found = sorted((vctrl, delay) for vctrl, delay in points if np.isfinite(delay))
    pairs = [(low, high) for low, high in zip(found, found[1:]) if high[1] <= period <= low[1]]
    if not pairs:
        raise measure.MeasurementError(f"no two line runs put one period ({period * 1e12:g} ps) between their "
                                       f"delays: " + ", ".join(f"{delay * 1e12:.1f} ps at {vctrl:.3f} V"
                                                               for vctrl, delay in found))
    return min(pairs, key=lambda pair: pair[1][0] - pair[0][0])


def crossing(pair, period):
    """vctrl at which the log of the delay, on a straight line through a bracketing pair, reaches one period."""
    (low, slow), (high, fast) = pair
    if not (slow > 0 and fast > 0):
        raise measure.MeasurementError("a line run of the lock bracket has no positive delay")
    if slow == fast:
        return low
    return low + np.log(slow / period) / np.log(slow / fast) * (high - low)


def lock_bracket(points, period):
    """The bracketing pair of bracket(), or None where every point lies on one side of the period."""
    try:
        return bracket(points, period)
    except measure.MeasurementError:
        return None


def next_level(points, period, low, high, slope=LOCK_SLOPE, reach=LOCK_REACH, nudge=LOCK_NUDGE):
    """vctrl of the next line run toward one period, within [low, high].

    With a bracket it is the straight line's crossing, moved by nudge toward the bracket's far end. Otherwise it
    steps from the point nearest the period, reach times as far as a secant through the two nearest points
    predicts, or with one point as far as a delay falling by slope of itself per volt would need.
    """
    found = sorted((vctrl, delay) for vctrl, delay in points if np.isfinite(delay))
    if not found:
        raise measure.MeasurementError("no line run has a delay to start the lock search from")
    pair = lock_bracket(found, period)
    if pair:
        (slow, _), (fast, _) = pair
        level = crossing(pair, period)
        level += -nudge if level - slow > fast - level else nudge
        return float(np.clip(level, slow, fast))
    nearest = sorted(found, key=lambda point: abs(point[1] - period))
    vctrl, delay = nearest[0]
    step = np.log(delay / period) / slope
    if len(nearest) > 1 and nearest[1][1] != delay and nearest[1][0] != vctrl:
        gradient = (nearest[1][1] - delay) / (nearest[1][0] - vctrl)
        if gradient < 0:
            step = (delay - period) / -gradient
    return float(np.clip(vctrl + reach * step, low, high))


def edge_delay(table, release):
    """(delay, settled): the line delay of the second edge after release, or of the first where the second did
    not arrive, and whether it is the second; NaN where none did or the taps lost or misordered an edge."""
    for name in ("time", "v(xline0.tap0p)", "v(xline0.tap8p)", "v(vreg0)"):
        if name not in table:
            raise measure.MeasurementError(f"column {name} is missing from the line run")
    try:
        each = linechar.edge_delays(table["time"], table["v(xline0.tap0p)"], table["v(xline0.tap8p)"],
                                    table["v(vreg0)"], release)
    except measure.MeasurementError:
        return float("nan"), False
    return float(each[min(1, each.size - 1)]), each.size > 1


def line_run(corner, period, band, vctrl, name):
    """(delay, settled) of a short run of receiver, line, regulator and bias at one point, in a folder of its
    own (see edge_delay)."""
    own = copy.copy(corner)
    own.folder = corner.folder / name
    release = LINE_RELEASE * period
    nodes = startup.operating_point(own, vctrl, band, f"{name}_op")
    kept = {node: value for node, value in nodes.items() if linechar.copy_name(node, 0)}
    conditions = startup.initial_conditions(kept, lambda node: linechar.copy_name(node, 0))
    deck = linechar.filled(own, period, band, vctrl, release, LINE_CYCLES, LINE_STEP, conditions)
    output = own.folder / "linechar.txt"
    output.unlink(missing_ok=True)
    run(deck, own.folder, name)
    kept_output = own.folder / f"{name}.txt"
    os.replace(output, kept_output)
    return edge_delay(read_table(kept_output), release)


def line_runs(corner, period, points, name):
    """[(vctrl, delay, settled)] of short line runs at (band, vctrl) points."""
    return [(vctrl, *line_run(corner, period, band, vctrl, f"{name}_{index}"))
            for index, (band, vctrl) in enumerate(points)]


def lock_swing(corner, period):
    """vreg at the corner's lock point for an input period, and the band and vctrl of that point.

    One to three line runs at vmid pick the band. Runs in that band then step toward one period from vmid, or
    from the aimed run of band 0 (see BAND_0_RATIOS), until two of them bracket it within LOCK_CHORD, usually one
    or two runs (next_level). vreg is then the bias and
    regulator's operating point under the line's load at the vctrl interpolated in that bracket.
    """
    nodes = startup.operating_point(corner, 0.3, 0, "lock_bias")
    missing = [name for name in ("vlo", "vmid", "vhi") if name not in nodes]
    if missing:
        raise SimulationError("the bias operating point has no " + ", ".join(missing))
    vlo, vmid, vhi = nodes["vlo"], nodes["vmid"], nodes["vhi"]

    def run_bands(bands):
        name = "lock_band" + "".join(map(str, bands))
        found = line_runs(corner, period, [(band, vmid) for band in bands], name)
        unsettled.update((band, vctrl) for band, (vctrl, _, settled) in zip(bands, found) if not settled)
        return [delay for _, delay, _ in found]

    # (band, vctrl) of runs read on their first edge only, which may pick a band but never end the lock bracket
    unsettled = set()
    band, delays = pick_band(run_bands, period)
    if band in delays:
        points = [(vmid, delays[band])]
    else:
        aimed = float(np.clip(vmid + np.log(delays[1] / (BAND_0_RATIO * period)) / LOCK_SLOPE, vlo, vhi))
        found = line_runs(corner, period, [(band, aimed)], f"lock_band{band}_aimed")
        if not np.isfinite(found[0][1]):
            found = line_runs(corner, period, [(band, vmid)], f"lock_band{band}")
        unsettled.update((band, vctrl) for vctrl, _, settled in found if not settled)
        points = [(vctrl, delay) for vctrl, delay, _ in found]

    def closed(pair):
        return (pair is not None and pair[1][0] - pair[0][0] <= LOCK_CHORD + 1e-9
                and not any((band, vctrl) in unsettled for vctrl, _ in pair))

    for step in range(LOCK_STEPS):
        if closed(lock_bracket(points, period)):
            break
        level = next_level(points, period, vlo, vhi)
        if any(abs(level - vctrl) < 1e-6 for vctrl, _ in points):
            break
        found = line_runs(corner, period, [(band, level)], f"lock_step{step}")
        unsettled.update((band, vctrl) for vctrl, _, settled in found if not settled)
        points += [(vctrl, delay) for vctrl, delay, _ in found]
    for level, delay in sorted(points):
        print(f"* lock point: band {band} at {level:.4f} V delays {delay * 1e12:.2f} ps")
    pair = bracket(points, period)
    if not closed(pair):
        raise measure.MeasurementError(f"the lock point is bracketed by {(pair[1][0] - pair[0][0]) * 1e3:.1f} mV "
                                       f"after {LOCK_STEPS} steps, or by a run read on its first edge only, so "
                                       f"vreg there would be a guess")
    vctrl = crossing(pair, period)

    vreg = startup.operating_point(corner, vctrl, band, "lock_regulator")["vreg"]
    print(f"* lock point: band {band}, vctrl {vctrl:.4f} V, vreg {vreg:.4f} V")
    return vreg, band, vctrl


def step_limit(deck, max_step):
    """The deck with its transient's step limit set to max_step."""
    if len(TRAN.findall(deck)) != 1:
        raise SimulationError("the PFD deck must hold exactly one uic transient")
    return TRAN.sub(lambda match: match.group(1) + f"{max_step:.4e}" + match.group(3), deck)


def simulate(corner, name, params, max_step):
    deck = step_limit(plain_deck(DECK, corner, params=params, schematics=DRIVERS, parent="dll_line"), max_step)
    output = corner.folder / "pfd.txt"
    output.unlink(missing_ok=True)
    run(deck, corner.folder, name)
    kept = corner.folder / f"{name}.txt"
    os.replace(output, kept)
    return read_table(kept)


def fixed(corner, period, error, name, swing, max_step=STEP):
    params = {"fin": 1 / period, "err": error, "step": 0, "cycles": FIRST_OPEN_CYCLE + FIXED_SKIPPED + FIXED_CYCLES,
              "vline": swing}
    return compared(cycles(simulate(corner, name, params, max_step), corner.vdd, period), FIXED_SKIPPED,
                    FIXED_CYCLES)


def sweep(corner, period, swing):
    count = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1
    first = FIRST_OPEN_CYCLE + SKIPPED
    params = {"fin": 1 / period, "err": -SWEEP_SPAN - first * SWEEP_STEP, "step": SWEEP_STEP,
              "cycles": first + count, "vline": swing}
    return compared(cycles(simulate(corner, "pfd_sweep", params, STEP), corner.vdd, period))


def longer_side(found, target, vdd):
    """Peak of the longer pulse, as a share of vdd, in the swept cycle nearest the error target."""
    cycle = min(found, key=lambda item: abs(item["error"] - target))
    if abs(cycle["error"] - target) > SWEEP_STEP:
        raise measure.MeasurementError(f"no swept cycle within a step of {target * 1e12:g} ps")
    return (cycle["up_peak"] if target > 0 else cycle["dn_peak"]) / vdd


def mean_width(found, side):
    return float(np.mean([width(cycle[side]) for cycle in found]))


def main():
    corner = Corner()
    period = 1 / corner.param("fin_ghz", 4.0) / 1e9

    swing, _, _ = lock_swing(corner, period)
    print(f"vline_v = {swing:.4f}")

    zero = fixed(corner, period, 0.0, "pfd_zero", swing, ZERO_STEP)
    print(f"overlap_ps = {worst_overlap(zero) * 1e12:.3f}")
    offset = float(np.mean([width(cycle["up"]) - width(cycle["dn"]) for cycle in zero]))
    print(f"up_width_ps_0 = {mean_width(zero, 'up') * 1e12:.3f}")
    print(f"dn_width_ps_0 = {mean_width(zero, 'dn') * 1e12:.3f}")
    print(f"offset_ps = {offset * 1e12:.3f}")

    for label, error in (("p5", 5e-12), ("m5", -5e-12)):
        found = fixed(corner, period, error, f"pfd_{label}", swing)
        print(f"error_ps_{label} = {np.mean([cycle['error'] for cycle in found]) * 1e12:.3f}")
        print(f"up_width_ps_{label} = {mean_width(found, 'up') * 1e12:.3f}")
        print(f"dn_width_ps_{label} = {mean_width(found, 'dn') * 1e12:.3f}")
        longer = "up" if error > 0 else "dn"
        if any(cycle[longer][0] is None for cycle in found):
            raise measure.MeasurementError(f"the longer pulse ({longer.upper()}) did not reach vdd/2 at {label}")

    # dead zone: the error below which UP minus DN width no longer answers the error
    swept = sweep(corner, period, swing)
    errors = [cycle["error"] for cycle in swept]
    differences = [width(cycle["up"]) - width(cycle["dn"]) for cycle in swept]
    for error, difference in zip(errors, differences):
        print(f"* swept error {error * 1e12:+.3f} ps, UP - DN width {difference * 1e12:+.3f} ps")
    positive = dead_zone(errors, differences, offset, +1)
    negative = dead_zone(errors, differences, offset, -1)
    print(f"dead_zone_ps_late_fb = {positive * 1e12:.3f}")
    print(f"dead_zone_ps_early_fb = {negative * 1e12:.3f}")
    print(f"dead_zone_ps = {max(positive, negative) * 1e12:.3f}")
    print(f"* dead zone: the smallest error from which UP minus DN width, less its zero-error value, has the "
          f"error's sign and at least {ANSWER_SHARE:.0%} of its size, in {SWEEP_STEP * 1e12:g} ps steps")
    print(f"width_gain = {width_gain(errors, differences):.3f}")
    print(f"longer_swing_p2 = {longer_side(swept, 2e-12, corner.vdd):.3f}")
    print(f"longer_swing_m2 = {longer_side(swept, -2e-12, corner.vdd):.3f}")

    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main)
