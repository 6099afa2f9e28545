#!/usr/bin/env python3
"""Pump bench: up and down currents across the window in every band, and their worst mismatch."""

import sys

import linechar
import measure
import pumpchar
from spicerun import Corner, SimulationError, child_cpu_seconds


def mismatch_pct(i_up, i_dn):
    if i_up <= 0 or i_dn <= 0:
        raise measure.MeasurementError(f"pump current has the wrong sign: up {i_up:.3e} A, down {i_dn:.3e} A")
    return abs(i_up - i_dn) / ((i_up + i_dn) / 2) * 100


def main():
    corner = Corner()
    window = linechar.window_levels(corner, "pump_levels")
    levels = {point: window[point] for point in pumpchar.POINTS}
    for point, level in levels.items():
        print(f"level_v_{point} = {level:.4f}")
    table = pumpchar.currents(corner, range(4), levels=levels)
    mismatch = {}
    for band, points in table.items():
        for point, (i_up, i_dn) in points.items():
            print(f"i_up_ua_b{band}_{point} = {i_up * 1e6:.3f}")
            print(f"i_dn_ua_b{band}_{point} = {i_dn * 1e6:.3f}")
            mismatch[f"b{band}_{point}"] = mismatch_pct(i_up, i_dn)
            print(f"mismatch_pct_b{band}_{point} = {mismatch[f'b{band}_{point}']:.3f}")
    name, value = measure.worst(mismatch)
    print(f"mismatch_pct = {value:.3f}")
    print(f"* worst mismatch at {name}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
