import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import interp  # noqa: E402
import macrocut  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
LSB = PERIOD / 64
VDD = 0.7
VREG = 0.5

# buffered tap 0 after the clock source edge, clk_out after the launching phase at weight 0, iout ahead of
# clk_out, and how long before its clk_out edge the code at the pins still sets it
TAP_PHASE = 150e-12
OUTPUT_DELAY = 70e-12
BUFFER_DELAY = 20e-12
DECISION = 40e-12
PIN_LAG = 12e-12
CLK_IN_LAG = 20e-12


def ideal(offset=40e-12, period=PERIOD):
    """Delays of a perfect interpolator, modulo the period."""
    return np.mod(offset + np.arange(64) * period / 64, period)


# linearity of known delays

def test_ideal_interpolator_is_linear():
    figures = interp.summary(ideal(), PERIOD)
    assert figures["dnl_lsb"] < 1e-9
    assert figures["reversals"] == 0
    assert figures["inl_lsb"] < 1e-9


def test_one_code_late_is_caught_with_its_code_and_sign():
    delays = ideal()
    delays[21] += 0.6 * LSB
    dnl, inl = interp.linearity(delays, PERIOD)
    assert dnl[21] == pytest.approx(0.6, abs=1e-6)
    assert dnl[22] == pytest.approx(-0.6, abs=1e-6)
    assert np.max(np.abs(np.delete(dnl, [21, 22]))) < 1e-6
    figures = interp.summary(delays, PERIOD)
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert figures["worst_code"] in (21, 22)
    assert figures["inl_worst_code"] == 21
    assert figures["inl_signed_lsb"] > 0.55
    assert figures["reversals"] == 0


def test_one_code_early_gives_the_opposite_sign():
    delays = ideal()
    delays[21] -= 0.6 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["inl_worst_code"] == 21
    assert figures["inl_signed_lsb"] < -0.55


def test_a_factor_of_two_in_the_period_is_caught():
    # steps of T/32 measured against an LSB of T/64
    assert interp.summary(ideal(period=2 * PERIOD)[:64] % PERIOD, PERIOD)["dnl_lsb"] > 0.9
    # the right steps judged with twice the period
    assert interp.summary(ideal(), 2 * PERIOD)["dnl_lsb"] >= 0.5 - 1e-9


def test_one_reversal_is_found_and_counted():
    delays = ideal()
    delays[37] -= 1.5 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["reversals"] == 1
    dnl, _ = interp.linearity(delays, PERIOD)
    assert dnl[37] == pytest.approx(-1.5, abs=1e-6)


def test_the_wrap_from_code_63_to_0_is_counted():
    # code 63 late by 1.5 LSB: its own step is 2.5 LSB and the wrap into code 0 steps back
    delays = ideal()
    delays[63] += 1.5 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["reversals"] == 1
    assert figures["worst_code"] in (63, 0)
    dnl, _ = interp.linearity(delays, PERIOD)
    assert dnl[0] == pytest.approx(-1.5, abs=1e-6)


def test_the_wrap_alone_sets_the_dnl():
    # a line a little short of one period leaves the wrap step long and every other step exact
    delays = ideal()
    delays[1:] -= 0.3 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["worst_code"] == 1
    delays = ideal() - 0.3 * LSB * (np.arange(64) == 0)
    figures = interp.summary(delays, PERIOD)
    assert figures["worst_code"] in (0, 1)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_delays_across_the_clock_edge_keep_their_steps():
    delays = ideal(offset=200e-12)
    assert np.any(delays < 100e-12)
    assert interp.summary(delays, PERIOD)["dnl_lsb"] < 1e-9


@pytest.mark.parametrize("small, large", [(10, 40), (40, 10)])
def test_worst_code_is_the_larger_error_in_either_order(small, large):
    delays = ideal()
    delays[small] += 0.2 * LSB
    delays[large] += 0.45 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["worst_code"] in (large, large + 1)
    assert figures["dnl_lsb"] == pytest.approx(0.45, abs=1e-6)
    assert figures["inl_worst_code"] == large


