#!/usr/bin/env python3
"""Line bench: delay against the filter voltage in every band through the regulator, and the regulator's bandwidth
and phase margin under that running line."""

import sys
import tomllib

import numpy as np

import linechar
import measure
import pumpchar
import regulator
from spicerun import ROOT, Corner, SimulationError, child_cpu_seconds, side_by_side

# Every line run serves both the delay rows and the regulator's K and load, so it runs at the regulator's
# levels and is metered. The cycles and the settling edges stay as linechar has them, because band 3 at vlo
# at ss_hot still moves by 4 ps between its third and fifth edges.
MAX_STEP = linechar.RUNNING_STEP
HOLD = linechar.ONE_PERIOD_HOLD
CYCLES = 10
SETTLE = 4

# The offset rows take the regulator offset row's limit off each end of the window, referred to vctrl.
CONFIG = ROOT / "signoff/capvane.toml"
OFFSET_ROW = "regulator_offset"


def overlap_pct(fast, slow):
    """Overlap of two adjacent bands as a share of the narrower one; each band is (shortest, longest)."""
    if fast[0] >= fast[1] or slow[0] >= slow[1]:
        raise measure.MeasurementError("a band's delay does not fall as vctrl rises")
    overlap = fast[1] - slow[0]
    return overlap / min(fast[1] - fast[0], slow[1] - slow[0]) * 100


def point_index(count):
    """Where vlo, vmid and vhi sit in a sweep of count rising levels."""
    return {"vlo": 0, "vmid": count // 2, "vhi": count - 1}


def spec_rows(path):
    """Every [[spec]] row of a sign-off configuration and of the files it includes."""
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasurementError(f"{path.name} is unreadable: {error}") from error
    rows = list(config.get("spec", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name)
    return rows


def offset_limit(rows, name=OFFSET_ROW):
    """The upper limit of row `name` in volts; the row must be given in mV."""
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} rows named {name}")
    limit = found[0].get("max")
    if found[0].get("unit") != "mV" or isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 < limit < 1e3:
        raise measure.MeasurementError(f"row {name} has no upper limit in mV")
    return limit * 1e-3


def regulator_gain(levels, vregs, end):
    """d vreg / d vctrl of one band over the sweep's outermost interval at `end` (vlo or vhi)."""
    levels = np.asarray(levels, dtype=float)
    vregs = np.asarray(vregs, dtype=float)
    if levels.size < 2 or levels.shape != vregs.shape or np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("the gain needs at least two rising levels, each with a vreg")
    low, high = {"vlo": (0, 1), "vhi": (-2, -1)}[end]
    gain = (vregs[high] - vregs[low]) / (levels[high] - levels[low])
    if not np.isfinite(gain) or gain <= 0:
        raise measure.MeasurementError(f"vreg does not rise with vctrl at {end}")
    return float(gain)


def allowance(limit, gain):
    """The vctrl that moves vreg by `limit` through the regulator's `gain`."""
    if not np.isfinite(limit) or limit <= 0 or not np.isfinite(gain) or gain <= 0:
        raise measure.MeasurementError(f"no allowance from a limit of {limit} V and a gain of {gain}")
    return limit / gain


def line_runs(corner, points, prefix):
    """{(band, vctrl): regulator.line_point()} of one metered line run at each point."""
    jobs = [(corner, band, vctrl, f"{prefix}_b{band}_v{vctrl * 1000:.0f}", CYCLES, SETTLE, MAX_STEP, HOLD)
            for band, vctrl in points]
    return dict(zip(points, side_by_side(lambda job: regulator.line_point(*job), jobs)))


def main():
    corner = Corner()
    window = linechar.window_levels(corner, "line_levels")
    for name, value in window.items():
        print(f"level_v_{name} = {value:.4f}")
    levels = regulator.line_levels(window)

    points = [(band, level) for band in range(4) for level in levels]
    runs = line_runs(corner, points, "line")
    curves = {band: [] for band in range(4)}
    lost = 0
    for band, level in points:
        delay, vreg = runs[band, level]["delay"], runs[band, level]["vreg"]
        curves[band].append(delay)
        tag = f"b{band}_v{level * 1000:.0f}"
        print(f"vreg_v_{tag} = {vreg:.4f}")
        if np.isfinite(delay):
            print(f"delay_ps_{tag} = {delay * 1e12:.2f}")
        else:
            lost += 1
            print(f"* band {band} at vctrl {level:.4f} V: the line lost edges, no delay")
    print(f"lost_points = {lost}")

    # offset allowance at each end
    # The allowance is the regulator offset limit over the gain of the band that the row reads, measured under
    # the running line over the 20 mV next to the window end. vreg_shift_mv is what the allowance moves vreg by.
    limit = offset_limit(spec_rows(CONFIG))
    vregs = {band: [runs[band, level]["vreg"] for level in levels] for band in range(4)}
    offset_ends = {"vhi": (0, -1), "vlo": (3, 1)}
    shifted = []
    for end, (band, sign) in offset_ends.items():
        gain = regulator_gain(levels, vregs[band], end)
        step = allowance(limit, gain)
        print(f"regulator_gain_b{band}_{end} = {gain:.4f}")
        print(f"allowance_mv_{end} = {step * 1e3:.2f}")
        shifted.append((band, window[end] + sign * step))
    offsets = line_runs(corner, shifted, "line_offset")
    names = {"vhi": "delay_min_offset_ps", "vlo": "delay_max_offset_ps"}
    for end, (band, level) in zip(offset_ends, shifted):
        delay, vreg = offsets[band, level]["delay"], offsets[band, level]["vreg"]
        index = point_index(len(levels))[end]
        print(f"level_v_offset_{end} = {level:.4f}")
        print(f"vreg_v_offset_{end} = {vreg:.4f}")
        print(f"vreg_shift_mv_{end} = {abs(vreg - vregs[band][index]) * 1e3:.2f}")
        if np.isfinite(delay):
            print(f"{names[end]} = {delay * 1e12:.2f}")
        else:
            print(f"* band {band} at vctrl {level:.4f} V: the line lost edges, no {names[end]}")

    valid = {band: [delay for delay in curve if np.isfinite(delay)] for band, curve in curves.items()}
    every = [delay for curve in valid.values() for delay in curve]
    if every:
        print(f"delay_min_ps = {min(every) * 1e12:.2f}")
        print(f"delay_max_ps = {max(every) * 1e12:.2f}")
    if np.isfinite(curves[0][-1]):
        print(f"delay_floor_ps = {curves[0][-1] * 1e12:.2f}")
    else:
        print("* delay floor not measured: band 0 lost edges at vhi")

    # A band needs two running points for a span; without them the overlap is not printed and the row fails.
    if all(len(valid[band]) >= 2 for band in range(4)):
        spans = {band: (min(valid[band]), max(valid[band])) for band in range(4)}
        overlaps = [overlap_pct(spans[band], spans[band + 1]) for band in range(3)]
        print(f"band_overlap_pct = {min(overlaps):.2f}")
    else:
        print("* band overlap not measured: a band runs at fewer than two points")

    # regulator under the running line
    # beta takes the filter's measured capacitance at each level, which holds for a gate capacitor too.
    ends = {point: window[point] for point in pumpchar.POINTS}
    cap = pumpchar.filter_capacitance(corner, range(4), "line_filter", levels=ends)
    regulator.report(corner, window, runs, cap)


if __name__ == "__main__":
    before = child_cpu_seconds()
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
    finally:
        print(f"cpu_s = {child_cpu_seconds() - before:.1f}")
