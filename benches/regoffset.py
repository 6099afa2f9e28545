#!/usr/bin/env python3
"""Regulator offset: vreg at the nominal lock's vctrl over the spacing bench's mismatch seeds, in DC."""

import numpy as np

import measure
import spacing
from spicerun import Corner, child_cpu_seconds, run_bench


def worst_offset(nominal, levels):
    """(largest |vreg - nominal| in volts, its seed) over {seed: vreg}; any missing or garbled level fails."""
    if not np.isfinite(nominal):
        raise measure.MeasurementError("the regulator without mismatch has no vreg")
    if not levels:
        raise measure.MeasurementError("no seed has a regulator operating point")
    bad = [seed for seed, level in levels.items() if level is None or not np.isfinite(level)]
    if bad:
        raise measure.MeasurementError("seeds without a vreg: " + ", ".join(str(seed) for seed in bad))
    seed = max(levels, key=lambda key: abs(levels[key] - nominal))
    return abs(levels[seed] - nominal), seed


def main():
    corner = Corner()
    before = child_cpu_seconds()
    sigma = corner.param("vt_sigma")

    # The nominal lock comes from the spacing bench's own short line runs, so both benches judge the same point.
    band, vctrl, _, _ = spacing.operating_point(corner)
    circuits = spacing.Circuits(corner)
    nominal = spacing.regulator_point(corner, circuits, {}, band, vctrl, "nominal")["vreg"]

    levels = {}
    for seed in spacing.SEEDS:
        shifts = circuits.offsets(sigma, seed)
        levels[seed] = spacing.regulator_point(corner, circuits, shifts, band, vctrl, f"seed{seed}")["vreg"]
        print(f"offset_mv_s{seed} = {(levels[seed] - nominal) * 1e3:.2f}")

    worst, seed = worst_offset(nominal, levels)
    spread = np.array(list(levels.values())) - nominal
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"vreg_v = {nominal:.4f}")
    print(f"worst_mv = {worst * 1e3:.2f}")
    print(f"worst_seed = {seed}")
    print(f"sigma_mv = {np.std(spread, ddof=1) * 1e3:.2f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