def test_wrong_number_of_delays_fails():
    with pytest.raises(measure.MeasurementError):
        interp.summary(ideal()[:63], PERIOD)
    delays = ideal()
    delays[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        interp.summary(delays, PERIOD)


# operating point and lock

def square(time, rises, high, width, edge=8e-12):
    """Trapezoid pulses from 0 to high, each crossing high/2 at a time in rises and falling width later."""
    rises = np.sort(np.asarray(rises, dtype=float))
    points = [(-1.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (rise + width - edge / 2, high),
                   (rise + width + edge / 2, 0.0)]
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def test_tap_lag_of_a_known_edge():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = PERIOD / 2 + 37e-12 + np.arange(16) * PERIOD
    tap = square(time, rises, VDD, PERIOD / 2)
    lag = interp.tap_lag(time, tap, np.full(time.shape, VDD), PERIOD, 0.5e-9)
    assert lag == pytest.approx(37e-12, abs=0.1e-12)


def test_tap_lag_past_a_period_wraps():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = PERIOD / 2 + 180e-12 + np.arange(16) * PERIOD
    tap = square(time, rises, VDD, PERIOD / 2)
    assert interp.tap_lag(time, tap, np.full(time.shape, VDD), PERIOD, 0.5e-9) == pytest.approx(180e-12, abs=0.1e-12)


def test_tap_lag_without_edges_fails():
    time = np.arange(0, 4e-9, 0.25e-12)
    with pytest.raises(measure.MeasurementError):
        interp.tap_lag(time, np.zeros_like(time), np.full(time.shape, VDD), PERIOD, 0.5e-9)


def test_tap_lag_of_a_drifting_edge_fails():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = PERIOD / 2 + 20e-12 + np.arange(15) * PERIOD * 1.05
    tap = square(time, rises, VDD, PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        interp.tap_lag(time, tap, np.full(time.shape, VDD), PERIOD, 0.5e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_pick_point_interpolates_in_either_order(order):
    # line slower at lower vctrl: 300 ps at 0.3 V, 200 ps at 0.4 V
    levels = list(np.array([0.3, 0.4])[order])
    delays = list(np.array([300e-12, 200e-12])[order])
    vctrl, slope = interp.pick_point(levels, delays, 250e-12)
    assert vctrl == pytest.approx(0.35)
    assert slope == pytest.approx(-1e-9)


def test_pick_point_takes_the_slope_of_its_own_interval():
    vctrl, slope = interp.pick_point([0.2, 0.3, 0.4], [400e-12, 300e-12, 280e-12], 290e-12)
    assert vctrl == pytest.approx(0.35)
    assert slope == pytest.approx(-0.2e-9)
    vctrl, slope = interp.pick_point([0.2, 0.3, 0.4], [400e-12, 300e-12, 280e-12], 350e-12)
    assert vctrl == pytest.approx(0.25)
    assert slope == pytest.approx(-1e-9)


def test_pick_point_skips_a_level_without_a_line():
    vctrl, _ = interp.pick_point([0.2, 0.3, 0.4], [float("nan"), 300e-12, 200e-12], 275e-12)
    assert vctrl == pytest.approx(0.325)


def test_pick_point_with_one_level_fails():
    with pytest.raises(measure.MeasurementError):
        interp.pick_point([0.3, 0.4], [300e-12, float("nan")], 250e-12)


def test_secant_step_lands_on_a_straight_curve():
    # d8 - d0 = 250 ps at 0.35 V, falling 0.8 ps a mV
    def curve(vctrl):
        return 250e-12 - 0.8e-9 * (vctrl - 0.35)

    runs = [(0.33, curve(0.33))]
    vctrl = interp.next_vctrl(runs, -2e-9, PERIOD, (0.2, 0.45))
    runs.append((vctrl, curve(vctrl)))
    assert interp.next_vctrl(runs, -2e-9, PERIOD, (0.2, 0.45)) == pytest.approx(0.35, abs=1e-9)


def test_first_lock_step_follows_the_slope():
    assert interp.next_vctrl([(0.30, 254e-12)], -1e-9, PERIOD, (0.2, 0.45)) == pytest.approx(0.304)
    assert interp.next_vctrl([(0.30, 246e-12)], -1e-9, PERIOD, (0.2, 0.45)) == pytest.approx(0.296)


def test_lock_step_stays_near_the_window():
    assert interp.next_vctrl([(0.30, 600e-12)], -1e-9, PERIOD, (0.2, 0.45)) == pytest.approx(0.45 + interp.WIDENING)


def test_lock_step_on_a_curve_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasurementError):
        interp.next_vctrl([(0.30, 254e-12)], 1e-9, PERIOD, (0.2, 0.45))


def test_detector_delay_of_a_known_pair():
    time = np.arange(0, 3e-9, 0.25e-12)
    d0 = square(time, 0.4e-9 + np.arange(10) * PERIOD, VDD, PERIOD / 2)
    d8 = square(time, 0.4e-9 + PERIOD + 0.3e-12 + np.arange(10) * PERIOD, VDD, PERIOD / 2)
    delays = interp.detector_delays(time, d0, d8, VDD, PERIOD, 0.0)
    assert np.allclose(delays, PERIOD + 0.3e-12, atol=0.01e-12)
    swapped = interp.detector_delays(time, d8, d0, VDD, PERIOD, 0.0)
    assert np.allclose(swapped, PERIOD - 0.3e-12, atol=0.01e-12)


def test_detector_delay_without_d8_fails():
    time = np.arange(0, 3e-9, 0.25e-12)
    d0 = square(time, 0.4e-9 + np.arange(10) * PERIOD, VDD, PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        interp.detector_delays(time, d0, np.zeros_like(time), VDD, PERIOD, 0.0)


# deck

def test_cut_macro_keeps_the_detector_loads():
    text = macrocut.cut_macro(interp.CUT)
    instances = {line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"}
    assert not instances & set(interp.CUT)
    assert {"xline", "xint", "xout", "xldo", "xbias", "xin", "xpfd", "xel"} <= instances
    loads = [line.split() for line in text.splitlines() if line.lower().startswith("nxcp_")]
    assert any("icp" in line[1:4] for line in loads)


def test_start_leaves_out_the_cut_blocks():
    nodes = {"vreg": 0.5, "icp": 0.4, "xcp.idle": 0.3, "xldo.fb": 0.2, "vpre": 0.35}
    assert interp.start_nodes(nodes) == {"vreg": 0.5, "icp": 0.4, "xldo.fb": 0.2, "vpre": 0.35}


# code schedule

def sweep_changes(changes):
    return [change for change in changes if change[3] == "sweep"]


def test_sweep_enters_every_code_once_and_wraps():
    changes, stop = interp.schedule(PERIOD, TAP_PHASE)
    sweep = sweep_changes(changes)
    assert [new for _, _, new, _ in sweep] == list(range(1, 64)) + [0]
    assert all(new == (old + 1) % 64 for _, old, new, _ in sweep)
    moments = [moment for moment, _, _, _ in changes]
    assert np.all(np.diff(moments) >= interp.CYCLES_PER_CODE * PERIOD)
    assert stop > moments[-1] + interp.CYCLES_PER_CODE * PERIOD


@pytest.mark.parametrize("lag", [140e-12, 180e-12, 240e-12])
def test_sweep_change_lands_after_the_lower_phase(lag):
    changes, _ = interp.schedule(PERIOD, lag)
    for moment, _, code, _ in sweep_changes(changes):
        pins = moment + interp.PIN_DELAY
        lower = PERIOD / 2 + lag + (code >> 3) * PERIOD / 8
        after = np.mod(pins - lower, PERIOD)
        assert after == pytest.approx(interp.CHANGE_PHASE * PERIOD + (code & 7) * LSB, abs=1e-15)


@pytest.mark.parametrize("case", ["31_32", "32_31", "63_0", "0_63"])
def test_named_cases_cover_the_whole_cycle(case):
    changes, _ = interp.schedule(PERIOD, TAP_PHASE)
    offsets = np.sort([np.mod(moment, PERIOD) for moment, _, _, name in changes if name == case])
    assert offsets.size == interp.NAMED_OFFSETS
    gaps = np.diff(np.concatenate([offsets, [offsets[0] + PERIOD]]))
    assert np.allclose(gaps, PERIOD / interp.NAMED_OFFSETS, atol=1e-16)


def pwl_level(text, bit, moment):
    match = re.search(rf"^Vicode{bit} icode{bit}_src 0 (.*)$", text, re.MULTILINE)
    value = match.group(1)
    if not value.startswith("PWL"):
        return 0
    numbers = value[4:-1].replace("{vdd}", "1").split()
    moments = np.array(numbers[0::2], dtype=float)
    levels = np.array(numbers[1::2], dtype=float)
    return float(np.interp(moment, moments, levels))


def test_code_sources_follow_the_schedule():
    changes, stop = interp.schedule(PERIOD, TAP_PHASE)
    text = interp.code_sources(changes)
    code = 0
    probes = [1e-9]
    for moment, _, new, _ in changes:
        probes.append(moment + 20e-12)
    for probe in probes:
        before = [new for moment, _, new, _ in changes if moment < probe]
        code = before[-1] if before else 0
        assert sum(int(pwl_level(text, bit, probe)) << bit for bit in range(6)) == code


def test_sweep_alone_has_no_named_cases():
    changes, stop = interp.schedule(PERIOD, TAP_PHASE, named=False)
    assert changes == sweep_changes(changes)
    assert len(changes) == 64
    full, _ = interp.schedule(PERIOD, TAP_PHASE)
    assert stop < full[-1][0]


def test_code_sources_of_a_held_code_are_static():
    assert interp.code_sources([]).count("PWL") == 0


def test_code_sources_out_of_sequence_fail():
    with pytest.raises(spicerun.SimulationError):
        interp.code_sources([(1e-9, 0, 5, "sweep"), (2e-9, 7, 8, "sweep")])


# waveforms of a whole run

def code_at(changes, moment):
    """Code at the icode pins at a moment."""
    code = 0
    for change, _, new, _ in changes:
        if change + PIN_LAG <= moment:
            code = new
    return code


def waveforms(first_error=None, held_error=None, in_flight_error=None, skew=None, period=PERIOD, named=True,
              given=None):
    """A run's waveforms. clk_out follows the lower phase of its code by OUTPUT_DELAY plus a 64th of a period
    per weight step, and its code is the one at the pins DECISION before the edge. first_error(index) moves
    the first edge launched after change `index`, held_error(code) every other edge of the code,
    in_flight_error(index) an edge in flight at change `index`, and skew(code) adds to d8's delay. given is
    (changes, initial code, stop) in place of the sweep's schedule."""
    lsb = period / 64
    if given is None:
        changes, stop = interp.schedule(period, TAP_PHASE, named)
        initial = 0
    else:
        changes, initial, stop = given
    time = np.arange(0, stop + period, 0.5e-12)
    cycles = np.arange(int(stop / period) + 2) * period
    table = {"time": time, "v(clk_in)": square(time, period / 2 + CLK_IN_LAG + cycles, VDD, period / 2)}
    for index in range(8):
        table[f"v(xdut.ip{index})"] = square(time, period / 2 + TAP_PHASE + index * period / 8 + cycles, VDD,
                                             period / 2)
    pin_times = [moment + PIN_LAG for moment, _, _, _ in changes]
    for bit in range(6):
        points = [(-1.0, VDD * ((initial >> bit) & 1))]
        for moment, (_, old, new, _) in zip(pin_times, changes):
            before, after = (old >> bit) & 1, (new >> bit) & 1
            if before != after:
                points += [(moment - 4e-12, VDD * before), (moment + 4e-12, VDD * after)]
        moments, values = zip(*points)
        table[f"v(icode{bit})"] = np.interp(time, moments, values)

    # every edge each code would make, kept where its code is at the pins at its decision
    edges = []
    bounds = [0.0] + pin_times + [stop + period]
    codes = [initial] + [new for _, _, new, _ in changes]
    for code, start, end in zip(codes, bounds[:-1], bounds[1:]):
        lattice = period / 2 + TAP_PHASE + (code >> 3) * period / 8 + OUTPUT_DELAY + (code & 7) * lsb + cycles
        for edge in lattice[(lattice - DECISION >= start) & (lattice - DECISION < end)]:
            error = held_error(code) if held_error else 0.0
            edges.append([edge, error])
    edges.sort()
    kept = []
    for edge in edges:
        if kept and edge[0] - kept[-1][0] < period / 2:
            continue
        if kept and edge[0] - kept[-1][0] > 1.5 * period:
            kept.append([kept[-1][0] + period, 0.0])
        kept.append(edge)

    # moved edges: the first launched after a change, or one in flight at it
    for index, pin in enumerate(pin_times):
        old, new = changes[index][1], changes[index][2]
        launches = period / 2 + TAP_PHASE + (new >> 3) * period / 8 + cycles
        launches = launches[launches >= pin]
        earlier = period / 2 + TAP_PHASE + (old >> 3) * period / 8 + cycles
        earlier = earlier[earlier < pin][-1]
        flight = next(edge for edge in kept if edge[0] > earlier)
        if flight[0] <= pin:
            flight = None
        if in_flight_error and flight is not None:
            flight[1] += in_flight_error(index)
        if first_error:
            for launch in launches[:2]:
                edge = next(edge for edge in kept if edge[0] > launch)
                if edge is not flight:
                    edge[1] += first_error(index)
                    break

    moments = np.array([edge + error for edge, error in kept])
    table["v(clk_out)"] = square(time, moments, VDD, period / 2)
    decisions = moments - BUFFER_DELAY
    table["v(xdut.iout)"] = square(time, decisions, VDD, period / 2)

    # taps: d0 25 ps after tap 0, d8 25 ps plus skew(code) after tap 8, one period later
    tap0 = period / 2 + TAP_PHASE - 40e-12 + cycles
    tap8 = tap0 + period + 0.2e-12
    d8 = [edge + 25e-12 + (skew(code_at(changes, edge)) if skew else 0.0) for edge in tap8]
    table["v(xdut.xline.tap0p)"] = square(time, tap0, VREG, period / 2)
    table["v(xdut.xline.tap0n)"] = VREG - table["v(xdut.xline.tap0p)"]
    table["v(xdut.xline.tap8p)"] = square(time, tap8, VREG, period / 2)
    table["v(xdut.xline.tap8n)"] = VREG - table["v(xdut.xline.tap8p)"]
    table["v(xdut.d0)"] = square(time, tap0 + 25e-12, VDD, period / 2)
    table["v(xdut.d8)"] = square(time, d8, VDD, period / 2)
    table["v(xdut.vreg)"] = np.full_like(time, VREG)
    return table, changes, stop


@pytest.fixture(scope="module")
def ideal_run():
    table, changes, stop = waveforms()
    return table, changes, stop, interp.code_edges(table, PERIOD, VDD, changes, stop)


def expected_delays():
    return np.mod(TAP_PHASE + OUTPUT_DELAY - CLK_IN_LAG + np.arange(64) * LSB, PERIOD)


def test_held_delays_of_an_ideal_run(ideal_run):
    _, _, _, (held, records, windows, clearance) = ideal_run
    assert np.allclose([held[code] for code in range(64)], expected_delays(), atol=0.02e-12)
    assert clearance > interp.CLEARANCE
    assert len(records) == 96
    assert [code for code, _, _ in windows] == list(range(1, 64)) + [0]


def test_sweep_alone_is_measured_to_its_last_window():
    table, changes, stop = waveforms(named=False, period=1 / 3e9)
    held, records, windows, _ = interp.code_edges(table, 1 / 3e9, VDD, changes, stop)
    assert len(records) == 64
    assert windows[-1][0] == 0
    assert np.max(interp.first_edge_errors(records, held, 1 / 3e9)) < 0.01


def test_ideal_run_has_no_first_edge_error(ideal_run):
    _, _, _, (held, records, _, _) = ideal_run
    errors = interp.first_edge_errors(records, held, PERIOD)
    assert np.max(errors) < 0.01
    # some changes of the named cases land while an edge is in flight
    assert any(record[4] is not None for record in records if record[2] != "sweep")


def test_one_late_code_is_measured_on_its_held_cycle():
    table, changes, stop = waveforms(held_error=lambda code: 0.6 * LSB if code == 45 else 0.0)
    held, _, _, _ = interp.code_edges(table, PERIOD, VDD, changes, stop)
    expected = expected_delays()
    expected[45] += 0.6 * LSB
    assert np.allclose([held[code] for code in range(64)], expected, atol=0.02e-12)
    figures = interp.summary(np.array([held[code] for code in range(64)]), PERIOD)
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.01)
    assert figures["inl_worst_code"] == 45


def change_index(changes, old, new, case):
    return next(index for index, change in enumerate(changes) if change[1:] == (old, new, case))


def test_early_first_edge_after_the_wrap_is_caught():
    changes, _ = interp.schedule(PERIOD, TAP_PHASE)
    wrap_index = change_index(changes, 63, 0, "sweep")
    table, changes, stop = waveforms(first_error=lambda index: -1.5 * LSB if index == wrap_index else 0.0)
    held, records, _, _ = interp.code_edges(table, PERIOD, VDD, changes, stop)
    # the held edges are untouched, so code 0 is not judged on its first edge
    assert held[0] == pytest.approx(expected_delays()[0], abs=0.02e-12)
    errors = interp.first_edge_errors(records, held, PERIOD)
    assert errors[wrap_index] == pytest.approx(1.5, abs=0.01)
    assert np.max(np.delete(errors, wrap_index)) < 0.01
    figures = interp.first_edge_figures(records, errors)
    assert figures["all"] == pytest.approx((1.5, 63, 0), abs=0.01)
    assert interp.summary(np.array([held[code] for code in range(64)]), PERIOD)["reversals"] == 0


@pytest.mark.parametrize("larger", ["31_32", "63_0"])
def test_worst_first_edge_is_the_larger_in_either_order(larger):
    changes, _ = interp.schedule(PERIOD, TAP_PHASE)
    named = {case: [index for index, change in enumerate(changes) if change[3] == case][3]
             for case in ("31_32", "63_0")}
    sizes = {case: (1.3 if case == larger else 0.8) * LSB for case in named}
    moves = {named[case]: sizes[case] for case in named}
    table, changes, stop = waveforms(first_error=lambda index: moves.get(index, 0.0))
    held, records, _, _ = interp.code_edges(table, PERIOD, VDD, changes, stop)
    figures = interp.first_edge_figures(records, interp.first_edge_errors(records, held, PERIOD))
    assert figures["all"][0] == pytest.approx(1.3, abs=0.01)
    assert figures[larger][0] == pytest.approx(1.3, abs=0.01)
    other = "63_0" if larger == "31_32" else "31_32"
    assert figures[other][0] == pytest.approx(0.8, abs=0.01)


def test_edge_in_flight_outside_the_old_and_new_edges_is_caught(ideal_run):
    _, changes, _, (_, records, _, _) = ideal_run
    flying = next(index for index, record in enumerate(records) if record[4] is not None and record[2] == "31_32")
    table, changes, stop = waveforms(in_flight_error=lambda index: -2.2 * LSB if index == flying else 0.0)
    held, records, _, _ = interp.code_edges(table, PERIOD, VDD, changes, stop)
    errors = interp.first_edge_errors(records, held, PERIOD)
    assert errors[flying] > 1.1
    assert np.max(np.delete(errors, flying)) < 0.01


def test_edge_in_flight_between_the_old_and_new_edges_passes():
    records = [(31, 32, "31_32", 100e-12, 100e-12 - 0.5 * LSB)]
    held = {31: 100e-12 - LSB, 32: 100e-12}
    assert interp.first_edge_errors(records, held, PERIOD)[0] == pytest.approx(0.0)
    records = [(32, 31, "32_31", 100e-12 - LSB, 100e-12 + 0.25 * LSB)]
    assert interp.first_edge_errors(records, held, PERIOD)[0] == pytest.approx(0.25)


def test_first_edge_without_a_held_code_fails():
    with pytest.raises(measure.MeasurementError):
        interp.first_edge_errors([(31, 32, "31_32", 0.0, None)], {31: 0.0}, PERIOD)
    with pytest.raises(measure.MeasurementError):
        interp.first_edge_figures([], np.array([]))


def test_held_edge_decided_after_the_next_change_fails(ideal_run):
    table, changes, stop, (_, _, windows, _) = ideal_run
    _, _, end = windows[20]
    time = table["time"]
    outputs = interp.rises(time, table["v(clk_out)"], VDD / 2)
    decisions = interp.rises(time, table["v(xdut.iout)"], VDD / 2)
    held = decisions[decisions < end][-1]
    # the held edge decided 2 ps after the next change
    decisions = np.where(decisions == held, end + 2e-12, decisions)
    outputs = np.where(np.abs(outputs - held - BUFFER_DELAY) < 1e-12, end + 2e-12 + BUFFER_DELAY, outputs)
    table = dict(table)
    table["v(xdut.iout)"] = square(time, decisions, VDD, PERIOD / 2)
    table["v(clk_out)"] = square(time, outputs, VDD, PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        interp.code_edges(table, PERIOD, VDD, changes, stop)


def test_held_edge_without_its_decision_fails(ideal_run):
    table, changes, stop, (_, _, windows, _) = ideal_run
    _, _, end = windows[20]
    time = table["time"]
    decisions = interp.rises(time, table["v(xdut.iout)"], VDD / 2)
    held = decisions[decisions < end][-1]
    table = dict(table)
    table["v(xdut.iout)"] = square(time, decisions[decisions != held], VDD, PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        interp.code_edges(table, PERIOD, VDD, changes, stop)


def test_missed_output_edge_fails(ideal_run):
    table, changes, stop, (_, _, windows, _) = ideal_run
    _, start, end = windows[30]
    table = dict(table)
    table["v(clk_out)"] = np.where((table["time"] > start) & (table["time"] < end), 0.0, table["v(clk_out)"])
    with pytest.raises(measure.MeasurementError):
        interp.code_edges(table, PERIOD, VDD, changes, stop)


def test_missing_column_fails(ideal_run):
    table, changes, stop, _ = ideal_run
    table = {name: values for name, values in table.items() if name != "v(xdut.iout)"}
    with pytest.raises(measure.MeasurementError):
        interp.code_edges(table, PERIOD, VDD, changes, stop)


def test_short_run_fails(ideal_run):
    table, changes, stop, _ = ideal_run
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(measure.MeasurementError):
        interp.code_edges(short, PERIOD, VDD, changes, stop)


def test_sweep_change_on_a_phase_edge_fails(ideal_run):
    table, changes, stop, _ = ideal_run
    # the sources a quarter period later put the sweep changes while the selected phases differ
    moved = [(moment + PERIOD / 4, old, new, case) for moment, old, new, case in changes]
    with pytest.raises(measure.MeasurementError):
        interp.code_edges(table, PERIOD, VDD, moved, stop)


def test_garbled_wrdata_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "interp_garbled.txt")


def test_missing_wrdata_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "interp_missing.txt")


# detector tap skew over the codes

def test_known_tap_skew_per_code():
    table, changes, stop = waveforms(skew=lambda code: 0.01e-12 * code - 0.2e-12)
    _, _, windows, _ = interp.code_edges(table, PERIOD, VDD, changes, stop)
    skews = interp.tap_skews(table, windows, PERIOD, VDD)
    assert sorted(skews) == list(range(64))
    for code in range(64):
        assert skews[code] == pytest.approx(0.01e-12 * code - 0.2e-12, abs=0.02e-12)
    value, code = interp.skew_figures(skews)
    assert code == 63
    assert value == pytest.approx(0.43e-12, abs=0.02e-12)


def test_swapped_detectors_change_sign(ideal_run):
    table, changes, stop, (_, _, windows, _) = ideal_run
    skews = interp.tap_skews(table, windows, PERIOD, VDD)
    assert all(abs(value) < 0.01e-12 for value in skews.values())
    table = waveforms(skew=lambda code: 0.4e-12)[0]
    table["v(xdut.d0)"], table["v(xdut.d8)"] = table["v(xdut.d8)"], table["v(xdut.d0)"]
    for half in "pn":
        table[f"v(xdut.xline.tap0{half})"], table[f"v(xdut.xline.tap8{half})"] = (
            table[f"v(xdut.xline.tap8{half})"], table[f"v(xdut.xline.tap0{half})"])
    skews = interp.tap_skews(table, windows, PERIOD, VDD)
    assert all(value == pytest.approx(-0.4e-12, abs=0.02e-12) for value in skews.values())


def test_tap_skew_follows_the_crossing_of_the_halves(ideal_run):
    table, _, _, (_, _, windows, _) = ideal_run
    table = dict(table)
    time = table["time"]

    # tap 8's falling half 2 ps late moves its crossing 1 ps later, so d8 is 1 ps nearer its tap
    late_half = np.interp(time - 2e-12, time, table["v(xdut.xline.tap8n)"])
    table["v(xdut.xline.tap8n)"] = late_half
    skews = interp.tap_skews(table, windows, PERIOD, VDD)
    assert all(value == pytest.approx(-1e-12, abs=0.05e-12) for value in skews.values())


def test_tap_halves_together_before_the_windows_are_ignored(ideal_run):
    table, _, _, (_, _, windows, _) = ideal_run
    table = dict(table)
    time = table["time"]

    # tap 8's halves ring about each other before the first window, with no restorer edge
    before = time < windows[0][1] - 2 * PERIOD
    ringing = 0.02 * np.sin(2 * np.pi * time / 30e-12)
    table["v(xdut.xline.tap8p)"] = np.where(before, VREG / 2 + ringing, table["v(xdut.xline.tap8p)"])
    table["v(xdut.xline.tap8n)"] = np.where(before, VREG / 2 - ringing, table["v(xdut.xline.tap8n)"])
    table["v(xdut.d8)"] = np.where(before, 0.0, table["v(xdut.d8)"])
    skews = interp.tap_skews(table, windows, PERIOD, VDD)
    assert all(abs(value) < 0.02e-12 for value in skews.values())


def test_tap_skew_without_a_tap_half_fails(ideal_run):
    table, _, _, (_, _, windows, _) = ideal_run
    table = {name: values for name, values in table.items() if name != "v(xdut.xline.tap0n)"}
    with pytest.raises(measure.MeasurementError):
        interp.tap_skews(table, windows, PERIOD, VDD)


@pytest.mark.parametrize("skews", [{3: -0.3e-12, 9: 0.2e-12}, {3: 0.2e-12, 9: -0.3e-12}])
def test_worst_tap_skew_by_magnitude_in_either_order(skews):
    value, code = interp.skew_figures(skews)
    assert code == min(skews, key=lambda item: skews[item])
    assert value == pytest.approx(0.3e-12)


def test_missing_restorer_edges_fail(ideal_run):
    table, _, _, (_, _, windows, _) = ideal_run
    code, start, end = windows[10]
    table = dict(table)
    table["v(xdut.d8)"] = np.where((table["time"] > start - PERIOD) & (table["time"] < end + PERIOD), 0.0,
                                   table["v(xdut.d8)"])
    with pytest.raises(measure.MeasurementError):
        interp.tap_skews(table, windows, PERIOD, VDD)


def test_tap_skew_without_a_detector_column_fails(ideal_run):
    table, _, _, (_, _, windows, _) = ideal_run
    table = {name: values for name, values in table.items() if name != "v(xdut.d8)"}
    with pytest.raises(measure.MeasurementError):
        interp.tap_skews(table, windows, PERIOD, VDD)


def test_no_tap_skews_fail():
    with pytest.raises(measure.MeasurementError):
        interp.skew_figures({})


def test_garbled_tap_waveforms_fail():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "interp_taps_garbled.txt")


# small deck: schedules

SEGMENT = ("31_32", "32_31")


def test_segment_lands_where_the_schedule_puts_its_changes():
    changes, initial, settled, end = interp.segment_schedule(PERIOD, TAP_PHASE, SEGMENT)
    named = [change for change in interp.schedule(PERIOD, TAP_PHASE)[0] if change[3] in SEGMENT]
    assert changes[0][3] == "bridge" and (initial, changes[0][2]) == (32, 31)
    judged = changes[1:]
    assert [change[1:] for change in judged] == [change[1:] for change in named]
    shifts = np.array([moment for moment, _, _, _ in judged]) - np.array([moment for moment, _, _, _ in named])
    assert np.allclose(np.mod(shifts + PERIOD / 2, PERIOD) - PERIOD / 2, 0.0, atol=1e-16)
    assert changes[0][0] >= settled + (interp.HOLD_CYCLES + 1) * PERIOD
    assert judged[0][0] >= changes[0][0] + (interp.HOLD_CYCLES + 1) * PERIOD
    assert end > judged[-1][0] + interp.CYCLES_PER_CODE * PERIOD


def test_difference_run_holds_both_codes_before_each_change():
    worst = [(3.1e-9, 63, 0, "63_0"), (5.37e-9, 32, 31, "32_31")]
    changes, initial, settled, end = interp.difference_schedule(PERIOD, TAP_PHASE, worst)
    assert initial == 0
    assert [change[1:] for change in changes] == [(0, 63, "bridge"), (63, 0, "63_0"), (0, 31, "bridge"),
                                                  (31, 32, "bridge"), (32, 31, "32_31")]
    for (moment, _, _, _), (given, _, _, _) in zip([changes[1], changes[4]], worst):
        assert np.mod(moment - given + PERIOD / 2, PERIOD) - PERIOD / 2 == pytest.approx(0.0, abs=1e-16)
    moments = [settled] + [moment for moment, _, _, _ in changes]
    cases = ["bridge"] + [case for _, _, _, case in changes]
    for start, finish, case in zip(moments, moments[1:], cases):
        assert finish - start >= (interp.HOLD_CYCLES + (case == "bridge")) * PERIOD - 1e-18
    assert end >= moments[-1] + interp.HOLD_CYCLES * PERIOD


def test_code_sources_start_at_the_initial_code():
    text = interp.code_sources([(1e-9, 32, 31, "bridge")], initial=32)
    assert sum(int(pwl_level(text, bit, 0.5e-9)) << bit for bit in range(6)) == 32
    assert sum(int(pwl_level(text, bit, 1.5e-9)) << bit for bit in range(6)) == 31
    held = interp.code_sources([], initial=5)
    assert "Vicode0 icode0_src 0 {vdd}" in held and "Vicode1 icode1_src 0 0" in held


# small deck: first edges

def bridged(first_error=None, held_error=None):
    changes, initial, settled, end = interp.segment_schedule(PERIOD, TAP_PHASE, SEGMENT)
    table, _, _ = waveforms(first_error=first_error, held_error=held_error, given=(changes, initial, end))
    return table, changes, initial, settled, end


def test_small_deck_first_edges_of_an_ideal_run():
    table, changes, initial, settled, end = bridged()
    held, records = interp.bridged_edges(table, PERIOD, VDD, changes, end, initial, settled)
    assert set(held) == {31, 32}
    assert held[31] == pytest.approx(expected_delays()[31], abs=0.02e-12)
    assert held[32] == pytest.approx(expected_delays()[32], abs=0.02e-12)
    assert len(records) == 2 * interp.NAMED_OFFSETS
    assert np.max(interp.first_edge_errors(records, held, PERIOD)) < 0.01


@pytest.mark.parametrize("error", [2 * LSB, -2 * LSB])
def test_small_deck_first_edge_of_a_known_change(error):
    table, changes, initial, settled, end = bridged(first_error=lambda index: error if index == 6 else 0.0)
    held, records = interp.bridged_edges(table, PERIOD, VDD, changes, end, initial, settled)
    errors = interp.first_edge_errors(records, held, PERIOD)
    assert errors[5] == pytest.approx(2.0, abs=0.02)
    assert np.max(np.delete(errors, 5)) < 0.01
    worst = interp.worst_by_direction(changes[1:], records, errors)
    direction = "up" if changes[6][3] == "31_32" else "down"
    assert worst[direction][1:4] == changes[6][1:] and worst[direction][4] == pytest.approx(2.0, abs=0.02)


def test_small_deck_held_edge_comes_from_the_bridges():
    table, changes, initial, settled, end = bridged(held_error=lambda code: 0.5 * LSB if code == 31 else 0.0)
    held, _ = interp.bridged_edges(table, PERIOD, VDD, changes, end, initial, settled)
    assert held[31] - held[32] == pytest.approx(expected_delays()[31] - expected_delays()[32] + 0.5 * LSB,
                                                abs=0.02e-12)


def test_small_deck_without_an_icode_pin_fails():
    table, changes, initial, settled, end = bridged()
    del table["v(icode3)"]
    with pytest.raises(measure.MeasurementError):
        interp.bridged_edges(table, PERIOD, VDD, changes, end, initial, settled)


def test_small_deck_with_a_short_bridge_fails():
    table, changes, initial, settled, end = bridged()
    with pytest.raises(measure.MeasurementError):
        interp.bridged_edges(table, PERIOD, VDD, changes, end, initial, changes[0][0] - PERIOD)


def test_small_deck_with_the_wrong_initial_code_fails():
    table, changes, _, settled, end = bridged()
    with pytest.raises(measure.MeasurementError):
        interp.bridged_edges(table, PERIOD, VDD, changes, end, 31, settled)


# deck difference

@pytest.mark.parametrize("full, small, expected, direction", [
    ({"up": 1.0, "down": 3.0}, {"up": 1.05, "down": 2.8}, 0.2, "down"),
    ({"up": 1.05, "down": 2.8}, {"up": 1.0, "down": 3.0}, 0.2, "down"),
    ({"up": 4.0, "down": 3.0}, {"up": 4.3, "down": 3.1}, 0.3, "up"),
    ({"up": 4.3, "down": 3.1}, {"up": 4.0, "down": 3.0}, 0.3, "up"),
])
def test_deck_difference_is_the_larger_direction(full, small, expected, direction):
    assert interp.deck_difference(full, small) == (pytest.approx(expected, abs=1e-9), direction)


def test_deck_difference_of_other_directions_fails():
    with pytest.raises(measure.MeasurementError):
        interp.deck_difference({"up": 1.0, "down": 2.0}, {"up": 1.0})


def test_worst_by_direction_without_a_direction_fails():
    changes = [(1e-9, 31, 32, "31_32")]
    records = [(31, 32, "31_32", 1e-10, None)]
    with pytest.raises(measure.MeasurementError):
        interp.worst_by_direction(changes, records, [0.5])


# small deck: replay of the held line

def held_line(periods=4.5, period=PERIOD, stretch=1.0):
    """A held run's REPLAYED columns: each tap half a sine of the period with a phase of its own, vreg a
    constant with a ripple at twice the input frequency."""
    time = np.sort(np.concatenate([np.arange(0, periods * period, 1.7e-12), [periods * period]]))
    table = {"time": time}
    for index, name in enumerate(interp.REPLAYED[:-1]):
        table[name] = 0.25 + 0.2 * np.sin(2 * np.pi * time / (period * stretch) + 0.37 * index)
    table["v(xdut.vreg)"] = VREG + 0.004 * np.cos(4 * np.pi * time / period)
    return table


def replayed(text, node, moment):
    """Value of the behavioural source on node at moment, read back from replay.inc."""
    match = re.search(rf"^Breplay_\w+ {re.escape(node)} 0 V = pwl\(time - (\S+) \* floor\(time / (\S+)\),\n"
                      rf"((?:\+ .*\n)+)", text, re.MULTILINE)
    period = float(match.group(1).rstrip(","))
    assert float(match.group(2).rstrip("),")) == period
    body = " ".join(line[1:] for line in match.group(3).splitlines())
    numbers = np.array(body.replace(",", " ").replace(")", " ").split(), dtype=float)
    return float(np.interp(moment - period * np.floor(moment / period), numbers[0::2], numbers[1::2]))


def test_replay_repeats_the_known_waveform():
    table = held_line()
    times, values, seam = interp.replay_tile(table, PERIOD)
    assert times[0] == 0 and times[-1] == PERIOD
    assert seam < 0.1e-3
    assert len(times) < len(table["time"]) / 3
    text = interp.replay_sources(times, values)
    assert text.count("Breplay_") == len(interp.REPLAYED)
    for index, name in enumerate(interp.REPLAYED[:-1]):
        node = name[2:-1]
        for moment in (3e-12, 101e-12, 1.234e-9, 7.777e-9):
            expected = 0.25 + 0.2 * np.sin(2 * np.pi * moment / PERIOD + 0.37 * index)
            assert replayed(text, node, moment) == pytest.approx(expected, abs=0.5e-3)
    assert replayed(text, "xdut.vreg", 2.5e-9 + 62.5e-12) == pytest.approx(VREG - 0.004, abs=0.3e-3)


def test_replay_of_a_run_that_does_not_repeat_fails():
    with pytest.raises(measure.MeasurementError):
        interp.replay_tile(held_line(stretch=1.05), PERIOD)


def test_replay_of_a_short_run_fails():
    with pytest.raises(measure.MeasurementError):
        interp.replay_tile(held_line(periods=1.5), PERIOD)


def test_replay_without_a_tap_half_fails():
    table = held_line()
    del table["v(xdut.xline.tap5n)"]
    with pytest.raises(measure.MeasurementError):
        interp.replay_tile(table, PERIOD)


def test_replay_with_a_value_that_is_not_a_number_fails():
    table = held_line()
    table["v(xdut.vreg)"][40] = np.nan
    with pytest.raises(measure.MeasurementError):
        interp.replay_tile(table, PERIOD)


def test_garbled_replay_table_fails():
    with pytest.raises(spicerun.SimulationError):
        interp.read_replay(CASES / "interp_replay_garbled.txt", PERIOD)


def test_missing_replay_table_fails():
    with pytest.raises(spicerun.SimulationError):
        interp.read_replay(CASES / "interp_replay_missing.txt", PERIOD)


# small deck: netlist

def test_small_deck_keeps_the_restorers_and_their_loads():
    text = interp.small_macro()
    line = text[:text.index(".ends dll_line")]
    instances = {entry.split()[0].lower() for entry in line.splitlines() if entry[:1].lower() in "xn"}
    assert instances == set(interp.RESTORERS)
    macro = text[text.index(".subckt capvane"):]
    kept = {entry.split()[0].lower() for entry in macro.splitlines() if entry[:1].lower() == "x"}
    assert not kept & set(interp.SMALL_CUT)
    assert {"xline", "xint", "xout", "xbias", "xin", "xflr"} <= kept
    assert any(entry.lower().startswith("nxldo_") and " nbias " in entry for entry in macro.splitlines())
    assert re.search(r"^nip0an ip0b r0 ", macro, re.MULTILINE) and re.search(r"^nfl8an f8b r8 ", macro, re.MULTILINE)
    assert ".subckt dll_flop_routes" in text


# lock search

def straight_line(monkeypatch, aim_vctrl, slope=-0.8e-9, lag_slope=-0.3e-9):
    """lock_run on a line whose d8 - d0 and ip0 lag are straight in vctrl; returns the vctrls it was run at."""
    calls = []

    def lock_run(corner, label, index, period, vctrl, band):
        calls.append(vctrl)
        return period + slope * (vctrl - aim_vctrl), 180e-12 + lag_slope * (vctrl - aim_vctrl)
    monkeypatch.setattr(interp, "lock_run", lock_run)
    return calls


def test_search_ends_at_the_secant_step_of_two_runs(monkeypatch):
    calls = straight_line(monkeypatch, 0.33)
    vctrl, lag, runs, verified = interp.search_line(None, "4g", PERIOD, 0, 0.34, -0.5e-9, (0.25, 0.4))
    assert len(calls) == interp.SEARCH_RUNS and not verified
    assert vctrl == pytest.approx(0.33, abs=1e-9)
    assert lag == pytest.approx(180e-12, abs=1e-16)
    assert [delay for _, delay in runs] == pytest.approx([PERIOD - 0.8e-9 * 0.01, PERIOD - 0.8e-9 * (calls[1] - 0.33)],
                                                         abs=1e-16)


def test_search_stops_at_a_run_on_the_aim(monkeypatch):
    calls = straight_line(monkeypatch, 0.33)
    vctrl, lag, runs, verified = interp.search_line(None, "4g", PERIOD, 0, 0.33 + 0.1e-12 / 0.8e-9, -0.5e-9,
                                                    (0.25, 0.4))
    assert len(calls) == 1 and verified
    assert vctrl == calls[0]
