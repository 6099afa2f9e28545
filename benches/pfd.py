#!/usr/bin/env python3
"""PFD bench: reset overlap, pulse widths and dead zone of dll_pfd behind the detector restorers."""

import os

import numpy as np

import measure
from spicerun import ROOT, Corner, child_cpu_seconds, plain_deck, read_table, run, run_bench

DECK = ROOT / "benches/pfd.sp"
DRIVERS = ["BUFx2_ASAP7_75t_R"]

# Cycles skipped after the reference opens: the first pair may start from a DN that fired alone.
SKIPPED = 1
FIXED_CYCLES = 6

# The sweep moves fb by SWEEP_STEP a cycle from -SWEEP_SPAN to +SWEEP_SPAN.
SWEEP_SPAN = 3e-12
SWEEP_STEP = 0.25e-12

# The PFD answers an error when UP minus DN width, less its value at zero error, has the error's sign and at
# least this share of its size. A larger gain counts as an answer, and the bench prints the gain on its own.
ANSWER_SHARE = 0.5

# An open cycle is counted from the first reference edge after refen rises while ref is high.
FIRST_OPEN_CYCLE = 2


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


def compared(found, skipped=SKIPPED):
    """The cycles in which the PFD compared both inputs, less the first `skipped` of them."""
    opened = [index for index, cycle in enumerate(found) if cycle["up"][0] is not None]
    if not opened:
        raise measure.MeasurementError("UP never reached vdd/2: the reference input never opened")
    kept = found[opened[0] + skipped:]
    if not kept:
        raise measure.MeasurementError("no compared cycle is left after the first")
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


def simulate(corner, name, params):
    deck = plain_deck(DECK, corner, params=params, schematics=DRIVERS)
    output = corner.folder / "pfd.txt"
    output.unlink(missing_ok=True)
    run(deck, corner.folder, name)
    kept = corner.folder / f"{name}.txt"
    os.replace(output, kept)
    return read_table(kept)


def fixed(corner, period, error, name):
    params = {"fin": 1 / period, "err": error, "step": 0, "cycles": FIRST_OPEN_CYCLE + SKIPPED + FIXED_CYCLES}
    return compared(cycles(simulate(corner, name, params), corner.vdd, period))


def sweep(corner, period):
    count = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1
    first = FIRST_OPEN_CYCLE + SKIPPED
    params = {"fin": 1 / period, "err": -SWEEP_SPAN - first * SWEEP_STEP, "step": SWEEP_STEP,
              "cycles": first + count}
    return compared(cycles(simulate(corner, "pfd_sweep", params), corner.vdd, period))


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

    zero = fixed(corner, period, 0.0, "pfd_zero")
    print(f"overlap_ps = {worst_overlap(zero) * 1e12:.3f}")
    offset = float(np.mean([width(cycle["up"]) - width(cycle["dn"]) for cycle in zero]))
    print(f"up_width_ps_0 = {mean_width(zero, 'up') * 1e12:.3f}")
    print(f"dn_width_ps_0 = {mean_width(zero, 'dn') * 1e12:.3f}")
    print(f"offset_ps = {offset * 1e12:.3f}")

    for label, error in (("p5", 5e-12), ("m5", -5e-12)):
        found = fixed(corner, period, error, f"pfd_{label}")
        print(f"error_ps_{label} = {np.mean([cycle['error'] for cycle in found]) * 1e12:.3f}")
        print(f"up_width_ps_{label} = {mean_width(found, 'up') * 1e12:.3f}")
        print(f"dn_width_ps_{label} = {mean_width(found, 'dn') * 1e12:.3f}")
        longer = "up" if error > 0 else "dn"
        if any(cycle[longer][0] is None for cycle in found):
            raise measure.MeasurementError(f"the longer pulse ({longer.upper()}) did not reach vdd/2 at {label}")

    # dead zone: the error below which UP minus DN width no longer answers the error
    swept = sweep(corner, period)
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
