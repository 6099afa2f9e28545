#!/usr/bin/env python3
"""Model bench: the loop model fitted at the corner and closed around the logic (--compare: against transistors)."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cellhash
import linechar
import macro
import measure
import modelfit
import startup
from spicerun import FINEST_STEP, ROOT, Corner, SimulationError, child_cpu_seconds, read_table, run, transient, workers


SOURCES = [ROOT / "model/capvane_model.sv", ROOT / "model/capvane_tb.sv", ROOT / "rtl/capvane_logic.sv"]
TOP = "capvane_tb"

FREQUENCIES = {"3g": 3e9, "4g": 4e9}
BANDWIDTH_STEP_PS = 1.0
RELOCK_TOLERANCE_PS = 5.0
BELOW_RANGE_FACTOR = 1.2
COLD_START_LIMIT_NS = 20000.0

# The hold time is how long the leakage takes to move the line delay by the relock tolerance at the
# steepest point of any band. The logic counts it in divided cycles of the slowest input.
SLOWEST_DIVIDED_NS = 8 / 3.0
LOGIC = ROOT / "rtl/capvane_logic.sv"

# Compare bench: a 10 ps longer input period applied after SETTLE cycles in lock at 4 GHz
COMPARE_PERIOD = 250e-12
COMPARE_STEP = 10e-12
COMPARE_ICODE = 12

# The line is released one period after the start, the PFD is enabled once the regulator has pulled vreg down
# from its start, and the loop settles before the step. The line delay is flat within 0.01 ps from the first
# edge after the release at tt, and the loop's own pull to its static error after the enable decays with the
# step response's time constant, so it does not bend the fit. Against a release after two periods, a hold of 7
# and a settle of 8, this moved the step error by 0.02 points at tt and cut the run by 7 of its 44 cycles.
COMPARE_RELEASE = 1
COMPARE_HOLD = 3
COMPARE_SETTLE = 6

# pfd_en must reach the PFD inside restored tap 0's high phase. The PFD arms DN as soon as pfd_en rises but UP
# only after tap 0's next fall, so with the line running in lock an enable just ahead of a tap 8 edge lets that
# edge set DN a whole period before its reference. Released on the input's fall, the enable reached the PFD 23 ps
# before tap 8 at tt and gave a 264 ps DN pulse that moved the line by 38 ps. Released 75 ps later it reaches
# the PFD 29 to 66 ps after the tap 8 edge, and refen settles 51 to 79 ps before tap 0 falls, at all three corners.
COMPARE_ENABLE_DELAY = 75e-12

# The transistor delay still creeps by about 0.01 ps a cycle long after the step, and the fit follows it. The
# same run at tt cut to 20, 18 and 16 cycles after the step gave a step error of 3.57, 4.35 and 5.62% instead
# of 2.76%, so the run keeps all 24.
COMPARE_AFTER = 24

# The model starts the step in lock, so the transistor line's last edges before the step must agree this well.
COMPARE_SETTLED_PS = 1.0

# cycle table columns written by capvane_tb
COLUMNS = ["cycle", "time", "period", "delay", "launched", "vctrl", "line_en", "pfd_en", "lock", "search_fail",
           "event"]


# Analysis

def read_cycles(path):
    """The bench's cycle table as {column: array}; a missing file, short table or unreadable row fails."""
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            rows.append([float("nan") if field in ("x", "z") else float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 10:
        raise SimulationError(f"{path} holds {len(rows)} cycles")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def bandwidth_fraction(response):
    """-3 dB bandwidth of a sampled loop, as a fraction of its sample rate, from its step response.

    response[n] is the output of cycle n after a unit step at cycle 0, normalised to settle at 1. The
    impulse response is its first difference, and its transform is searched for the first drop to 1/sqrt(2).
    """
    response = np.asarray(response, dtype=float)
    if response.size < 8 or not np.all(np.isfinite(response)):
        raise measure.MeasurementError("step response is too short or holds a gap")
    if abs(response[-1] - 1) > 0.05:
        raise measure.MeasurementError(f"step response ends at {response[-1]:.3f}, not settled at 1")
    impulse = np.diff(np.concatenate([[0.0], response]))
    omega = np.linspace(1e-4, math.pi, 20000)
    gain = np.abs(np.exp(-1j * np.outer(omega, np.arange(impulse.size))) @ impulse)
    gain /= abs(impulse.sum())
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasurementError("the response does not fall 3 dB below the sample rate's half")
    k = below[0]
    target = 1 / math.sqrt(2)
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float((omega[k - 1] + share * (omega[k] - omega[k - 1])) / (2 * math.pi))


def decay_cycles(values, first=1):
    """Time constant in cycles of values[n] = a*r**n + c, fitted from index `first` on.

    Index 0 is the first cycle that the step reaches, where tap 0 and tap 8 both move, so it is left out.
    For each r the best a and c are linear, so r is found by a golden-section search.
    """
    values = np.asarray(values, dtype=float)
    if values.size < first + 6 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("too few cycles, or a gap, to fit a decay")
    tail = values[first:]
    index = np.arange(tail.size)

    def residual(ratio):
        basis = np.column_stack([ratio ** index, np.ones(tail.size)])
        solution, *_ = np.linalg.lstsq(basis, tail, rcond=None)
        return float(np.sum((basis @ solution - tail) ** 2)), solution

    ratio = modelfit.golden_section(lambda value: residual(value)[0], 0.01, 0.995, 100)
    error, (amplitude, final) = residual(ratio)
    if abs(amplitude) < 1e-9 * max(1.0, abs(final)):
        raise measure.MeasurementError("the sequence does not decay")
    if ratio > 0.99:
        raise measure.MeasurementError("the decay is too slow to fit within the cycles given")
    spread = np.sum((tail - tail.mean()) ** 2)
    if spread > 0 and error > 0.05 * spread:
        fitted = amplitude * ratio ** index + final
        cycles = " ".join(f"{value:+.2f}" for value in tail - fitted)
        raise measure.MeasurementError(
            f"the cycles do not follow one exponential decay: the best fit (ratio {ratio:.3f} a cycle, final "
            f"{final:.3f}) leaves {error / spread:.1%} of their variance, cycle minus fit from cycle {first}: {cycles}")
    return -1 / math.log(ratio)


def settled_before(delays, index, count=4, spread=COMPARE_SETTLED_PS):
    """Fails unless the `count` delays before index `index` lie within `spread` ps of each other."""
    before = np.asarray(delays[max(0, index - count):index], dtype=float)
    if before.size < count or not np.all(np.isfinite(before)):
        raise measure.MeasurementError(f"fewer than {count} line edges before the step")
    if np.ptp(before) > spread:
        listed = " ".join(f"{value:.2f}" for value in before)
        raise measure.MeasurementError(f"the loop had not settled before the step: its last {count} delays are "
                                       f"{listed} ps")


def area_cycles(values, first=1, tail=4):
    """Time constant in cycles from the area under values[n] from index `first` on, over its amplitude there.

    The final value is the mean of the last `tail` cycles. For values[n] = a*r**n + c the area over the
    amplitude is (1 - r**N)/(1 - r) for N cycles, which is solved for r, so an exact exponential gives its
    own time constant.
    """
    values = np.asarray(values, dtype=float)
    if values.size < first + 3 * tail or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("too few cycles, or a gap, to take the area under the response")
    final = values[-tail:].mean()
    error = values[first:] - final
    if abs(error[0]) < 1e-9 or np.ptp(values[-tail:]) > 0.05 * abs(error[0]):
        raise measure.MeasurementError("the response has not settled, or does not move, after the step")
    area = float(np.sum(error) / error[0])
    count = error.size
    if not 1 < area < count:
        raise measure.MeasurementError(f"the area under the response is {area:.2f} times its first cycle, so it "
                                       f"is no decay")
    low, high = 1e-9, 1 - 1e-12
    for _ in range(200):
        ratio = (low + high) / 2
        if (1 - ratio ** count) / (1 - ratio) < area:
            low = ratio
        else:
            high = ratio
    return -1 / math.log((low + high) / 2)


def rms_difference(first, second, first_index, second_index, before=4):
    """Root mean square, cycle by cycle, of the difference between two step responses, each taken as its move
    from the mean of its `before` cycles before the step and aligned at the step."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if min(first_index, second_index) < before:
        raise measure.MeasurementError(f"fewer than {before} cycles before a step")
    moved = [values[index:] - values[index - before:index].mean()
             for values, index in ((first, first_index), (second, second_index))]
    count = min(moved[0].size, moved[1].size)
    if count < 8:
        raise measure.MeasurementError(f"{count} cycles after the step to compare, 8 needed")
    difference = moved[0][:count] - moved[1][:count]
    if not np.all(np.isfinite(difference)):
        raise measure.MeasurementError("a response holds a gap")
    return float(np.sqrt(np.mean(difference ** 2)))


def path_slopes(curve, level, span):
    """Slope of the line's delay (s/V, positive) at `level` and over the path from level - span to level, and
    the slope's rise per volt down that path, from a quadratic through the curve's points around it."""
    levels = np.array([point for point, _ in curve], dtype=float)
    delays = np.array([delay for _, delay in curve], dtype=float)
    near = (levels >= level - span - 0.015) & (levels <= level + 0.015)
    if near.sum() < 4:
        raise measure.MeasurementError(f"fewer than four line points around the step's path at {level:.4f} V")
    fit = np.polyfit(levels[near] - level, delays[near], 2)
    at_lock = -fit[1]
    mean = -(np.polyval(fit, 0.0) - np.polyval(fit, -span)) / span
    return float(at_lock), float(mean), float(2 * fit[0] / at_lock)


def step_index(period, step_ps):
    """Index of the first cycle whose period is longer by about step_ps than the one before."""
    jumps = np.nonzero(np.diff(period) > step_ps / 2)[0]
    if jumps.size != 1:
        raise measure.MeasurementError(f"{jumps.size} period steps found, 1 expected")
    return int(jumps[0]) + 1


def relock_cycles(delay, period, launched, tolerance=RELOCK_TOLERANCE_PS, window=16):
    """Cycles from the first row until the phase error stays within tolerance of its final value.

    A cycle with no edge launched counts as outside. The final value is the mean of the last window, which
    must itself be settled.
    """
    error = np.asarray(delay, dtype=float) - np.asarray(period, dtype=float)
    launched = np.asarray(launched) > 0.5
    if error.size < 2 * window or not np.all(launched[-window:]):
        raise measure.MeasurementError("the line is not running at the end of the relock run")
    final = error[-window:].mean()
    if np.ptp(error[-window:]) > 1.0:
        raise measure.MeasurementError("the phase has not settled at the end of the relock run")
    outside = np.nonzero(~launched | (np.abs(error - final) > tolerance))[0]
    return int(outside[-1]) + 1 if outside.size else 0


def hold_figures(curves, leak, cap, tolerance=RELOCK_TOLERANCE_PS * 1e-12):
    """Worst leakage (A), the filter's hold time (s) and the divided cycles of the slowest input in it."""
    slope = max(abs((d1 - d0) / (v1 - v0)) for curve in curves.values() for (v0, d0), (v1, d1) in zip(curve, curve[1:]))
    worst = max((current for _, current in leak), key=abs)
    if worst == 0:
        raise measure.MeasurementError("no leakage was measured")
    hold = cap * (tolerance / slope) / abs(worst)
    return worst, hold, int(hold * 1e9 // SLOWEST_DIVIDED_NS)


def preset_after(text):
    """HOLD_CYCLES of the logic, the standby cycles after which it presets the filter."""
    match = re.search(r"parameter\s+int\s+HOLD_CYCLES\s*=\s*(\d+)\s*,", text)
    if not match:
        raise SimulationError("the logic sets no HOLD_CYCLES")
    return int(match.group(1))


# Model runs

def build(folder):
    binary = folder / "model_tb.vvp"
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise SimulationError("missing: " + ", ".join(missing))
    command = ["iverilog", "-g2012", "-y", str(ROOT / "rtl"), "-Y", ".sv", "-s", TOP, "-o", str(binary)]
    result = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed: " + (result.stderr or result.stdout).strip().splitlines()[0])
    return binary


def simulate(binary, params, folder, name, **settings):
    """Run the model bench; returns its printed figures and its cycle table."""
    log = folder / f"{name}.txt"
    log.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+log={log}"]
    command += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=600)
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)|\$fatal|assertion_failures = [1-9]", text, re.MULTILINE):
        raise SimulationError(f"{name}: the model run failed, see {folder / (name + '.out')}")
    printed = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    if "assertion_failures" not in printed:
        raise SimulationError(f"{name}: the model run stopped before its end")
    return printed, read_cycles(log)


def closed_loop(binary, params, folder, key, frequency):
    """Cold start, bandwidth and relock at one input frequency."""
    period_ps = 1e12 / frequency
    printed, table = simulate(binary, params, folder, f"run_{key}", scenario="run", period_ps=f"{period_ps:.4f}",
                              step_ps=BANDWIDTH_STEP_PS, timeout_ns=COLD_START_LIMIT_NS)
    if "cold_start_ns" not in printed:
        if "search_fail_ns" in printed:
            raise measure.MeasurementError(f"at {frequency / 1e9:.0f} GHz the band search set search_fail after "
                                           f"{printed['search_fail_ns']:.0f} ns and claimed no lock")
        raise measure.MeasurementError(f"no lock at {frequency / 1e9:.0f} GHz within {COLD_START_LIMIT_NS:.0f} ns")
    events = table["event"]

    # bandwidth from the small period step
    start = int(np.nonzero(events == 5)[0][0])
    stop = int(np.nonzero(events == 6)[0][0])
    index = start + step_index(table["period"][start:stop], BANDWIDTH_STEP_PS)
    before = table["delay"][index - 16:index].mean()
    after = table["delay"][stop - 16:stop].mean()
    response = (table["delay"][index:stop - 1] - before) / (after - before)
    fraction = bandwidth_fraction(response)

    # relock after standby
    restart = int(np.nonzero(events == 7)[0][0])
    cycles = relock_cycles(table["delay"][restart:], table["period"][restart:], table["launched"][restart:])
    return printed["cold_start_ns"], fraction, cycles


def below_range(binary, params, folder, curves):
    longest = max(delay for curve in curves.values() for _, delay in curve) * 1e12
    period_ps = BELOW_RANGE_FACTOR * longest
    printed, table = simulate(binary, params, folder, "run_below", scenario="below", period_ps=f"{period_ps:.4f}",
                              timeout_ns=COLD_START_LIMIT_NS)
    if "search_fail_end" not in printed:
        raise SimulationError("run_below printed no search_fail_end")
    flagged = int(printed["search_fail_end"] == 1 and not lock_claimed(table))
    return period_ps, flagged


def lock_claimed(table):
    """Whether lock was read high at any cycle after the reset release (event 2).

    An unknown lock after the release fails, because it may hide a claim.
    """
    released = np.nonzero(table["event"] == 2)[0]
    if released.size != 1:
        raise measure.MeasurementError(f"{released.size} reset releases in the cycle table, 1 expected")
    lock = table["lock"][released[0]:]
    unknown = np.nonzero(~np.isfinite(lock))[0]
    if unknown.size:
        raise measure.MeasurementError(f"lock is unknown at {unknown.size} cycles after the reset release, first at "
                                       f"cycle {int(table['cycle'][released[0] + unknown[0]])}")
    return bool(np.any(lock > 0.5))


def every_band(corner, levels, results):
    """Every band's curve from stairs across the window, and the block runs under band 0's line at vmid."""
    steps = [levels["vlo"], (levels["vlo"] + levels["vmid"]) / 2, levels["vmid"], (levels["vmid"] + levels["vhi"]) / 2,
             levels["vhi"]]
    stairs = modelfit.line_stairs(corner, [(band, steps) for band in range(4)], reach=2)
    curves = {}
    for band, points in stairs.items():
        try:
            curves[band] = modelfit.stair_curve(points)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"band {band}: {error}") from None
    modelfit.fit_line_blocks(corner, results, 0, levels["vmid"], stairs[0], workers(2))
    return curves, ()


