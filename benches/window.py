#!/usr/bin/env python3
"""Window bench: dll_vwin's trip points against vlo and vhi from dll_bias, and its kick into the filter."""

import numpy as np

import measure
from spicerun import ROOT, Corner, child_cpu_seconds, plain_deck, read_table, run, run_bench

DC_DECK = ROOT / "benches/window_dc.sp"
KICK_DECK = ROOT / "benches/window_kick.sp"

# The kick run ramps the filter from MARGIN below vlo to MARGIN above vhi and back.
# Lines fitted over FIT on either side of each trip, GUARD away from it, give the step that the trip left on
# the filter.
MARGIN = 0.08
FIT = 20e-9
GUARD = 3e-9


def dc_deck(corner):
    return plain_deck(DC_DECK, corner)


def kick_deck(corner, start, peak):
    """The filter charged up from start to peak and down again by a constant current."""
    return plain_deck(KICK_DECK, corner, {"vstart": f"{start:.6f}", "vpeak": f"{peak:.6f}"})


def trip(sweep, output, vdd, rising):
    """The one input level at which output crosses vdd/2, rising or falling with the input.

    The output must start and end at the opposite rails and cross exactly once.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size < 3 or sweep.shape != output.shape:
        raise measure.MeasurementError("the sweep is empty or its columns differ in length")
    first, last = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    if (output[0] > first) == rising or (output[-1] > last) != rising:
        raise measure.MeasurementError(f"output runs from {output[0]:.3f} to {output[-1]:.3f} V, not rail to rail "
                                       f"the {'rising' if rising else 'falling'} way")
    edges = measure.crossings(sweep, output, vdd / 2, "rise" if rising else "fall")
    back = measure.crossings(sweep, output, vdd / 2, "fall" if rising else "rise")
    if edges.size != 1 or back.size != 0:
        raise measure.MeasurementError(f"output crosses mid-rail {edges.size + back.size} times")
    return float(edges[0])


def kicks(time, vctrl, trips, fit=FIT, guard=GUARD):
    """Step in vctrl at each trip time, from straight lines fitted on either side of it."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.size < 10 or time.shape != vctrl.shape:
        raise measure.MeasurementError("the filter waveform is empty or its columns differ in length")
    steps = []
    for moment in trips:
        sides = []
        for low, high in ((moment - guard - fit, moment - guard), (moment + guard, moment + guard + fit)):
            inside = (time >= low) & (time <= high)
            if low < time[0] or high > time[-1] or inside.sum() < 5:
                raise measure.MeasurementError(f"too few points to fit beside the trip at {moment * 1e9:.2f} ns")
            slope, offset = np.polyfit(time[inside] - moment, vctrl[inside], 1)
            sides.append(offset)
        steps.append(sides[1] - sides[0])
    return steps


def ramp_trips(time, output, vdd):
    """Times at which an output crosses mid-rail on the way up and on the way down, one of each."""
    rises = measure.crossings(time, output, vdd / 2, "rise")
    falls = measure.crossings(time, output, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1:
        raise measure.MeasurementError(f"{rises.size} rising and {falls.size} falling crossings, one of each expected")
    return sorted([float(rises[0]), float(falls[0])])


def offset_mv(trip_level, reference):
    return abs(trip_level - reference) * 1e3


def worst_kick(steps):
    """Largest kick magnitude of a {name: kick} mapping, as (name, magnitude)."""
    name, value = measure.worst(steps)
    return name, abs(value)


def main():
    corner = Corner()
    before = child_cpu_seconds()

    # trip points
    output = corner.folder / "window_dc.txt"
    output.unlink(missing_ok=True)
    run(dc_deck(corner), corner.folder, "window_dc")
    table = read_table(output)
    sweep = table.get("v-sweep", table.get("v(v-sweep)"))
    if sweep is None:
        raise KeyError("the sweep column is missing from the window table")
    trip_low = trip(sweep, table["v(vc_low)"], corner.vdd, rising=False)
    trip_high = trip(sweep, table["v(vc_high)"], corner.vdd, rising=True)
    vlo = float(np.interp(trip_low, sweep, table["v(vlo)"]))
    vhi = float(np.interp(trip_high, sweep, table["v(vhi)"]))
    print(f"trip_low_v = {trip_low:.5f}")
    print(f"trip_high_v = {trip_high:.5f}")
    print(f"vlo_v = {vlo:.5f}")
    print(f"vhi_v = {vhi:.5f}")
    print(f"offset_mv = {offset_mv(trip_low, vlo):.3f}")
    print(f"offset_mv = {offset_mv(trip_high, vhi):.3f}")
    print(f"supply_ua = {-table['i(vwin)'].min() * 1e6:.3f}")
    inside = (sweep >= vlo) & (sweep <= vhi)
    print(f"input_pa = {np.abs(table['i(vctrl)'][inside]).max() * 1e12:.2f}")

    # kick into the filter
    output = corner.folder / "window_kick.txt"
    output.unlink(missing_ok=True)
    run(kick_deck(corner, vlo - MARGIN, vhi + MARGIN), corner.folder, "window_kick")
    table = read_table(output)
    worst = {}
    for name in ("vc_low", "vc_high"):
        moments = ramp_trips(table["time"], table[f"v({name})"], corner.vdd)
        for direction, step in zip(("up", "down"), kicks(table["time"], table["v(vctrl)"], moments)):
            worst[f"{name}_{direction}"] = step * 1e6
            print(f"kick_uv_{name}_{direction} = {step * 1e6:.2f}")
    _, value = worst_kick(worst)
    print(f"kick_uv = {value:.2f}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
