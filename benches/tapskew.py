#!/usr/bin/env python3
"""Detector tap skew: delay of the tap 8 detector restorer minus that of tap 0, at every interpolator code."""

import copy
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import macro
import measure
import startup
from spicerun import Corner, SimulationError, child_cpu_seconds, read_table, run, run_bench, transient

PERIOD = 1 / 4e9
CODES = 64
DECKS = 1

WORKERS = 1

# The line runs this many cycles after its release before the first code is measured, so that vreg has
# settled and the skew no longer drifts with time.
START_CYCLES = 8

# A code changes an eighth of a period clear of every tap edge and the muxes settle within about 30 ps, so
# one cycle a code is enough and none is left out.
CYCLES_PER_CODE = 1
SETTLE_CYCLES = 0

# dll_bias does not depend on the filter voltage, so any vctrl in the window serves for its levels.
BIAS_VCTRL = 0.3

# icode edges at the driver sources
CODE_EDGE = 10e-12

# The input clock source rises at half a period and tap 0 follows it by 95 to 125 ps, so codes change an
# eighth of a period before that edge. Every tap edge must lie at least an eighth of a period from a change.
CHANGE_PHASE = 3 / 8
CLEARANCE = 1 / 8


def bias_levels(corner):
    """vlo, vmid and vhi of dll_bias at this corner, from the analog core's operating point."""
    nodes = startup.operating_point(corner, BIAS_VCTRL, 0, "tapskew_bias")
    missing = [name for name in ("vlo", "vmid", "vhi") if name not in nodes]
    if missing:
        raise SimulationError("the bias operating point has no " + ", ".join(missing))
    return nodes["vlo"], nodes["vmid"], nodes["vhi"]


def operating_point(corner, period):
    """Band and vctrl, within dll_bias's vlo to vhi, that put the line delay nearest one period."""
    levels = bias_levels(corner)
    vmid = levels[1]
    middle = linechar.characterise(corner, period, [(band, vmid) for band in range(4)], "tapskew_bands")
    errors = np.array([abs(delay - period) for delay, _ in middle])
    if np.all(np.isnan(errors)):
        raise measure.MeasurementError("the line runs in no band at vmid")
    band = int(np.nanargmin(errors))
    curve = linechar.characterise(corner, period, [(band, level) for level in levels], "tapskew_curve")
    found = [(level, delay) for level, (delay, _) in zip(levels, curve) if np.isfinite(delay)]
    if len(found) < 2:
        raise measure.MeasurementError(f"band {band} runs at fewer than two bias levels")
    delays = [delay for _, delay in found]
    if min(delays) <= period <= max(delays):
        vctrl = measure.interpolate_crossing([level for level, _ in found], delays, period)
    else:
        vctrl = min(found, key=lambda item: abs(item[1] - period))[0]
        print(f"* band {band} does not reach one period between vlo and vhi, vctrl held at {vctrl:.3f} V")
    return band, vctrl, levels


def code_changes(codes, period, release):
    """The time at which each code is applied, an eighth of a period before an input clock edge."""
    first = release + START_CYCLES * period
    first += np.mod(CHANGE_PHASE * period - first, period)
    return [first + position * CYCLES_PER_CODE * period for position in range(len(codes))]


def code_sources(codes, changes):
    """PWL sources for icode0 to icode5 that step through the codes at the given times."""
    lines = {}
    for bit in range(6):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for code, change in zip(codes[1:], changes[1:]):
            level = (code >> bit) & 1
            if level != points[-1][1]:
                points += [(change, points[-1][1]), (change + CODE_EDGE, level)]
        pairs = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
        lines[bit] = f"Vicode{bit} icode{bit}_src 0 PWL({pairs})"
    return lines


def deck(corner, period, band, vctrl, codes, changes, release, name):
    levels = macro.band_levels(band)
    drivers = macro.drivers(period, levels, rising={"line_en": release})
    for bit, line in code_sources(codes, changes).items():
        static = f"Vicode{bit} icode{bit}_src 0 0"
        if static not in drivers:
            raise SimulationError(f"macro drivers have no static line for icode{bit}")
        drivers = drivers.replace(static, line)
    # half a cycle more, so the restorers finish the last window's edges
    stop = changes[-1] + (CYCLES_PER_CODE + 0.5) * period
    saves = ["v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.d0)", "v(xdut.d8)", "v(xdut.r0)",
             "v(xdut.vreg)"]
    text = "\n".join([
        macro.preamble(corner, "* detector tap skew over the interpolator codes"),
        drivers,
        "",
        "* The filter is held by a source, so the pump and the PFD stay out of the measurement.",
        f"Vhold xdut.vctrl 0 {vctrl:.6f}",
        startup.initial_conditions(startup.operating_point(corner, vctrl, band, f"{name}_op"),
                                   lambda node: "xdut." + node),
        transient(saves, period / 50, stop, linechar.MAX_STEP, f"{name}.txt"),
    ])
    return text


def restorer_delays(time, tap, tap_level, out, out_level, period, after):
    """(tap crossing, delay to the restorer's next rising crossing) for every rising edge of the tap after
    `after`.

    Earlier crossings are left out, because at ss_hot tap 0 crosses half of vreg while vreg itself starts up
    and the restorer does not follow.
    """
    starts = measure.crossings(time, np.asarray(tap) - tap_level, 0, "rise")
    stops = measure.crossings(time, np.asarray(out) - out_level, 0, "rise")
    starts = starts[starts > after]
    if starts.size == 0 or stops.size == 0:
        raise measure.MeasurementError("a tap or its restorer never rises")
    starts = starts[starts < stops[-1]]
    following = stops[np.searchsorted(stops, starts, side="right")]
    delays = following - starts
    if np.any(delays > period / 2):
        raise measure.MeasurementError("a restorer output missed a tap edge")
    return starts, delays


