#!/usr/bin/env python3
"""Interpolator DNL and monotonicity over all 64 codes at 3 and 4 GHz, the line held at one period."""

import copy
import os
import pathlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linechar
import measure
import startup
import tapskew
from macro import STIMULUS_CELLS
from spicerun import Corner, child_cpu_seconds, plain_deck, read_table, run, run_bench

DECK = pathlib.Path(__file__).resolve().parent / "interp.sp"
FREQUENCIES = {"3g": 3e9, "4g": 4e9}
CODES = 64

# The two frequencies run side by side, one ngspice process each.
JOBS = int(os.environ.get("CAPVANE_INTERP_JOBS", "2"))

# A code is held this many input cycles and its last cycle is measured. With one, the first edge after a
# change of icode5 (codes 32 and 0) is measured, and at ss_hot and 4 GHz that edge comes 1 to 1.7 LSB early
# (repeat_*_lsb compares code 0 after the wrap with code 0 held since the start). With 2 or more the bench
# also prints how far the first cycle after a change lies from the last one (settle_*_lsb).
CYCLES_PER_CODE = int(os.environ.get("CAPVANE_INTERP_CYCLES", "1"))

START_CYCLES = 8
MAX_STEP = 2.5e-12

# Each code window is a 64th of a period longer than its cycles, so the code change moves with the selected
# phase pair and sits at the same place in every window. It lands CHANGE_PHASE of a period after the rise of
# the lower phase of the new code, where every phase the codes on either side select is low. The buffered
# phases are high for 53 to 57% of a period (ff_cold to ss_hot at 4 GHz), so the change sits midway between
# the last fall of those phases at ss_hot and the next rise. The edge measured before the change then left its
# lower phase at least 195 ps before (at 4 GHz), which is past the summing node's crossing even at ss_hot, and
# the tails have about 27 ps before the next launching edge.
CHANGE_PHASE = 0.78

# The buffered tap 0 (ip0) follows the clock source by TAP_SCALE times the line deck's tap 0 delay, within
# 5 ps at tt, ss_hot and ff_cold. The icode pins follow their sources by about PIN_DELAY.
TAP_SCALE = 1.52
PIN_DELAY = 10e-12

# A code change at the icode pins must lie this far from every edge of the phases it selects between, or the
# window's edge is not trusted.
CLEARANCE = 10e-12


def deck_cycles(period, lag, per_code=CYCLES_PER_CODE):
    """(periods to the line's release, periods to the start of window 0, periods a code) for the deck.

    LAG is the delay of ip0 after the clock source's rising edge, which comes at half a period.
    """
    release = round(linechar.SETTLE / period)
    offset = np.mod(0.5 + CHANGE_PHASE + (lag - PIN_DELAY) / period, 1.0)
    return release, release + START_CYCLES + 1 + round(float(offset), 6), per_code


def timing(period, lag, per_code=CYCLES_PER_CODE):
    """(release, start of window 0, window length) in seconds."""
    release, first, per_code = deck_cycles(period, lag, per_code)
    return release * period, first * period, per_code * period + period / CODES


def rises(time, value, level):
    return measure.crossings(time, value, level, "rise")


def change_times(time, pins, vdd, starts, period):
    """Time of the last icode pin crossing that belongs to each window start after the first."""
    crossings = np.sort(np.concatenate([measure.crossings(time, pin, vdd / 2, edge)
                                        for pin in pins for edge in ("rise", "fall")]))
    result = []
    for start in starts[1:]:
        near = crossings[np.abs(crossings - start) < period / 8]
        if near.size == 0:
            raise measure.MeasurementError(f"no icode pin changes near {start * 1e9:.4f} ns")
        result.append(float(near.max()))
    return np.array(result)


def change_clearance(time, phases, changes, codes, vdd):
    """Least distance from each code change to an edge of the phases that the codes on either side select.

    Every selected phase must also sit at the same level at the change. Returns the least distance in
    seconds; a change between phases at different levels raises.
    """
    edges = [np.sort(np.concatenate([measure.crossings(time, phase, vdd / 2, edge) for edge in ("rise", "fall")]))
             for phase in phases]
    least = np.inf
    for change, before, after in zip(changes, codes[:-1], codes[1:]):
        chosen = {before >> 3, ((before >> 3) + 1) % 8, after >> 3, ((after >> 3) + 1) % 8}
        levels = {bool(np.interp(change, time, phases[index]) > vdd / 2) for index in chosen}
        if len(levels) != 1:
            raise measure.MeasurementError(f"the change from code {before} to {after} lands while its phases differ")
        for index in chosen:
            if edges[index].size:
                least = min(least, float(np.min(np.abs(edges[index] - change))))
    return least


