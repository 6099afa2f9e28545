import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import pfd  # noqa: E402
import spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PERIOD = 250e-12
VDD = 0.7
STEP = 0.05e-12


def trapezoids(time, rises, widths, edge=6e-12):
    """Pulses from 0 to VDD whose vdd/2 crossings are rise and rise + width."""
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return VDD * value


def table(errors, up_delay, up_widths, dn_delay, dn_widths, first=1):
    """ref and fb clocks and UP and DN pulses, one cycle an entry, the PFD opening at cycle `first`."""
    count = len(errors)
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    ref = 50e-12 + PERIOD * np.arange(count)
    fb = ref + np.asarray(errors)
    opened = slice(first, None)
    return {
        "time": time,
        "v(ref)": trapezoids(time, ref, [PERIOD / 2] * count, edge=20e-12),
        "v(fb)": trapezoids(time, fb, [PERIOD / 2] * count, edge=20e-12),
        "v(up)": trapezoids(time, (ref + up_delay)[opened], np.asarray(up_widths)[opened]),
        "v(dn)": trapezoids(time, (fb + dn_delay)[opened], np.asarray(dn_widths)[opened]),
    }


def test_known_overlap_and_widths():
    # UP rises 20 ps after ref for 12 ps, DN 22 ps after fb for 11 ps: both high from 22 to 32 ps
    found = pfd.compared(pfd.cycles(table([0.0] * 6, 20e-12, [12e-12] * 6, 22e-12, [11e-12] * 6), VDD, PERIOD))
    assert len(found) == 4
    assert pfd.worst_overlap(found) == pytest.approx(10e-12, abs=0.05e-12)
    assert pfd.mean_width(found, "up") == pytest.approx(12e-12, abs=0.05e-12)
    assert pfd.mean_width(found, "dn") == pytest.approx(11e-12, abs=0.05e-12)


def test_late_fb_is_a_positive_error():
    errors = [4e-12] * 5
    found = pfd.compared(pfd.cycles(table(errors, 20e-12, [14e-12] * 5, 20e-12, [10e-12] * 5), VDD, PERIOD))
    assert np.allclose([cycle["error"] for cycle in found], 4e-12, atol=0.05e-12)
    assert pfd.answers(pfd.width(found[0]["up"]) - pfd.width(found[0]["dn"]), found[0]["error"], 0.0)


def test_swapped_up_and_dn_are_caught():
    # a late fb must widen UP; with the outputs swapped DN is the wider one and nothing follows
    errors = np.arange(-3, 3.01, 0.5) * 1e-12
    errors = errors[errors != 0]
    up = [10e-12 + max(error, 0) for error in errors]
    dn = [10e-12 - min(error, 0) for error in errors]
    right = pfd.cycles(table(errors, 20e-12, up, 20e-12, dn, first=0), VDD, PERIOD)
    differences = [pfd.width(cycle["up"]) - pfd.width(cycle["dn"]) for cycle in right]
    measured = [cycle["error"] for cycle in right]
    assert pfd.dead_zone(measured, differences, 0.0, +1) == pytest.approx(0.5e-12, abs=0.01e-12)

    swapped = table(errors, 20e-12, up, 20e-12, dn, first=0)
    swapped["v(up)"], swapped["v(dn)"] = swapped["v(dn)"], swapped["v(up)"]
    wrong = pfd.cycles(swapped, VDD, PERIOD)
    differences = [pfd.width(cycle["up"]) - pfd.width(cycle["dn"]) for cycle in wrong]
    with pytest.raises(measure.MeasurementError):
        pfd.dead_zone(measured, differences, 0.0, +1)
    with pytest.raises(measure.MeasurementError):
        pfd.dead_zone(measured, differences, 0.0, -1)