def window_means(starts, delays, changes, period):
    """Mean delay over the measured cycles of each code window; every window must hold exactly its cycles."""
    starts = np.asarray(starts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    measured = CYCLES_PER_CODE - SETTLE_CYCLES
    changes = np.asarray(changes, dtype=float)
    edges = starts[(starts > changes[0]) & (starts < changes[-1] + CYCLES_PER_CODE * period)]
    distance = np.mod(edges[:, None] - changes[None, :] + period / 2, period) - period / 2
    if edges.size and np.min(np.abs(distance)) < CLEARANCE * period:
        raise measure.MeasurementError("a tap edge lies too close to a code change to assign it a code")
    means = []
    for index, change in enumerate(changes):
        inside = (starts > change) & (starts < change + CYCLES_PER_CODE * period)
        if inside.sum() != CYCLES_PER_CODE:
            raise measure.MeasurementError(f"code window {index} holds {inside.sum()} edges, "
                                           f"{CYCLES_PER_CODE} expected")
        means.append(float(np.mean(delays[inside][SETTLE_CYCLES:SETTLE_CYCLES + measured])))
    return np.array(means)


def code_skews(table, codes, changes, period, vdd):
    """{code: skew} and {code: r0 restorer delay}, in seconds, from one deck's waveforms."""
    for name in ("time", "v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.d0)", "v(xdut.d8)",
                 "v(xdut.r0)", "v(xdut.vreg)"):
        if name not in table:
            raise measure.MeasurementError(f"{name} is missing from the waveforms")
    time = table["time"]
    half_vreg = table["v(xdut.vreg)"] / 2
    tap0 = table["v(xdut.xline.tap0p)"]
    tap8 = table["v(xdut.xline.tap8p)"]
    after = changes[0] - period
    late = window_means(*restorer_delays(time, tap8, half_vreg, table["v(xdut.d8)"], vdd / 2, period, after),
                        changes, period)
    early = window_means(*restorer_delays(time, tap0, half_vreg, table["v(xdut.d0)"], vdd / 2, period, after),
                         changes, period)
    output = window_means(*restorer_delays(time, tap0, half_vreg, table["v(xdut.r0)"], vdd / 2, period, after),
                          changes, period)
    skews = dict(zip(codes, late - early))
    r0 = dict(zip(codes, output))
    return skews, r0


def figures(skews, r0):
    """Printed figures in ps from {code: skew} and {code: r0 restorer delay} in seconds."""
    if not skews or sorted(skews) != sorted(r0):
        raise measure.MeasurementError("skews and r0 delays do not cover the same codes")
    result = {f"skew_ps_c{code}": skews[code] * 1e12 for code in sorted(skews)}
    code, value = measure.worst(skews)
    result["worst_code"] = code
    result["skew_ps"] = abs(value) * 1e12
    result["r0_delay_min_ps"] = min(r0.values()) * 1e12
    result["r0_delay_max_ps"] = max(r0.values()) * 1e12
    result["r0_delay_range_ps"] = (max(r0.values()) - min(r0.values())) * 1e12
    return result


def line_delay(table, release):
    """Mean delay from tap 0 to tap 8 of the same input edge."""
    return float(np.mean(linechar.edge_delays(table["time"], table["v(xdut.xline.tap0p)"],
                                              table["v(xdut.xline.tap8p)"], table["v(xdut.vreg)"], release)))


def run_codes(corner, period, band, vctrl, codes, name):
    # Each deck runs in a folder of its own, because every ngspice run rewrites .spiceinit in its folder and a
    # deck starting beside that rewrite can read it empty.
    own = copy.copy(corner)
    own.folder = corner.folder / name
    release = period * round(linechar.SETTLE / period)
    changes = code_changes(codes, period, release)
    output = own.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(deck(own, period, band, vctrl, codes, changes, release, name), own.folder, name, minutes=55)
    table = read_table(output)
    skews, r0 = code_skews(table, codes, changes, period, own.vdd)
    return skews, r0, line_delay(table, release)


def main():
    corner = Corner()
    before = child_cpu_seconds()
    band, vctrl, levels = operating_point(corner, PERIOD)
    size = CODES // DECKS
    groups = [list(range(index * size, (index + 1) * size)) for index in range(DECKS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_codes, corner, PERIOD, band, vctrl, group, f"tapskew_deck{index}")
                for index, group in enumerate(groups)]
        results = [job.result() for job in jobs]
    skews = {code: value for result, _, _ in results for code, value in result.items()}
    r0 = {code: value for _, result, _ in results for code, value in result.items()}
    if sorted(skews) != list(range(CODES)):
        raise measure.MeasurementError("not every code was measured")

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"vlo_v = {levels[0]:.4f}")
    print(f"vhi_v = {levels[2]:.4f}")
    print(f"line_delay_ps = {np.mean([delay for _, _, delay in results]) * 1e12:.2f}")
    for name, value in figures(skews, r0).items():
        print(f"{name} = {value:.3f}" if name != "worst_code" else f"{name} = {value}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