def bands_wanted(delays, tried, period, count=4):
    """Bands still to run at vmid before the band nearest one period is known, from the delays of the bands
    tried so far. The delay rises with the band, so once two adjacent bands bracket the period no other band
    can be nearer. A tried band without a delay leaves that unknown, so every band not yet tried is wanted."""
    if len(delays) < len(tried):
        return [band for band in range(count) if band not in tried]
    ordered = sorted(delays)
    if any(delays[low] >= delays[high] for low, high in zip(ordered, ordered[1:])):
        listed = ", ".join(f"band {band} {delays[band] * 1e12:.1f} ps" for band in ordered)
        raise measure.MeasurementError(f"the delay at vmid does not rise with the band: {listed}")
    above = [band for band in ordered if delays[band] >= period]
    below = [band for band in ordered if delays[band] < period]
    if above and below:
        return []
    nearer = min(above) - 1 if above else max(below) + 1
    return [nearer] if 0 <= nearer < count and nearer not in tried else []


def compare_band(corner, levels, results):
    """The band whose delay at vmid is nearest one period, its curve towards the window's end on the side where
    it reaches one period, and closely spaced points along the step's path from its lock point.

    At ss_hot band 0 reaches 250 ps only close to vhi, so the points must not be centred on vmid. Band 1 runs
    first, and then one band at a time on the side where the period lies, until two adjacent bands bracket it
    or no band is left on that side.
    """
    tried = [1]
    middle = modelfit.middle_delays(corner, tried, levels["vmid"], "compare_bands")
    wanted = bands_wanted(middle, tried, COMPARE_PERIOD)
    while wanted:
        middle |= modelfit.middle_delays(corner, wanted, levels["vmid"], "compare_bands")
        tried += wanted
        wanted = bands_wanted(middle, tried, COMPARE_PERIOD)
    if not middle:
        raise measure.MeasurementError("no band keeps its edges at vmid")
    band = min(middle, key=lambda known: abs(middle[known] - COMPARE_PERIOD))
    end = levels["vhi"] if middle[band] > COMPARE_PERIOD else levels["vlo"]

    # The wide run starts at vmid again, although the band run measured it there. Each stair's mean vreg and
    # line current feed the regulator's AC run, and they depend on how the stair was reached. With vmid left
    # out, the middle stair started from the operating point instead of after a rise, and at ss_hot the
    # fitted step gain moved by 0.6%.
    wide = sorted([levels["vmid"], (levels["vmid"] + end) / 2, end])
    stairs = modelfit.line_stairs(corner, [(band, wide)], "compare_wide", reach=2)[band]
    _, vctrl = lock_point({band: modelfit.stair_curve(stairs)}, COMPARE_PERIOD)

    # path stairs beside the regulator, PFD and step runs at the lock point
    path = list(vctrl + np.arange(-modelfit.PATH_BELOW, modelfit.PATH_ABOVE + modelfit.PATH_STEP / 2,
                                  modelfit.PATH_STEP))
    with ThreadPoolExecutor(max_workers=workers(2)) as pool:
        jobs = linechar.JOBS
        linechar.JOBS = 1
        try:
            along = pool.submit(modelfit.line_stairs, corner, [(band, path)], "compare_path")
            blocks = pool.submit(modelfit.fit_line_blocks, corner, results, band, vctrl, stairs, 1)
            along = along.result()[band]
            blocks.result()
        finally:
            linechar.JOBS = jobs
    inside = modelfit.stair_curve(along, least=4)
    outside = [point for point in modelfit.stair_curve(stairs)
               if not path[0] - modelfit.PATH_STEP < point[0] < path[-1] + modelfit.PATH_STEP]
    return {band: sorted(inside + outside)}, (band,)


