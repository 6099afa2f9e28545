import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import pfd  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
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