def window_delays(time, clk_in, clk_out, phases, starts, codes, period, vdd, cycles):
    """Delay of clk_out after the preceding clk_in rise, for each window's first and last cycle.

    The edge of a cycle is the first clk_out rise after a rise of the window's lower phase, which launches it.
    """
    reference = rises(time, clk_in, vdd / 2)
    output = rises(time, clk_out, vdd / 2)
    if reference.size == 0 or output.size == 0:
        raise measure.MeasurementError("clk_in or clk_out never rises")
    launches = [rises(time, phase, vdd / 2) for phase in phases]
    ends = list(starts[1:]) + [starts[-1] + cycles * period + period / CODES]
    first, last = [], []
    for index, (start, end, code) in enumerate(zip(starts, ends, codes)):
        lower = launches[code >> 3]
        inside = lower[(lower > start) & (lower < end)]
        if inside.size != cycles:
            raise measure.MeasurementError(f"window {index} (code {code}) holds {inside.size} launching edges, "
                                           f"{cycles} expected")
        delays = []
        for launch in inside[[0, -1]]:
            following = output[output > launch]
            if following.size == 0 or following[0] > launch + period:
                raise measure.MeasurementError(f"clk_out missed the edge of code {code}")
            edge = following[0]
            before = reference[reference <= edge]
            if before.size == 0:
                raise measure.MeasurementError(f"no clk_in edge before the clk_out edge of code {code}")
            delays.append(edge - before[-1])
        first.append(delays[0])
        last.append(delays[1])
    return np.array(first), np.array(last)


def steps(delays, period):
    """Step into each code in seconds; the step into code 0 is the wrap from code 63, a period later.

    Every step is taken modulo the period into (-T/2, T/2], so a delay that crosses the clk_in edge between two
    codes still gives the step between them.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise measure.MeasurementError(f"{CODES} finite delays needed, {delays.size} given")
    change = delays - np.roll(delays, 1)
    return np.mod(change + period / 2, period) - period / 2


def linearity(delays, period):
    """DNL of every step and INL of every code, in LSB of T/64, from the delays of codes 0 to 63."""
    lsb = period / CODES
    step = steps(delays, period)
    dnl = step / lsb - 1
    # INL against the straight line through code 0 with a slope of one LSB, after removing the mean offset
    unwrapped = delays[0] + np.cumsum(np.concatenate([[0.0], step[1:]]))
    inl = (unwrapped - delays[0]) / lsb - np.arange(CODES)
    inl -= np.mean(inl)
    return dnl, inl


def summary(delays, period):
    """Figures of one frequency: worst |DNL| and its code, signed, reversals, worst |INL| and its code."""
    dnl, inl = linearity(delays, period)
    worst = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {
        "dnl_lsb": float(abs(dnl[worst])),
        "dnl_signed_lsb": float(dnl[worst]),
        "worst_code": worst,
        "reversals": int(np.sum(dnl < -1)),
        "inl_lsb": float(abs(inl[worst_inl])),
        "inl_signed_lsb": float(inl[worst_inl]),
        "inl_worst_code": worst_inl,
    }


def measure_table(table, period, vdd, first, step, cycles=CYCLES_PER_CODE):
    """Per-code delays and checks of one deck's waveforms."""
    names = ["time", "v(clk_in)", "v(clk_out)"] + [f"v(xdut.ip{index})" for index in range(8)]
    names += [f"v(icode{bit})" for bit in range(6)]
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.MeasurementError("missing from the waveforms: " + ", ".join(missing))
    time = table["time"]
    phases = [table[f"v(xdut.ip{index})"] for index in range(8)]
    pins = [table[f"v(icode{bit})"] for bit in range(6)]

    # windows 0 to 63, then code 0 once more after the wrap
    codes = [index % CODES for index in range(CODES + 1)]
    starts = first + step * np.arange(CODES + 1)
    if time[-1] < starts[-1] + cycles * period + period:
        raise measure.MeasurementError("the run stops before the last window is measured")
    changes = change_times(time, pins, vdd, starts, period)
    clearance = change_clearance(time, phases, changes, codes, vdd)
    if clearance < CLEARANCE:
        raise measure.MeasurementError(f"a code change lies {clearance * 1e12:.1f} ps from a phase edge")
    early, late = window_delays(time, table["v(clk_in)"], table["v(clk_out)"], phases, starts, codes, period,
                                vdd, cycles)
    settle = np.mod(late - early + period / 2, period) - period / 2
    repeat = np.mod(late[CODES] - late[0] + period / 2, period) - period / 2
    return {"delays": late[:CODES], "settle": float(np.max(np.abs(settle))), "repeat": float(repeat),
            "clearance": clearance}