def fitted_parameters(corner, title, plan):
    """Fit every block, the line at the points that plan(corner, levels, results) runs, and write the parameter
    file with the cells' fingerprint."""
    levels, results = modelfit.fit_blocks(corner, workers(2))
    curves, measured = plan(corner, levels, results)
    values = modelfit.parameters(corner, levels, curves, results, measured)
    params = corner.folder / "params.txt"
    modelfit.write_parameters(params, values, title, cellhash.header_line())
    return params, levels, curves, results


def print_blocks(results):
    """The fitted figures of the regulator, the step run and the PFD."""
    step = results["step"]
    print(f"regulator_pole_mhz = {1e-6 / (2 * math.pi * step['tau']):.1f}")
    print(f"regulator_lag_ps = {step['lag'] * 1e12:.1f}")
    print(f"regulator_pole_min_mhz = {min(entry[1] for entry in results['regulator']) * 1e-6:.1f}")
    fall, drop = modelfit.fall_rate(results, step["level"])
    print(f"regulator_fall_mv_per_ns = {fall * 1e-6:.2f}")
    print(f"regulator_drop_mv = {drop * 1e3:.2f}")
    print(f"line_current_ua = {np.interp(step['level'], *zip(*[(v, i) for v, _, i in results['line_load']])) * 1e6:.1f}")
    print(f"line_step_gain_ps_per_v = {-step['gain'] * 1e12:.1f}")
    print(f"lead_share = {step['lead_share']:.3f}")
    print(f"pfd_overlap_ps = {results['pfd']['overlap']:.2f}")
    print(f"pfd_delay_ps = {results['pfd']['delay']:.2f}")
    for error, gain in modelfit.pfd_gains(results):
        print(f"pfd_gain_{error:g}ps = {gain:.3f}")


