import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import pairing  # noqa: E402

CANDIDATES = {(2, 0.2): 2.6, (2, 0.26): 2.2, (3, 0.45): 1.65}


def restarts(first_delays):
    """A restart stand-in with a fixed first delay per point, and the points it was asked for."""
    asked = []

    def restart(point):
        asked.append(point)
        return np.array([first_delays[point], 1.0]), 0.01
    return restart, asked


def test_slow_start_takes_the_predicted_point():
    # at a fast start of 0.63 T, (2, 0.26) is predicted at 1.386 T and lands at 1.36 T
    restart, asked = restarts({(2, 0.2): 1.65, (2, 0.26): 1.36, (3, 0.45): 1.04})
    point, ratios, moved = pairing.slow_start(restart, 0.63, CANDIDATES)
    assert point == (2, 0.26) and asked == [(2, 0.26)]
    assert ratios[0] == pytest.approx(1.36) and moved == pytest.approx(0.01)


def test_slow_start_follows_a_miss_either_way():
    # a slow corner: (2, 0.26) lands at 1.75 T, so the next try is the faster (3, 0.45)
    restart, asked = restarts({(2, 0.2): 2.0, (2, 0.26): 1.75, (3, 0.45): 1.43})
    point, _, _ = pairing.slow_start(restart, 0.63, CANDIDATES)
    assert asked == [(2, 0.26), (3, 0.45)] and point == (3, 0.45)

    # a fast corner: (2, 0.26) lands at 1.05 T, so the next try is the slower (2, 0.2)
    restart, asked = restarts({(2, 0.2): 1.29, (2, 0.26): 1.05, (3, 0.45): 0.8})
    point, _, _ = pairing.slow_start(restart, 0.63, CANDIDATES)
    assert asked == [(2, 0.26), (2, 0.2)] and point == (2, 0.2)


def test_slow_start_scales_with_the_fast_start():
    # the same candidates at a fast start of 0.84 T: (3, 0.45) is predicted at 1.386 T
    restart, asked = restarts({(2, 0.2): 2.0, (2, 0.26): 1.75, (3, 0.45): 1.43})
    pairing.slow_start(restart, 0.84, CANDIDATES)
    assert asked == [(3, 0.45)]


def test_slow_start_refuses_what_cannot_be_judged():
    # no candidate lands inside the range, and every one was run once
    restart, asked = restarts({(2, 0.2): 1.2, (2, 0.26): 1.1, (3, 0.45): 1.0})
    with pytest.raises(measure.MeasurementError):
        pairing.slow_start(restart, 0.63, CANDIDATES)
    assert sorted(asked) == sorted(CANDIDATES)

    restart, _ = restarts(dict.fromkeys(CANDIDATES, math.nan))
    with pytest.raises(measure.MeasurementError):
        pairing.slow_start(restart, 0.63, CANDIDATES)

    restart, _ = restarts(dict.fromkeys(CANDIDATES, 1.4))
    for fast in (math.nan, 0.0, -0.6):
        with pytest.raises(measure.MeasurementError):
            pairing.slow_start(restart, fast, CANDIDATES)


def test_fast_start_must_be_well_short_of_a_period():
    restart, asked = restarts({pairing.FAST: 0.84})
    ratios, _ = pairing.fast_start(restart)
    assert ratios[0] == pytest.approx(0.84) and asked == [pairing.FAST]
    for first in (0.95, 1.2, math.nan, 0.0):
        restart, _ = restarts({pairing.FAST: first})
        with pytest.raises(measure.MeasurementError):
            pairing.fast_start(restart)


def test_start_limits_keep_the_test_meaningful():
    low, high = pairing.SLOW_RANGE
    assert pairing.FAST_MOST <= 0.9
    assert 1.25 <= low < pairing.SLOW_AIM < high <= 1.6


def test_filter_move_reads_two_cycles_after_the_first_pair():
    period = 250e-12
    time = np.arange(0, 2e-9, 1e-12)
    # vctrl ramps down by 1 mV a period from 0.5 ns on
    vctrl = 0.3 - 1e-3 * np.clip(time - 0.5e-9, 0, None) / period
    moved = pairing.filter_move(time, vctrl, 0.6e-9, period)
    assert moved == pytest.approx(-3e-3, abs=1e-6)
    assert pairing.filter_move(time, vctrl[::-1], 0.6e-9, period) > 0

    # the read falls past the end of the run
    with pytest.raises(measure.MeasurementError):
        pairing.filter_move(time, vctrl, 1.4e-9, period)
    with pytest.raises(measure.MeasurementError):
        pairing.filter_move(time, np.full(time.size, np.nan), 0.6e-9, period)
    with pytest.raises(measure.MeasurementError):
        pairing.filter_move(time, vctrl[:-5], 0.6e-9, period)