def measured_lag(table, period, vdd, release):
    """Delay of ip0's rising edges after the clock source's in the measurement deck."""
    return tap_lag(table["time"], table["v(xdut.ip0)"], np.full(table["time"].shape, vdd), period, release)


def line_delay(table, release):
    return float(np.mean(linechar.edge_delays(table["time"], table["v(xdut.xline.tap0p)"],
                                              table["v(xdut.xline.tap8p)"], table["v(xdut.vreg)"], release)))


def tap_lag(time, tap0, vreg, period, release, settle=4):
    """Mean delay of tap 0's rising edges after the clock source's, which rise at half a period and every
    period after, over the edges from SETTLE cycles after the release."""
    rise = measure.crossings(time, np.asarray(tap0, dtype=float) - np.asarray(vreg, dtype=float) / 2, 0, "rise")
    rise = rise[rise > release + settle * period]
    if rise.size < 2:
        raise measure.MeasurementError("tap 0 rises fewer than twice after the line settled")
    lags = np.mod(rise - period / 2, period)
    if np.ptp(lags) > period / 8:
        raise measure.MeasurementError("tap 0 drifts against the clock source")
    return float(np.mean(lags))


def line_points(corner, period, points, name):
    """[(line delay, tap 0 lag)] of each (band, vctrl) point, each in a line deck of its own folder."""

    def one(index):
        label = f"{name}_p{index}"
        own = copy.copy(corner)
        own.folder = corner.folder / name / f"p{index}"
        text, release = linechar.deck(own, period, [points[index]], label)
        output = own.folder / "linechar.txt"
        output.unlink(missing_ok=True)
        run(text, own.folder, label)
        os.replace(output, own.folder / f"{label}.txt")
        table = read_table(own.folder / f"{label}.txt")
        delay = linechar.delays(table, 1, release)[0][0]
        if not np.isfinite(delay):
            return delay, float("nan")
        return delay, tap_lag(table["time"], table["v(xline0.tap0p)"], table["v(vreg0)"], period, release)

    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        return list(pool.map(one, range(len(points))))


def pick_point(levels, curve, period):
    """(vctrl, tap 0 lag) that put the line at one period, from (level, delay, lag) points of one band."""
    found = sorted((level, delay, lag) for level, (delay, lag) in zip(levels, curve) if np.isfinite(delay))
    if len(found) < 2:
        raise measure.MeasurementError("the band runs at fewer than two bias levels")
    found_levels, delays, lags = (np.array(column) for column in zip(*found))
    if delays.min() <= period <= delays.max():
        vctrl = measure.interpolate_crossing(found_levels, delays, period)
    else:
        vctrl = float(found_levels[np.argmin(np.abs(delays - period))])
        print(f"* the band does not reach one period between its levels, vctrl held at {vctrl:.3f} V")
    return vctrl, float(np.interp(vctrl, found_levels, lags))


def operating_points(corner):
    """{label: (band, vctrl, tap 0 lag)} that hold the line at one period at each frequency.

    The line delay moves by less than 1 ps between 3 and 4 GHz inputs, so the four bands run once at vmid
    with a 4 GHz input. The line is slower at lower vctrl, so each frequency then needs only the bias level
    on its own side of vmid, and the other one as well only when the first misses the period.
    """
    levels = tapskew.bias_levels(corner)
    vmid = levels[1]
    middle = line_points(corner, 1 / FREQUENCIES["4g"], [(band, vmid) for band in range(4)], "bands")
    errors = {label: np.array([abs(delay - 1 / frequency) for delay, _ in middle])
              for label, frequency in FREQUENCIES.items()}
    if all(np.all(np.isnan(error)) for error in errors.values()):
        raise measure.MeasurementError("the line runs in no band at vmid")
    bands = {label: int(np.nanargmin(error)) for label, error in errors.items()}
    sides = {label: levels[2] if middle[bands[label]][0] > 1 / frequency else levels[0]
             for label, frequency in FREQUENCIES.items()}
    runs = [(label, bands[label], sides[label]) for label in FREQUENCIES]
    curves = {label: [(vmid, *middle[bands[label]])] for label in FREQUENCIES}

    for attempt in range(2):
        with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
            jobs = [pool.submit(line_points, corner, 1 / FREQUENCIES[label], [(band, level)],
                                f"{label}_{'vhi' if level == levels[2] else 'vlo'}") for label, band, level in runs]
            for (label, _, level), job in zip(runs, jobs):
                curves[label].append((level, *job.result()[0]))
        runs = []
        for label, frequency in FREQUENCIES.items():
            delays = [delay for _, delay, _ in curves[label] if np.isfinite(delay)]
            if attempt == 0 and not (delays and min(delays) <= 1 / frequency <= max(delays)):
                other = levels[0] if sides[label] == levels[2] else levels[2]
                runs.append((label, bands[label], other))
        if not runs:
            break

    points = {}
    for label, frequency in FREQUENCIES.items():
        curve = sorted(curves[label])
        vctrl, lag = pick_point([level for level, _, _ in curve], [(delay, lag) for _, delay, lag in curve],
                                1 / frequency)
        points[label] = (bands[label], vctrl, lag)
    return points