def loop_factors(corner, curves, results):
    """beta = K * I_CP / C at vmid in every band, from the fitted points."""
    points, pump = results["pump"]
    cap = modelfit.filter_at(results, points["vmid"])
    factors = {}
    for band, curve in curves.items():
        levels = [level for level, _ in curve]
        delays = [delay for _, delay in curve]
        if not levels[0] < points["vmid"] < levels[-1]:
            print(f"* band {band} keeps its edges only from {levels[0]:.3f} to {levels[-1]:.3f} V, no factor at vmid")
            continue
        near = points["vmid"] + np.array([-1e-3, 1e-3])
        slope = -np.diff(modelfit.monotone_cubic(levels, delays, near))[0] / 2e-3
        i_cp = sum(pump[band]["vmid"]) / 2
        factors[band] = slope * i_cp / cap
    return factors


def model_bench(corner):
    title = (f"generated by benches/model.py at {corner.name}: make model CORNER={corner.name}, then copy params.txt "
             f"from its run folder")
    params, levels, curves, results = fitted_parameters(corner, title, every_band)
    for band, beta in loop_factors(corner, curves, results).items():
        print(f"beta_vmid_b{band} = {beta:.4f}")
    print(f"filter_ff = {modelfit.filter_at(results, levels['vmid']) * 1e15:.1f}")
    print_blocks(results)
    print(f"preset_tau_ns = {results['preset']:.3f}")
    leak, hold, hold_cycles = hold_figures(curves, results["leak"], min(cap for _, cap in results["cap"]))
    print(f"filter_leak_na = {leak * 1e9:.4f}")
    print(f"filter_hold_ns = {hold * 1e9:.1f}")
    print(f"hold_cycles = {hold_cycles}")
    # The preset must come inside the hold, or a standby just short of it ends with the line drifted.
    print(f"hold_margin_cycles = {hold_cycles - preset_after(LOGIC.read_text())}")

    binary = build(corner.folder)
    # Every run goes ahead when one fails, so that the log shows all that the corner gives.
    cold = {}
    relock = {}
    failures = []
    for key, frequency in FREQUENCIES.items():
        try:
            cold[key], fraction, relock[key] = closed_loop(binary, params, corner.folder, key, frequency)
        except measure.MeasurementError as error:
            failures.append(str(error))
            continue
        print(f"cold_start_ns_{key} = {cold[key]:.1f}")
        print(f"bw_fraction_{key} = {fraction:.4f}")
        print(f"relock_cycles_{key} = {relock[key]}")
    period_ps, flagged = below_range(binary, params, corner.folder, curves)
    print(f"below_range_period_ps = {period_ps:.1f}")
    print(f"below_range_flagged = {flagged}")
    if failures:
        raise measure.MeasurementError("; ".join(failures))
    print(f"cold_start_ns = {measure.worst(cold)[1]:.1f}")
    print(f"relock_cycles = {measure.worst(relock)[1]}")


