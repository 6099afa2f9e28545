#!/usr/bin/env python3
"""Line bench: delay against the filter voltage in every band through the regulator, and K times I_CP."""

import sys
import tomllib

import numpy as np

import linechar
import measure
import pumpchar
from spicerun import ROOT, Corner, SimulationError, child_cpu_seconds

# At ff_cold one run of twenty collapsed at the clock driver with linechar.RUNNING_STEP and was repeated at
# 1 ps. The cycles and the edges left out stay as linechar has them, because band 3 at vlo at ss_hot still
# moves by 4 ps between its third and fifth edges.
MAX_STEP = linechar.RUNNING_STEP
HOLD = linechar.ONE_PERIOD_HOLD

# The offset rows take the regulator offset row's limit off each end of the window, referred to vctrl.
CONFIG = ROOT / "signoff/capvane.toml"
OFFSET_ROW = "regulator_offset"


def sweep_levels(window):
    """vlo, vmid and vhi from dll_bias, with a point halfway between each pair."""
    low, middle, high = window["vlo"], window["vmid"], window["vhi"]
    return np.array([low, (low + middle) / 2, middle, (middle + high) / 2, high])


def overlap_pct(fast, slow):
    """Overlap of two adjacent bands as a share of the narrower one; each band is (shortest, longest)."""
    if fast[0] >= fast[1] or slow[0] >= slow[1]:
        raise measure.MeasurementError("a band's delay does not fall as vctrl rises")
    overlap = fast[1] - slow[0]
    return overlap / min(fast[1] - fast[0], slow[1] - slow[0]) * 100


def point_index(count):
    """Where vlo, vmid and vhi sit in a sweep of count rising levels."""
    return {"vlo": 0, "vmid": count // 2, "vhi": count - 1}


def slopes(levels, delays):
    """K = -d(delay)/d(vctrl) at vlo, vmid and vhi, from the sampled curve.

    K is NaN where the line lost edges at that level, or where no neighbouring level runs. With one running
    neighbour the difference is one-sided.
    """
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.size < 3 or levels.shape != delays.shape or np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("K needs at least three rising levels, each with a delay")

    def at(index):
        if not np.isfinite(delays[index]):
            return float("nan")
        near = [other for other in (index - 1, index + 1) if 0 <= other < levels.size and np.isfinite(delays[other])]
        if not near:
            return float("nan")
        low, high = min(near + [index]), max(near + [index])
        return -(delays[high] - delays[low]) / (levels[high] - levels[low])

    return {point: at(index) for point, index in point_index(levels.size).items()}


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


def main():
    corner = Corner()
    period = 1 / 4e9
    window = linechar.window_levels(corner, "line_levels")
    for name, value in window.items():
        print(f"level_v_{name} = {value:.4f}")
    levels = sweep_levels(window)

    points = [(band, level) for band in range(4) for level in levels]
    result = linechar.characterise(corner, period, points, "line", max_step=MAX_STEP, hold=HOLD)
    curves = {band: [] for band in range(4)}
    lost = 0
    for (band, level), (delay, vreg) in zip(points, result):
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
    # the running line over the sweep's outermost interval. vreg_shift_mv is what the allowance moves vreg by.
    limit = offset_limit(spec_rows(CONFIG))
    vregs = {band: [vreg for (point_band, _), (_, vreg) in zip(points, result) if point_band == band] for band in range(4)}
    offset_ends = {"vhi": (0, -1), "vlo": (3, 1)}
    shifted = []
    for end, (band, sign) in offset_ends.items():
        gain = regulator_gain(levels, vregs[band], end)
        step = allowance(limit, gain)
        print(f"regulator_gain_b{band}_{end} = {gain:.4f}")
        print(f"allowance_mv_{end} = {step * 1e3:.2f}")
        shifted.append((band, window[end] + sign * step))
    offsets = linechar.characterise(corner, period, shifted, "line_offset", max_step=MAX_STEP, hold=HOLD)
    names = {"vhi": "delay_min_offset_ps", "vlo": "delay_max_offset_ps"}
    for end, (band, level), (delay, vreg) in zip(offset_ends, shifted, offsets):
        index = point_index(levels.size)[end]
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

    ends = {point: window[point] for point in pumpchar.POINTS}
    pump = pumpchar.currents(corner, range(4), "line_pump", levels=ends)

    # beta takes the filter's measured capacitance at each level, which holds for a gate capacitor too.
    cap = pumpchar.filter_capacitance(corner, range(4), "line_filter", levels=ends)
    for point in pumpchar.POINTS:
        print(f"filter_ff_{point} = {cap[0][point] * 1e15:.2f}")
    for band in range(4):
        gain = slopes(levels, curves[band])
        for point, index in point_index(levels.size).items():
            if not np.isfinite(gain[point]):
                reason = "the line lost edges there" if not np.isfinite(curves[band][index]) else "no level beside it runs"
                print(f"* band {band} at {point}: beta not measured, {reason}")
                continue
            i_cp = sum(pump[band][point]) / 2
            product = gain[point] * i_cp
            print(f"k_ps_per_v_b{band}_{point} = {gain[point] * 1e12:.1f}")
            print(f"kicp_ff_b{band}_{point} = {product * 1e15:.2f}")
            print(f"beta_b{band}_{point} = {product / cap[band][point]:.4f}")


if __name__ == "__main__":
    before = child_cpu_seconds()
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
    finally:
        print(f"cpu_s = {child_cpu_seconds() - before:.1f}")
