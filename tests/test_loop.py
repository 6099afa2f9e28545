import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402


def test_settled_run_passes():
    period = 250e-12
    cycles = np.arange(32)
    delays = period + 0.3e-12 + 20e-12 * 0.6 ** cycles
    move = loop.settled(delays)
    assert move == pytest.approx(20e-12 * (0.6 ** 24 - 0.6 ** 31), rel=1e-3)

    # a ripple of 0.02 ps on a settled line is allowed
    assert loop.settled(np.full(32, period) + 0.01e-12 * (-1.0) ** cycles) == pytest.approx(0.02e-12)


def test_creeping_run_fails_either_way():
    period = 250e-12
    cycles = np.arange(32)
    for sign in (1, -1):
        creeping = period + sign * 0.01e-12 * cycles
        assert measure.settle_move(creeping) == pytest.approx(0.07e-12)
        with pytest.raises(measure.MeasurementError):
            loop.settled(creeping)

    # one cycle 0.06 ps off, early or late in the last eight, is a move
    for index in (-8, -1):
        jump = np.full(32, period)
        jump[index] += 0.06e-12
        with pytest.raises(measure.MeasurementError):
            loop.settled(jump)
        jump[index] -= 0.12e-12
        with pytest.raises(measure.MeasurementError):
            loop.settled(jump)

    # a move just below the limit passes, and one exactly at it fails
    assert loop.settled(period + np.r_[np.zeros(31), 0.049e-12]) == pytest.approx(0.049e-12)
    with pytest.raises(measure.MeasurementError):
        loop.settled(np.r_[np.zeros(31), 0.05e-12], limit=0.05e-12)


def test_settling_check_refuses_short_or_garbled_input():
    with pytest.raises(measure.MeasurementError):
        loop.settled(np.full(7, 250e-12))
    garbled = np.full(32, 250e-12)
    garbled[-3] = np.nan
    with pytest.raises(measure.MeasurementError):
        loop.settled(garbled)
    with pytest.raises(measure.MeasurementError):
        loop.settled(np.full((4, 8), 250e-12))


def test_power_window_fits_the_run():
    assert loop.CYCLES >= 2 * 16
    assert loop.CYCLES >= loop.SETTLE_CYCLES
