#!/usr/bin/env python3
"""Edge pairing after a line restart: the first corrections from a line far too fast and far too slow."""

import numpy as np

import linechar
import macro
import measure
import startup
from spicerun import Corner, SimulationError, child_cpu_seconds, read_table, run, run_bench, transient

# Each start: line delay wanted in periods, the candidate (band, vctrl) points, and the sign that the filter
# must move in. The nearest running point is taken, and its start ratio is printed.
STARTS = {
    "fast": (0.6, [(0, 0.45), (0, 0.55), (0, 0.65)], -1),
    "slow": (1.4, [(2, 0.2), (2, 0.26), (2, 0.32), (3, 0.32), (3, 0.38), (3, 0.45)], +1),
}
CYCLES_AFTER = 2


def start_point(corner, period, ratio, points, name):
    """The (band, vctrl) point whose line delay lies nearest ratio periods, of those where the line runs."""
    delays = [delay for delay, _ in linechar.characterise(corner, period, points, name)]
    found = [(point, delay) for point, delay in zip(points, delays) if np.isfinite(delay)]
    if not found:
        raise measure.MeasurementError(f"{name}: the line runs at none of {points}")
    return min(found, key=lambda item: abs(item[1] - ratio * period))[0]


def direction(corner, period, band, vctrl, name):
    """Delays of the first cycles and the filter's move over two cycles after the first pair."""
    release = period * round(linechar.SETTLE / period)
    stop = release + (CYCLES_AFTER + 3) * period
    saves = ["v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.vreg)", "v(xdut.vctrl)"]
    text = "\n".join([
        macro.preamble(corner, "* restart pairing"),
        macro.drivers(period, macro.band_levels(band) | {"psel0": 1}, rising={"line_en": release, "pfd_en": release}),
        f".ic v(xdut.vctrl)={vctrl:.6f}",
        startup.initial_conditions(startup.operating_point(corner, vctrl, band, "core_op"), lambda node: "xdut." + node),
        transient(saves, period / 100, stop, linechar.MAX_STEP, f"{name}.txt"),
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

    # The first pair is reference edge n+1 against tap 8 of edge n, so the pump acts from one period after
    # the first tap 0 edge.
    first = start[0] + period
    vctrl_trace = table["v(xdut.vctrl)"]
    before = np.interp(start[0], time, vctrl_trace)
    after = np.interp(first + CYCLES_AFTER * period, time, vctrl_trace)
    return delays, after - before


def wrong_way(moved, expected):
    """True when the filter moved against the expected sign, or not at all."""
    if expected not in (-1, 1):
        raise ValueError("expected sign must be -1 or +1")
    return not moved * expected > 0


def main():
    corner = Corner()
    period = 1 / corner.param("fin_ghz", 4.0) / 1e9
    wrong = 0
    for name, (ratio, points, sign) in STARTS.items():
        band, vctrl = start_point(corner, period, ratio, points, f"pairing_{name}_curve")
        delays, moved = direction(corner, period, band, vctrl, f"pairing_{name}")
        print(f"start_ratio_{name} = {delays[0] / period:.3f}")
        print(f"vctrl_move_mv_{name} = {moved * 1e3:.3f}")
        wrong += wrong_way(moved, sign)
    print(f"wrong_direction = {wrong}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main)
