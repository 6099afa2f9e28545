"""Waveform measurements shared by the benches."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("waveform is empty or its columns differ in length")
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def paired_delays(start, stop):
    """Delay from each start edge to the stop edge of the same input edge, paired by count.

    Both edge lists must begin with the same input edge, as they do after a line restart.
    """
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    count = min(start.size, stop.size)
    if count == 0:
        raise MeasurementError("no edges to pair")
    if stop.size > start.size:
        raise MeasurementError("more stop edges than start edges: an edge was missed or the line was not empty")
    delays = stop[:count] - start[:count]
    if np.any(delays <= 0):
        raise MeasurementError("a stop edge comes before its start edge")
    return delays


def lock_figures(delays, period, window=16, tolerance=5e-12, drift=0.5e-12):
    """Lock verdict and static phase error from the line delay of each cycle.

    Locked means the mean error of the last window is within tolerance and moved less than drift from the
    window before it.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 * window:
        raise MeasurementError(f"{delays.size} cycles measured, {2 * window} needed")
    last = delays[-window:].mean() - period
    before = delays[-2 * window:-window].mean() - period
    locked = abs(last) <= tolerance and abs(last - before) < drift
    return {"locked": int(locked), "static_error": abs(last), "error": last, "moved": abs(last - before)}


def settle_move(delays, cycles=8):
    """How far the line delay moves over the last `cycles` cycles: the largest less the smallest of them."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < cycles or cycles < 2:
        raise MeasurementError(f"{delays.size} cycles measured, {cycles} needed to judge settling")
    if not np.all(np.isfinite(delays[-cycles:])):
        raise MeasurementError("a delay of the last cycles is not a number")
    return float(np.ptp(delays[-cycles:]))


def mean_power(time, current, voltage, start, stop):
    """Mean of voltage times current over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 2:
        raise MeasurementError("power window holds no samples")
    window = time[inside]
    values = power[inside]
    return np.sum((values[1:] + values[:-1]) * np.diff(window)) / 2 / (window[-1] - window[0])


def worst(values, key=abs):
    """The entry of a {name: value} mapping that is worst by key, as (name, value)."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    name = max(values, key=lambda item: key(values[item]))
    return name, values[name]


def interpolate_crossing(x, y, target):
    """x at which the sampled curve y(x) reaches target, where y is monotonic over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(y)
    if target < y.min() or target > y.max():
        raise MeasurementError(f"target {target:g} lies outside {y.min():g} to {y.max():g}")
    if np.any(np.diff(y[np.argsort(x)]) == 0):
        raise MeasurementError("curve is flat between two points")
    return float(np.interp(target, y[order], x[order]))