# Compare bench

def lock_point(curves, period):
    """Band holding one period furthest from both of its ends, and the vctrl that gives it."""
    margins = {}
    for band, curve in curves.items():
        delays = [delay for _, delay in curve]
        margins[band] = min(period - min(delays), max(delays) - period)
    band = max(sorted(margins), key=margins.get)
    if margins[band] <= 0:
        raise measure.MeasurementError(f"no band reaches {period * 1e12:.0f} ps")
    levels, delays = zip(*curves[band])
    return band, measure.interpolate_crossing(levels, delays, period)


def clock_source(period, step, step_edge, edges, edge=15e-12):
    """PWL clock: rising edges every period, and every period + step from edge number step_edge on."""
    times = []
    rise = period / 2
    points = ["0 0"]
    for index in range(edges):
        length = period if index < step_edge else period + step
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{rise + length / 2:.6e} {{vdd}}",
                   f"{rise + length / 2 + edge:.6e} 0"]
        times.append(rise + edge / 2)
        rise += length
    return "Vclk clk_src 0 PWL(" + " ".join(points) + ")", times


def enable_time(release, period=COMPARE_PERIOD):
    """When the compare run's pfd_en source rises, for a line released on the input's fall at `release`."""
    cycles = release / period
    if abs(cycles - round(cycles)) > 1e-6:
        raise SimulationError(f"the release at {release * 1e12:.1f} ps is not on the input's fall")
    return release + COMPARE_HOLD * period + COMPARE_ENABLE_DELAY