def run_frequency(corner, label, frequency, band, vctrl, tap):
    period = 1 / frequency
    lag = TAP_SCALE * tap
    release, first, step = timing(period, lag)
    own = copy.copy(corner)
    own.folder = corner.folder / f"interp_{label}"
    name = f"interp_{label}"
    nodes = startup.operating_point(own, vctrl, band, f"{name}_op")
    release_cycles, first_cycles, per_code = deck_cycles(period, lag)
    params = {"period": f"{period:.17g}", "vctrl": vctrl, "bit0": band & 1, "bit1": (band >> 1) & 1,
              "release_cycles": release_cycles, "first_cycles": first_cycles, "code_cycles": per_code,
              "tstop": first + (CODES + 1) * step + 2 * period, "tmax": MAX_STEP}
    text = plain_deck(DECK, own, params=params, parent="capvane", kit=["BUFx2_ASAP7_75t_R"],
                      schematics=STIMULUS_CELLS,
                      lines=[startup.initial_conditions(nodes, lambda node: "xdut." + node)])
    output = own.folder / "interp.txt"
    output.unlink(missing_ok=True)
    run(text, own.folder, name, minutes=60)
    table = read_table(output)
    result = measure_table(table, period, own.vdd, first, step)
    result["line_delay"] = line_delay(table, release)
    result["lag"] = measured_lag(table, period, own.vdd, release)
    return result


def main():
    corner = Corner()
    before = child_cpu_seconds()

    own = copy.copy(corner)
    own.folder = corner.folder / "op"
    points = operating_points(own)

    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        jobs = {label: pool.submit(run_frequency, corner, label, FREQUENCIES[label], *points[label])
                for label in FREQUENCIES}
        results = {label: job.result() for label, job in jobs.items()}

    reversals = 0
    for label, frequency in FREQUENCIES.items():
        period = 1 / frequency
        lsb = period / CODES
        result = results[label]
        figures = summary(result["delays"], period)
        reversals += figures["reversals"]
        print(f"band_{label} = {points[label][0]}")
        print(f"vctrl_{label}_v = {points[label][1]:.4f}")
        print(f"line_delay_{label}_ps = {result['line_delay'] * 1e12:.2f}")
        print(f"ip0_lag_planned_{label}_ps = {TAP_SCALE * points[label][2] * 1e12:.1f}")
        print(f"ip0_lag_{label}_ps = {result['lag'] * 1e12:.1f}")
        for code, delay in enumerate(result["delays"]):
            print(f"delay_{label}_ps_c{code} = {delay * 1e12:.3f}")
        print(f"dnl_{label}_lsb = {figures['dnl_lsb']:.4f}")
        print(f"dnl_{label}_signed_lsb = {figures['dnl_signed_lsb']:.4f}")
        print(f"worst_code_{label} = {figures['worst_code']}")
        print(f"reversals_{label} = {figures['reversals']}")
        print(f"inl_{label}_lsb = {figures['inl_lsb']:.4f}")
        print(f"inl_worst_code_{label} = {figures['inl_worst_code']}")
        print(f"repeat_{label}_lsb = {result['repeat'] / lsb:.4f}")
        if CYCLES_PER_CODE > 1:
            print(f"settle_{label}_lsb = {result['settle'] / lsb:.4f}")
        print(f"change_clearance_{label}_ps = {result['clearance'] * 1e12:.1f}")
    print(f"reversals = {reversals}")
    print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    run_bench(main)
