import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import window  # noqa: E402

VDD = 0.665


def comparator(sweep, threshold, rising, gain=2000.0):
    """A comparator output against its input, rail to rail around threshold."""
    level = VDD / 2 * (1 + np.tanh(gain * (sweep - threshold)))
    return level if rising else VDD - level


def test_trip_known_levels():
    sweep = np.arange(0, VDD, 0.5e-3)
    assert window.trip(sweep, comparator(sweep, 0.1912, False), VDD, rising=False) == pytest.approx(0.1912, abs=1e-4)
    assert window.trip(sweep, comparator(sweep, 0.4281, True), VDD, rising=True) == pytest.approx(0.4281, abs=1e-4)


def test_trip_refuses_wrong_or_garbled_outputs():
    sweep = np.arange(0, VDD, 0.5e-3)

    # the high-side output falling with vctrl has its sign swapped
    with pytest.raises(measure.MeasurementError):
        window.trip(sweep, comparator(sweep, 0.43, False), VDD, rising=True)

    # stuck at mid-rail
    with pytest.raises(measure.MeasurementError):
        window.trip(sweep, np.full(sweep.size, VDD / 2), VDD, rising=True)

    # a second crossing, as from a comparator that folds back at the rail
    twice = np.minimum(comparator(sweep, 0.2, True), comparator(sweep, 0.5, False)) + comparator(sweep, 0.6, True)
    with pytest.raises(measure.MeasurementError):
        window.trip(sweep, np.clip(twice, 0, VDD), VDD, rising=True)

    with pytest.raises(measure.MeasurementError):
        window.trip(sweep, comparator(sweep, 0.43, True)[:-5], VDD, rising=True)


def test_offset_sign():
    assert window.offset_mv(0.1975, 0.1900) == pytest.approx(7.5)
    assert window.offset_mv(0.1900, 0.1975) == pytest.approx(7.5)


def test_kicks_known_steps():
    # 2 mV/ns up for 200 ns then down, +300 uV at 60 ns and -500 uV at 150 ns
    time = np.arange(0, 400e-9, 0.1e-9)
    vctrl = 0.12 + 2e6 * np.minimum(time, 400e-9 - time)
    vctrl += 300e-6 * (time >= 60e-9) - 500e-6 * (time >= 150e-9)
    steps = window.kicks(time, vctrl, [60e-9, 150e-9])
    assert steps[0] == pytest.approx(300e-6, abs=5e-6)
    assert steps[1] == pytest.approx(-500e-6, abs=5e-6)

    # a trip too near the end of the run leaves nothing to fit
    with pytest.raises(measure.MeasurementError):
        window.kicks(time, vctrl, [390e-9])
    with pytest.raises(measure.MeasurementError):
        window.kicks(time, vctrl[:-3], [150e-9])


def test_worst_kick_in_both_orders():
    assert window.worst_kick({"vc_low_up": 0.37, "vc_high_up": -0.66}) == ("vc_high_up", 0.66)
    assert window.worst_kick({"vc_high_up": -0.66, "vc_low_up": 0.37}) == ("vc_high_up", 0.66)
    with pytest.raises(measure.MeasurementError):
        window.worst_kick({})


def test_ramp_trips():
    time = np.arange(0, 400e-9, 0.1e-9)
    output = np.where((time > 80e-9) & (time < 310e-9), VDD, 0.0)
    assert window.ramp_trips(time, output, VDD) == pytest.approx([80e-9, 310e-9], abs=0.2e-9)
    with pytest.raises(measure.MeasurementError):
        window.ramp_trips(time, np.where(time > 80e-9, VDD, 0.0), VDD)