def test_dead_zone_on_a_known_curve():
    # the difference ignores errors below 1 ps and follows them above, on top of a -1.5 ps offset
    errors = np.arange(-3, 3.01, 0.25) * 1e-12
    differences = np.where(np.abs(errors) >= 1e-12, errors, 0.0) - 1.5e-12
    assert pfd.dead_zone(errors, differences, -1.5e-12, +1) == pytest.approx(1e-12)
    assert pfd.dead_zone(errors, differences, -1.5e-12, -1) == pytest.approx(1e-12)

    # a gain of 0.4 is no answer, a gain of 1.5 is one
    assert not pfd.answers(0.4e-12, 1e-12, 0.0)
    assert pfd.answers(-1.5e-12, -1e-12, 0.0)
    assert pfd.width_gain(errors, np.where(np.abs(errors) >= 1e-12, errors, 0.0)) == pytest.approx(0.978, abs=0.002)
    assert pfd.width_gain(errors, 1.5 * errors - 1e-12) == pytest.approx(1.5)
    with pytest.raises(measure.MeasurementError):
        pfd.width_gain([1e-12, 1e-12, 1e-12], [0.0, 0.0, 0.0])

    # a one-sided dead zone shows on its own side only
    lopsided = np.where(errors >= -2e-12, np.where(errors > 0, errors, 0.0), errors)
    assert pfd.dead_zone(errors, lopsided, 0.0, -1) == pytest.approx(2.25e-12)
    assert pfd.dead_zone(errors, lopsided, 0.0, +1) == pytest.approx(0.25e-12)


@pytest.mark.parametrize("order", [(8e-12, 11e-12), (11e-12, 8e-12)])
def test_worst_overlap_in_both_orders(order):
    # DN width sets the overlap of each cycle, UP stays wider
    widths = [11e-12, order[0], order[1], order[0], order[1]]
    found = pfd.compared(pfd.cycles(table([0.0] * 5, 20e-12, [14e-12] * 5, 20e-12, widths), VDD, PERIOD))
    assert pfd.worst_overlap(found) == pytest.approx(11e-12, abs=0.05e-12)


def test_missing_pulse_at_zero_error_fails():
    waves = table([0.0] * 6, 20e-12, [12e-12] * 6, 22e-12, [11e-12] * 6)
    time = waves["time"]
    # DN stops reaching vdd/2 from the fourth cycle on
    waves["v(dn)"] = np.where(time > 3 * PERIOD, np.minimum(waves["v(dn)"], 0.4 * VDD), waves["v(dn)"])
    found = pfd.compared(pfd.cycles(waves, VDD, PERIOD))
    with pytest.raises(measure.MeasurementError):
        pfd.worst_overlap(found)


def test_fixed_runs_skip_the_second_opened_cycle():
    # the second opened cycle overlaps 1 ps less than the settled ones and must not set the mean widths
    widths = [11e-12, 11e-12, 10e-12, 12e-12, 12e-12]
    found = pfd.compared(pfd.cycles(table([0.0] * 5, 20e-12, [14e-12] * 5, 20e-12, widths), VDD, PERIOD),
                         pfd.FIXED_SKIPPED)
    assert len(found) == 2
    assert pfd.mean_width(found, "dn") == pytest.approx(12e-12, abs=0.05e-12)
    assert pfd.worst_overlap(found) == pytest.approx(12e-12, abs=0.05e-12)
    with pytest.raises(measure.MeasurementError):
        pfd.compared(pfd.cycles(table([0.0] * 3, 20e-12, [14e-12] * 3, 20e-12, widths[:3]), VDD, PERIOD),
                     pfd.FIXED_SKIPPED)
    # one settled cycle where the fixed runs measure two
    with pytest.raises(measure.MeasurementError, match="2 wanted"):
        pfd.compared(pfd.cycles(table([0.0] * 4, 20e-12, [14e-12] * 4, 20e-12, widths[:4]), VDD, PERIOD),
                     pfd.FIXED_SKIPPED, pfd.FIXED_CYCLES)