def transistor_step(corner, band, vctrl):
    """Line delay of each edge after the release, and the index of the first edge after the step."""
    period = COMPARE_PERIOD
    release = COMPARE_RELEASE * period
    step_edge = int(round(release / period)) + COMPARE_HOLD + COMPARE_SETTLE
    edges = step_edge + COMPARE_AFTER + 2
    source, times = clock_source(period, COMPARE_STEP, step_edge, edges)
    levels = macro.band_levels(band) | {"psel0": 1} | {f"icode{bit}": (COMPARE_ICODE >> bit) & 1 for bit in range(6)}
    enable = enable_time(release, period)
    drivers = macro.drivers(period, levels, rising={"line_en": release, "pfd_en": enable})
    drivers, count = re.subn(r"^Vclk clk_src 0 PULSE\(.*\)$", source, drivers, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("the macro's clock source line was not found")
    stop = times[-1] + period
    saves = ["v(xdut.xline.tap0p)", "v(xdut.xline.tap8p)", "v(xdut.vreg)", "v(xdut.vctrl)"]
    text = "\n".join([
        macro.preamble(corner, "* step response of the transistor loop"),
        drivers,
        f".ic v(xdut.vctrl)={vctrl:.6f}",
        startup.initial_conditions(startup.operating_point(corner, vctrl, band, "compare_op"),
                                   lambda node: "xdut." + node),
        # The transistor loop's time constant at tt was 4% shorter with a 2.5 ps step than with 1 ps, and 0.9%
        # shorter with 1.25 ps (its area figure 1.9%), so this run keeps the finer step.
        transient(saves, period / 50, stop, FINEST_STEP, "compare.txt"),
    ])
    output = corner.folder / "compare.txt"
    output.unlink(missing_ok=True)
    run(text, corner.folder, "compare", minutes=55)
    table = read_table(output)
    time = table["time"]
    level = table["v(xdut.vreg)"] / 2
    start = measure.crossings(time, table["v(xdut.xline.tap0p)"] - level, 0, "rise")
    finish = measure.crossings(time, table["v(xdut.xline.tap8p)"] - level, 0, "rise")
    delays = measure.paired_delays(start[start > release], finish[finish > release])
    launched = start[start > release][:delays.size]
    after = np.nonzero(launched > times[step_edge + 1])[0]
    if after.size < COMPARE_AFTER - 2:
        raise measure.MeasurementError(f"{after.size} line edges after the step, {COMPARE_AFTER - 2} expected")
    return delays * 1e12, int(after[0])


def model_step(corner, params, band, vctrl):
    binary = build(corner.folder)
    _, table = simulate(binary, params, corner.folder, "run_step", scenario="step",
                        period_ps=f"{COMPARE_PERIOD * 1e12:.4f}", step_ps=f"{COMPARE_STEP * 1e12:.4f}",
                        band=band, vctrl_start=f"{vctrl:.5f}", icode=COMPARE_ICODE, hold=COMPARE_HOLD,
                        settle=COMPARE_SETTLE, after=COMPARE_AFTER + 8)
    launched = table["launched"] > 0.5
    delays = table["delay"][launched]
    index = step_index(table["period"][launched], COMPARE_STEP * 1e12)
    return delays, index


def compare_bench(corner):
    title = f"generated by benches/model.py --compare at {corner.name} (the compare bench)"
    corner.line_step = modelfit.FINE_LINE_STEP
    params, levels, curves, results = fitted_parameters(corner, title, compare_band)
    band, vctrl = lock_point(curves, COMPARE_PERIOD)
    print(f"compare_band = {band}")
    print(f"compare_vctrl_v = {vctrl:.4f}")
    print_blocks(results)
    at_lock, along, rise = path_slopes(curves[band], vctrl, 0.02)
    print(f"line_path_gain_ps_per_v = {at_lock * 1e12:.1f}")
    print(f"line_path_mean_gain_ps_per_v = {along * 1e12:.1f}")
    print(f"line_path_gain_rise_pct_per_mv = {rise * 0.1:.3f}")

    delays, index = transistor_step(corner, band, vctrl)
    with open(corner.folder / "compare_delays.txt", "w") as stream:
        stream.write("\n".join(f"{value:.3f}" for value in delays))
    print(f"transistor_static_before_ps = {delays[index - 4:index].mean() - COMPARE_PERIOD * 1e12:.3f}")
    print(f"transistor_move_ps = {delays[-4:].mean() - delays[index - 4:index].mean():.3f}")

    delays_model, index_model = model_step(corner, params, band, vctrl)
    print(f"model_move_ps = {delays_model[-4:].mean() - delays_model[index_model - 4:index_model].mean():.3f}")

    # Every fit is tried before any failure is raised, so the log shows every figure the corner gives.
    taus = {}
    areas = {}
    failures = []
    try:
        settled_before(delays, index)
    except measure.MeasurementError as error:
        failures.append(f"transistor step: {error}")
    for name, sequence in (("transistor", delays[index:]), ("model", delays_model[index_model:])):
        try:
            taus[name] = decay_cycles(sequence)
            print(f"tau_cycles_{name} = {taus[name]:.3f}")
        except measure.MeasurementError as error:
            failures.append(f"{name} step: {error}")
        try:
            areas[name] = area_cycles(sequence)
            print(f"area_tau_cycles_{name} = {areas[name]:.3f}")
        except measure.MeasurementError as error:
            failures.append(f"{name} step, area: {error}")
    try:
        rms = rms_difference(delays_model, delays, index_model, index)
    except measure.MeasurementError as error:
        failures.append(f"cycle by cycle: {error}")
    if failures:
        raise measure.MeasurementError("; ".join(failures))
    print(f"step_error_pct = {abs(taus['model'] - taus['transistor']) / taus['transistor'] * 100:.2f}")
    print(f"area_tau_error_pct = {abs(areas['model'] - areas['transistor']) / areas['transistor'] * 100:.2f}")
    print(f"rms_difference_ps = {rms:.3f}")


def main():
    corner = Corner()
    before = child_cpu_seconds()
    try:
        if "--compare" in sys.argv[1:]:
            compare_bench(corner)
        else:
            model_bench(corner)
    finally:
        print(f"cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError, IndexError) as error:
        print(f"Error: {error}")
        sys.exit(1)
