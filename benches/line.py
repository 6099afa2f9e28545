#!/usr/bin/env python3
"""Line bench: delay against the filter voltage in every band through the regulator, and K times I_CP."""

import sys

import numpy as np

import linechar
import measure
import pumpchar
from spicerun import Corner, SimulationError

LEVELS = np.linspace(linechar.VLO, linechar.VHI, 5)
FILTER_CAP = 150e-15

# The line bench runs at 4 GHz only, where a 2.5 ps step has not collapsed, and 1 ps would take it past
# 30 minutes a corner.
MAX_STEP = 2.5e-12


def overlap_pct(fast, slow):
    """Overlap of two adjacent bands as a share of the narrower one; each band is (shortest, longest)."""
    if fast[0] >= fast[1] or slow[0] >= slow[1]:
        raise measure.MeasurementError("a band's delay does not fall as vctrl rises")
    overlap = fast[1] - slow[0]
    return overlap / min(fast[1] - fast[0], slow[1] - slow[0]) * 100


def slopes(levels, delays):
    """K = -d(delay)/d(vctrl) at vlo, vmid and vhi, from the sampled curve."""
    gradient = -np.gradient(np.asarray(delays), np.asarray(levels))
    return {"vlo": gradient[0], "vmid": gradient[len(levels) // 2], "vhi": gradient[-1]}


def main():
    corner = Corner()
    period = 1 / 4e9
    curves = {}
    lost = 0
    for band in range(4):
        result = linechar.characterise(corner, period, [(band, level) for level in LEVELS], f"line_band{band}",
                                          max_step=MAX_STEP)
        curves[band] = [delay for delay, _ in result]
        for level, (delay, vreg) in zip(LEVELS, result):
            tag = f"b{band}_v{level * 1000:.0f}"
            print(f"vreg_v_{tag} = {vreg:.4f}")
            if np.isfinite(delay):
                print(f"delay_ps_{tag} = {delay * 1e12:.2f}")
            else:
                lost += 1
                print(f"* band {band} at vctrl {level:.3f} V: the line lost edges, no delay")
    print(f"lost_points = {lost}")

    valid = {band: [delay for delay in curve if np.isfinite(delay)] for band, curve in curves.items()}
    every = [delay for curve in valid.values() for delay in curve]
    if every:
        print(f"delay_min_ps = {min(every) * 1e12:.2f}")
        print(f"delay_max_ps = {max(every) * 1e12:.2f}")
    if np.isfinite(curves[0][-1]):
        print(f"delay_floor_ps = {curves[0][-1] * 1e12:.2f}")
    # A band needs two running points for a span; without them the overlap is not printed and the row fails.
    if all(len(valid[band]) >= 2 for band in range(4)):
        spans = {band: (min(valid[band]), max(valid[band])) for band in range(4)}
        overlaps = [overlap_pct(spans[band], spans[band + 1]) for band in range(3)]
        print(f"band_overlap_pct = {min(overlaps):.2f}")
    else:
        print("* band overlap not measured: a band runs at fewer than two points")

    pump = pumpchar.currents(corner, range(4), "line_pump")
    for band in range(4):
        if not all(np.isfinite(curves[band])):
            print(f"* band {band}: K and K*I_CP need the whole curve, not measured")
            continue
        gain = slopes(LEVELS, curves[band])
        for point in ("vlo", "vmid", "vhi"):
            i_cp = sum(pump[band][point]) / 2
            product = gain[point] * i_cp
            print(f"k_ps_per_v_b{band}_{point} = {gain[point] * 1e12:.1f}")
            print(f"kicp_ff_b{band}_{point} = {product * 1e15:.2f}")
            print(f"beta_b{band}_{point} = {product / (FILTER_CAP * corner.param('cap_scale')):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
