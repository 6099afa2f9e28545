#!/usr/bin/env python3
"""Edge pairing after a line restart: the first corrections from a line far too fast and far too slow."""

import numpy as np

import linechar
import macro
import macrocut
import measure
import startup
from spicerun import (ROOT, Corner, SimulationError, child_cpu_seconds, merged_parallel, read_table, run, run_bench,
                      transient)

# The fast start is the fastest point of the fastest band, well above the pump window. Its first delay is
# 0.63, 0.84 and 0.51 T at tt, ss_hot and ff_cold, and it must lie at least 0.1 T (25 ps at 4 GHz) short of a
# period, more than twice the PFD's allowed overlap.
FAST = (0, 0.65)
FAST_MOST = 0.9

# Slow start candidates (band, vctrl) with their line delay as a multiple of the fast start's first delay,
# from the line runs of this bench at tt (schematic, 078af6e, in the note "Benches: restart points of the
# pairing bench"). That multiple moves by a few percent from corner to corner, so the candidate predicted
# nearest SLOW_AIM is run first. Its own first delay must lie
# inside SLOW_RANGE, at least 0.25 T beyond a period and at least 0.4 T short of two, where the first pair
# would no longer be reference edge n+1 with tap 8 edge n. Otherwise the candidate nearest the aim is tried
# next, its prediction scaled by the miss.
SLOW = {(2, 0.2): 2.615, (2, 0.26): 2.161, (2, 0.32): 1.851, (3, 0.32): 2.114, (3, 0.38): 1.859, (3, 0.45): 1.655}
SLOW_AIM = 1.4
SLOW_RANGE = (1.25, 1.6)
CYCLES_AFTER = 2

# 80 steps of the 4 GHz cycle, as the line bench takes for its whole line runs
MAX_STEP = linechar.RUNNING_STEP

# Blocks that neither carry the restart's edges nor move the filter, left out with their input loads kept. The
# false-lock detector stays, because it holds fu low with force-up off.
CUT = ["xdiv", "xel", "xwin", "xint", "xout"]


def direction(corner, period, band, vctrl, name):
    """Delays of the first cycles and the filter's move over two cycles after the first pair."""
    release = period * round(linechar.SETTLE / period)
    # The first tap 0 edge comes 0.85 to 1.1 T after the release at tt, ss_hot and ff_cold, so the filter is
    # read by 4.1 T and the run ends at 4.5 T. filter_move fails a run that ends before its read.
    stop = release + (CYCLES_AFTER + 2.5) * period
    saves = ["v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.vreg)", "v(xdut.vctrl)"]
    cut = macrocut.cut_macro(CUT, macro_text=merged_parallel((ROOT / "cells/capvane.sp").read_text()),
                             cells_text=merged_parallel(macrocut.our_cells()))
    text = "\n".join([
        macro.preamble(corner, "* restart pairing", cut),
        macro.drivers(period, macro.band_levels(band) | {"psel0": 1}, rising={"line_en": release, "pfd_en": release}),
        f".ic v(xdut.vctrl)={vctrl:.6f}",
        startup.initial_conditions(startup.operating_point(corner, vctrl, band, "core_op"), lambda node: "xdut." + node),
        transient(saves, period / 100, stop, MAX_STEP, f"{name}.txt"),
    ])
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(text, corner.folder, name)
    table = read_table(output)
    time = table["time"]
    level = table["v(xdut.vreg)"] / 2
    start = measure.crossings(time, table["v(xdut.xline.tap0p)"] - level, 0, "rise")
    stop_edges = measure.crossings(time, table["v(xdut.xline.tap8p)"] - level, 0, "rise")
    start = start[start > release]
    if start.size == 0:
        raise measure.MeasurementError(f"{name}: tap 0 never rose after the restart")
    delays = measure.paired_delays(start, stop_edges[stop_edges > release])

    return delays, filter_move(time, table["v(xdut.vctrl)"], start[0], period)


def filter_move(time, vctrl, first_edge, period, cycles=CYCLES_AFTER):
    """Move of vctrl from the first tap 0 edge to `cycles` periods after the first pair."""
    # The first pair is reference edge n+1 against tap 8 of edge n, so the pump acts from one period after
    # the first tap 0 edge.
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    read = first_edge + (1 + cycles) * period
    if time.size < 2 or vctrl.shape != time.shape or not time[0] <= first_edge < read <= time[-1]:
        raise measure.MeasurementError("the run does not cover the filter's move")
    if not np.all(np.isfinite(vctrl)):
        raise measure.MeasurementError("vctrl holds a value that is not a number")
    return float(np.interp(read, time, vctrl) - np.interp(first_edge, time, vctrl))


def wrong_way(moved, expected):
    """True when the filter moved against the expected sign, or not at all."""
    if expected not in (-1, 1):
        raise ValueError("expected sign must be -1 or +1")
    return not moved * expected > 0


def fast_start(restart, point=FAST, most=FAST_MOST):
    """The fast start's restart, failed where its first delay is not at most `most` periods."""
    ratios, moved = restart(point)
    first = float(ratios[0])
    if not np.isfinite(first) or not 0 < first <= most:
        raise measure.MeasurementError(f"fast start at {point}: first delay {first!r} periods, not up to {most:g}")
    return ratios, moved


def slow_start(restart, fast_ratio, candidates=SLOW, aim=SLOW_AIM, allowed=SLOW_RANGE):
    """The slow start's point and its restart, the first candidate whose first delay lies inside allowed.

    restart maps a (band, vctrl) point to (delays in periods, filter move). A candidate's first delay is
    predicted as its multiple of fast_ratio, scaled by how far the last run missed its own prediction.
    """
    if not np.isfinite(fast_ratio) or fast_ratio <= 0:
        raise measure.MeasurementError(f"fast start ratio {fast_ratio!r} cannot scale the slow candidates")
    left = dict(candidates)
    scale = fast_ratio
    tried = []
    while left:
        point = min(left, key=lambda item: abs(left[item] * scale - aim))
        predicted = left.pop(point) * scale
        ratios, moved = restart(point)
        first = float(ratios[0])
        if not np.isfinite(first) or first <= 0:
            raise measure.MeasurementError(f"slow start at {point}: first delay {first!r} periods")
        if allowed[0] <= first <= allowed[1]:
            return point, ratios, moved
        tried.append(f"{point}: {first:.3f} T")
        scale *= first / predicted
    raise measure.MeasurementError(f"no slow start within {allowed[0]:g} to {allowed[1]:g} T ({', '.join(tried)})")


def main():
    corner = Corner()
    period = 1 / corner.param("fin_ghz", 4.0) / 1e9

    def restart(name):
        def one(point):
            band, vctrl = point
            delays, moved = direction(corner, period, band, vctrl, f"pairing_{name}_b{band}_v{vctrl:.3f}")
            return delays / period, moved
        return one

    fast, fast_moved = fast_start(restart("fast"))
    _, slow, slow_moved = slow_start(restart("slow"), float(fast[0]))

    wrong = 0
    for name, ratios, moved, sign in (("fast", fast, fast_moved, -1), ("slow", slow, slow_moved, +1)):
        print(f"start_ratio_{name} = {ratios[0]:.3f}")
        print(f"vctrl_move_mv_{name} = {moved * 1e3:.3f}")
        wrong += wrong_way(moved, sign)
    print(f"wrong_direction = {wrong}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main)