def test_no_opened_cycle_fails():
    waves = table([0.0] * 4, 20e-12, [12e-12] * 4, 22e-12, [11e-12] * 4)
    waves["v(up)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        pfd.compared(pfd.cycles(waves, VDD, PERIOD))


def test_garbled_or_missing_wrdata_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "pfd_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(tmp_path / "pfd.txt")
    with pytest.raises(measure.MeasurementError):
        pfd.cycles(spicerun.read_table(CASES / "pfd_no_dn.txt"), VDD, PERIOD)


# lock point

def line_delay(band, vctrl):
    """A known line: band 0 fastest, 200 ps plus 60 ps a band at 0.35 V, falling by a factor of 1.04 over every
    40 mV of vctrl, so that band 1 delays one period at 0.39 V."""
    return (200e-12 + 60e-12 * band) * 1.04 ** (-(vctrl - 0.35) / 0.04)


def test_nearest_band_in_both_orders():
    assert pfd.nearest_band({0: 200e-12, 1: 260e-12, 2: 320e-12, 3: 380e-12}, PERIOD) == 1
    assert pfd.nearest_band({3: 380e-12, 2: 320e-12, 1: 260e-12, 0: 200e-12}, PERIOD) == 1
    assert pfd.nearest_band({0: np.nan, 1: 300e-12, 2: np.nan, 3: 245e-12}, PERIOD) == 3
    for delays in ({0: np.nan, 1: np.nan}, {}):
        with pytest.raises(measure.MeasurementError):
            pfd.nearest_band(delays, PERIOD)


@pytest.mark.parametrize("vctrl, band, runs", [(0.35, 1, [[1]]), (0.4, 1, [[1]]), (0.31, 1, [[1], [0]]),
                                               (0.45, 1, [[1], [2]]), (0.6, 2, [[1], [2]]), (0.05, 0, [[1]]),
                                               (0.9, 3, [[1], [2], [3]])])
def test_pick_band_runs_the_outer_bands_only_when_needed(vctrl, band, runs):
    asked = []

    def run_bands(bands):
        asked.append(bands)
        return [line_delay(band, vctrl) for band in bands]

    assert pfd.pick_band(run_bands, PERIOD, {1: 1.1, 2: 1.1, 3: 1.1})[0] == band
    assert asked == runs


def test_a_neighbour_runs_only_where_it_could_lie_nearer():
    # 10 ps slow: a band 1.1 times faster lies at least 13.6 ps fast, so it cannot win
    assert not pfd.neighbour_could_win(260e-12, PERIOD, 1.1)
    assert not pfd.neighbour_could_win(240e-12, PERIOD, 1.1)
    # 20 ps slow or fast: the neighbour could lie 4.5 or 3 ps away
    assert pfd.neighbour_could_win(270e-12, PERIOD, 1.1)
    assert pfd.neighbour_could_win(230e-12, PERIOD, 1.1)
    # a smaller ratio widens the span in which the neighbour runs
    assert pfd.neighbour_could_win(260e-12, PERIOD, 1.03)


def test_band_0_is_taken_without_a_run_only_where_every_ratio_puts_it_nearer():
    # 346 ps: band 0 lies between 266 and 315 ps, nearer than 96 ps at both ends
    assert pfd.band_0_nearer(346e-12, PERIOD)
    # 290 ps: band 0 lies between 27 ps fast and 14 ps slow, nearer than 40 ps
    assert pfd.band_0_nearer(290e-12, PERIOD)
    # 270 ps: at 1.3 band 0 lies 42 ps fast, further than 20 ps
    assert not pfd.band_0_nearer(270e-12, PERIOD)
    # a band 1 faster than the period never leaves band 0 nearer
    assert not pfd.band_0_nearer(240e-12, PERIOD)
    assert not pfd.band_0_nearer(346e-12, PERIOD, ratios=(1.1, 3.0))


def test_lock_swing_aims_band_0_where_band_1_is_far_too_slow(monkeypatch):
    # band 1 is 1.22 times band 0, and band 0 delays 282.75 ps at vmid and falls 1.92 of itself per volt
    def delay(band, vctrl):
        return 282.75e-12 * 1.22 ** band * np.exp(-1.92 * (vctrl - 0.31))

    calls, seen = [], []
    monkeypatch.setattr(pfd, "line_run", fake_line(calls, delay))

    def operating_point(corner, vctrl, band, name):
        seen.append((name, band, vctrl))
        return {"vlo": 0.19, "vmid": 0.31, "vhi": 0.43, "vreg": 0.1 + vctrl, "nbias": 0.3, "icp": 0.4}

    monkeypatch.setattr(pfd.startup, "operating_point", operating_point)
    _, band, vctrl = pfd.lock_swing(FakeCorner(), PERIOD)
    assert band == 0 and vctrl == pytest.approx(0.31 + np.log(282.75 / 250) / 1.92, abs=2e-4)
    aimed = 0.31 + np.log(282.75 * 1.22 / 1.2 / 250) / pfd.LOCK_SLOPE
    assert calls[0][1] == [(1, 0.31)] and calls[1][1] == [(0, pytest.approx(aimed))]
    assert len(calls) == 3


def test_pick_band_runs_all_bands_when_one_fails():
    asked = []

    def run_bands(bands):
        asked.append(bands)
        return [np.nan if band == 1 else line_delay(band, 0.35) for band in bands]

    band, delays = pfd.pick_band(run_bands, PERIOD)
    assert band == 0 and asked == [[1], [0, 2, 3]] and sorted(delays) == [0, 1, 2, 3]

    # band 2 lost at vmid, so band 3 runs as well and the nearest delay wins
    asked.clear()

    def without_band_2(bands):
        asked.append(bands)
        return [np.nan if band == 2 else line_delay(band, 0.86) for band in bands]

    band, delays = pfd.pick_band(without_band_2, PERIOD)
    assert asked == [[1], [2], [3]] and band == 3


def test_bracket_and_crossing_known_line():
    points = [(0.35, line_delay(1, 0.35)), (0.5, line_delay(1, 0.5))]
    for order in (points, points[::-1]):
        pair = pfd.bracket(order, PERIOD)
        assert pair == (points[0], points[1])
        assert pfd.crossing(pair, PERIOD) == pytest.approx(0.39)

    # the nearest bracketing pair wins over a wider one
    points.append((0.4, line_delay(1, 0.4) + 1e-12))
    assert pfd.bracket(points, PERIOD) == ((0.35, line_delay(1, 0.35)), (0.4, line_delay(1, 0.4) + 1e-12))
    near = line_delay(1, 0.4) + 1e-12
    expected = 0.35 + 0.05 * np.log(260 / 250) / np.log(260e-12 / near)
    assert pfd.crossing(pfd.bracket(points[::-1], PERIOD), PERIOD) == pytest.approx(expected)

    # on the log of the delay: a pair on an exponential line crosses exactly where the line does
    def exponential(vctrl):
        return 282e-12 * np.exp(-1.9 * (vctrl - 0.31))

    pair = ((0.31, exponential(0.31)), (0.385, exponential(0.385)))
    assert pfd.crossing(pair, PERIOD) == pytest.approx(0.31 + np.log(282 / 250) / 1.9)
    with pytest.raises(measure.MeasurementError):
        pfd.crossing(((0.31, 0.0), (0.385, 240e-12)), PERIOD)


def test_bracket_refuses_a_missed_period_or_a_line_that_slows_with_vctrl():
    with pytest.raises(measure.MeasurementError):
        pfd.bracket([(0.35, 300e-12), (0.5, 270e-12)], PERIOD)
    with pytest.raises(measure.MeasurementError):
        pfd.bracket([(0.35, 230e-12), (0.5, 270e-12)], PERIOD)
    with pytest.raises(measure.MeasurementError):
        pfd.bracket([(0.35, 260e-12), (0.5, np.nan)], PERIOD)


class FakeCorner:
    folder = pathlib.Path("/nonexistent")


def fake_line(calls, delay=line_delay, settled=lambda band, vctrl: True):
    def line_run(corner, period, band, vctrl, name):
        calls.append((name, [(band, vctrl)]))
        return delay(band, vctrl), settled(band, vctrl)
    return line_run


def fake_operating_point(seen):
    def operating_point(corner, vctrl, band, name):
        seen.append((name, band, vctrl))
        return {"vlo": 0.2, "vmid": 0.35, "vhi": 0.5, "vreg": 0.1 + vctrl, "nbias": 0.3, "icp": 0.4}
    return operating_point


def test_lock_swing_reads_vreg_at_the_interpolated_vctrl(monkeypatch):
    calls, seen = [], []
    monkeypatch.setattr(pfd, "line_run", fake_line(calls))
    monkeypatch.setattr(pfd.startup, "operating_point", fake_operating_point(seen))
    vreg, band, vctrl = pfd.lock_swing(FakeCorner(), PERIOD)
    assert band == 1 and vctrl == pytest.approx(0.39) and vreg == pytest.approx(0.49)
    assert seen[-1][1:] == (1, pytest.approx(0.39))
    # band 1 at vmid lies 10 ps from the period and band 0 at least 22.7 ps, so band 0 is not run
    assert calls[0][1] == [(1, 0.35)]

    # band 1 is slower than a period at vmid, so every step goes towards vhi and stays in band 1
    first = 0.35 + pfd.LOCK_REACH * np.log(260 / 250) / pfd.LOCK_SLOPE
    assert calls[1][1] == [(1, pytest.approx(first))]
    assert all(point[0] == 1 and 0.35 < point[1] <= 0.5 for _, points in calls[1:] for point in points)
    assert 2 <= len(calls) <= 1 + pfd.LOCK_STEPS


def test_next_level_steps_past_the_period_then_interpolates():
    # a line falling 2.1 of its delay per volt from 257 ps at vmid, as band 1 near the tt lock point
    def delay(vctrl):
        return 257e-12 * np.exp(-2.1 * (vctrl - 0.325))

    points = [(0.325, delay(0.325))]
    level = pfd.next_level(points, PERIOD, 0.2, 0.45)
    assert delay(level) < PERIOD and level - 0.325 < pfd.LOCK_CHORD
    points.append((level, delay(level)))
    pair = pfd.lock_bracket(points, PERIOD)
    assert pair is not None and pfd.crossing(pair, PERIOD) == pytest.approx(0.325 + np.log(257 / 250) / 2.1, abs=1e-4)

    # a wide bracket whose near end sits close to one period: the next run goes past the crossing, away from it
    wide = [(0.3087, 280.8e-12), (0.3807, 248.95e-12)]
    estimate = pfd.crossing(pfd.bracket(wide, PERIOD), PERIOD)
    assert pfd.next_level(wide, PERIOD, 0.2, 0.45) == pytest.approx(estimate - pfd.LOCK_NUDGE)
    near_low = [(0.30, 251e-12), (0.37, 230e-12)]
    estimate = pfd.crossing(pfd.bracket(near_low, PERIOD), PERIOD)
    assert pfd.next_level(near_low, PERIOD, 0.2, 0.45) == pytest.approx(estimate + pfd.LOCK_NUDGE)

    # too fast at vmid, so the step goes down, and a step past the window stops at its end
    fast = [(0.325, 240e-12)]
    assert pfd.next_level(fast, PERIOD, 0.2, 0.45) < 0.325
    assert pfd.next_level([(0.325, 400e-12)], PERIOD, 0.2, 0.45) == pytest.approx(0.45)

    # two points on one side: a secant, not the assumed slope
    line = [(0.35, line_delay(1, 0.35)), (0.36, line_delay(1, 0.36))]
    gradient = (line[1][1] - line[0][1]) / 0.01
    secant = 0.36 + pfd.LOCK_REACH * (line[1][1] - PERIOD) / -gradient
    assert pfd.next_level(line, PERIOD, 0.2, 0.6) == pytest.approx(secant)
    assert pfd.next_level(line[::-1], PERIOD, 0.2, 0.6) == pytest.approx(secant)

    with pytest.raises(measure.MeasurementError):
        pfd.next_level([(0.325, np.nan)], PERIOD, 0.2, 0.45)


def test_lock_swing_fails_without_a_lock_point(monkeypatch):
    calls, seen = [], []
    monkeypatch.setattr(pfd, "line_run", fake_line(calls, lambda band, vctrl: np.nan))
    monkeypatch.setattr(pfd.startup, "operating_point", fake_operating_point(seen))
    with pytest.raises(measure.MeasurementError):
        pfd.lock_swing(FakeCorner(), PERIOD)

    # a line that never gets down to one period in its nearest band
    monkeypatch.setattr(pfd, "line_run", fake_line(calls, lambda band, vctrl: 400e-12))
    with pytest.raises(measure.MeasurementError):
        pfd.lock_swing(FakeCorner(), PERIOD)


def test_lock_swing_never_ends_on_a_first_edge_or_a_wide_bracket(monkeypatch):
    calls, seen = [], []
    monkeypatch.setattr(pfd.startup, "operating_point", fake_operating_point(seen))

    # every run of band 1 read on its first edge only: it may pick the band but never close the bracket
    monkeypatch.setattr(pfd, "line_run", fake_line(calls, settled=lambda band, vctrl: band != 1))
    with pytest.raises(measure.MeasurementError, match="first edge"):
        pfd.lock_swing(FakeCorner(), PERIOD)

    # only the vmid run of band 1 unsettled: the steps close the bracket between settled runs
    calls.clear()
    monkeypatch.setattr(pfd, "line_run", fake_line(calls, settled=lambda band, vctrl: vctrl != 0.35))
    _, band, vctrl = pfd.lock_swing(FakeCorner(), PERIOD)
    assert band == 1 and vctrl == pytest.approx(0.39)

    # a line that jumps across one period, with one step allowed: the bracket stays wider than LOCK_CHORD
    def jump(band, vctrl):
        return 300e-12 if vctrl < 0.39 else 200e-12

    monkeypatch.setattr(pfd, "LOCK_STEPS", 1)
    monkeypatch.setattr(pfd, "line_run", fake_line(calls, jump))
    with pytest.raises(measure.MeasurementError, match="bracketed"):
        pfd.lock_swing(FakeCorner(), PERIOD)


def test_lock_swing_fails_without_vreg(monkeypatch):
    calls = []
    monkeypatch.setattr(pfd, "line_run", fake_line(calls))

    def operating_point(corner, vctrl, band, name):
        raise spicerun.SimulationError(f"{name}: the operating point has no vreg")

    monkeypatch.setattr(pfd.startup, "operating_point", operating_point)
    with pytest.raises(spicerun.SimulationError):
        pfd.lock_swing(FakeCorner(), PERIOD)


def test_flop_routes_come_from_the_line_cell():
    deck = (ROOT / "benches/pfd.sp").read_text()
    assert "xflr ref fb e0 e8 0 dll_flop_routes" in deck and "xel e0 e8 " in deck
    assert ".subckt" not in deck.lower()
    line = (ROOT / "cells/dll_line.sp").read_text()
    assert ".subckt dll_flop_routes d0 d8 e0 e8 vss" in line


def test_step_limit_sets_the_transient_only():
    deck = (ROOT / "benches/pfd.sp").read_text()
    assert "tran 0.1p $&tstop 0 5e-13 uic" in deck
    coarse = pfd.step_limit(deck, 1e-12)
    assert "tran 0.1p $&tstop 0 1.0000e-12 uic" in coarse and "5e-13" not in coarse
    assert coarse.replace("1.0000e-12", "5e-13") == deck
    with pytest.raises(spicerun.SimulationError):
        pfd.step_limit(deck.replace(" uic", ""), 1e-12)


def line_table(delays, release=250e-12, vreg=0.5, count=3):
    """tap0 rising every period from release + 234 ps and tap8 rising each given delay later, at vreg swing."""
    time = np.arange(0, release + count * PERIOD, 0.1e-12)
    starts = [release + 234e-12 + index * PERIOD for index in range(count)]
    tap0 = np.zeros_like(time)
    tap8 = np.zeros_like(time)
    for start in starts:
        tap0 += np.clip((time - start) / 10e-12 + 0.5, 0, 1) - np.clip((time - start - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
    for start, delay in zip(starts, delays):
        tap8 += np.clip((time - start - delay) / 10e-12 + 0.5, 0, 1)
        tap8 -= np.clip((time - start - delay - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
    return {"time": time, "v(xline0.tap0p)": vreg * tap0, "v(xline0.tap8p)": vreg * tap8,
            "v(vreg0)": np.full_like(time, vreg)}


def test_edge_delay_takes_the_second_edge_where_it_arrives():
    delay, settled = pfd.edge_delay(line_table([257.3e-12, 257.2e-12]), 250e-12)
    assert delay == pytest.approx(257.2e-12, abs=0.01e-12) and settled
    delay, settled = pfd.edge_delay(line_table([247.9e-12, 247.8e-12]), 250e-12)
    assert delay == pytest.approx(247.8e-12, abs=0.01e-12) and settled
    # a slow line whose second edge is still on its way when the run ends
    delay, settled = pfd.edge_delay(line_table([410e-12]), 250e-12)
    assert delay == pytest.approx(410e-12, abs=0.01e-12) and not settled


def test_edge_delay_without_edges_or_columns():
    assert np.isnan(pfd.edge_delay(line_table([]), 250e-12)[0])
    table = line_table([257e-12, 257e-12])
    table["v(xline0.tap0p)"] = np.zeros_like(table["time"])
    assert np.isnan(pfd.edge_delay(table, 250e-12)[0])
    del table["v(vreg0)"]
    with pytest.raises(measure.MeasurementError):
        pfd.edge_delay(table, 250e-12)
