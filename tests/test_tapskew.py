import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402
import tapskew  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
VDD = 0.7
VREG = 0.5
RELEASE = 1.5e-9


def pulses(time, rises, high, width=100e-12, edge=10e-12):
    """Trapezoid pulses from 0 to high that cross high/2 at each time in rises."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return high * value


def waveforms(codes, skew, r0_delay, tap_phase=200e-12, drop_d8=None):
    """A deck's waveforms with d8 lagging tap 8 by 25 ps plus skew(code) and d0 lagging tap 0 by 25 ps."""
    changes = tapskew.code_changes(codes, PERIOD, RELEASE)
    stop = changes[-1] + tapskew.CYCLES_PER_CODE * PERIOD
    time = np.arange(0, stop + PERIOD, 0.25e-12)
    tap0 = np.arange(RELEASE + tap_phase, stop, PERIOD)
    tap8 = tap0 + PERIOD + 3e-12

    def code_at(moment):
        index = np.searchsorted(changes, moment) - 1
        return codes[max(index, 0)]

    d0 = tap0 + 25e-12
    d8 = np.array([edge + 25e-12 + skew(code_at(edge)) for edge in tap8])
    r0 = np.array([edge + r0_delay(code_at(edge)) for edge in tap0])
    if drop_d8 is not None:
        d8 = np.delete(d8, drop_d8)
    table = {
        "time": time,
        "v(xdut.xline.tap0p)": pulses(time, tap0, VREG),
        "v(xdut.xline.tap8p)": pulses(time, tap8, VREG),
        "v(xdut.d0)": pulses(time, d0, VDD),
        "v(xdut.d8)": pulses(time, d8, VDD),
        "v(xdut.r0)": pulses(time, r0, VDD),
        "v(xdut.vreg)": np.full_like(time, VREG),
    }
    return table, changes


def test_known_skew_per_code():
    codes = [5, 6, 7, 8]
    table, changes = waveforms(codes, lambda code: 0.1e-12 * code, lambda code: 26e-12)
    skews, r0 = tapskew.code_skews(table, codes, changes, PERIOD, VDD)
    assert list(skews) == codes
    for code in codes:
        assert skews[code] == pytest.approx(0.1e-12 * code, abs=0.01e-12)
        assert r0[code] == pytest.approx(26e-12, abs=0.01e-12)


def test_swapped_detectors_change_sign():
    codes = [0, 1]
    table, changes = waveforms(codes, lambda code: 0.4e-12, lambda code: 26e-12)
    table["v(xdut.d0)"], table["v(xdut.d8)"] = table["v(xdut.d8)"], table["v(xdut.d0)"]
    table["v(xdut.xline.tap0p)"], table["v(xdut.xline.tap8p)"] = (table["v(xdut.xline.tap8p)"],
                                                                  table["v(xdut.xline.tap0p)"])
    skews, _ = tapskew.code_skews(table, codes, changes, PERIOD, VDD)
    assert all(value == pytest.approx(-0.4e-12, abs=0.01e-12) for value in skews.values())


def test_r0_range_follows_the_code():
    codes = [0, 12, 63]
    table, changes = waveforms(codes, lambda code: 0.0, lambda code: 50.8e-12 + 0.07e-12 * code)
    _, r0 = tapskew.code_skews(table, codes, changes, PERIOD, VDD)
    result = tapskew.figures({code: 0.0 for code in codes}, r0)
    assert result["r0_delay_range_ps"] == pytest.approx(0.07 * 63, abs=0.01)
    assert result["r0_delay_min_ps"] == pytest.approx(50.8, abs=0.01)


@pytest.mark.parametrize("skews", [{3: -0.3e-12, 9: 0.2e-12}, {3: 0.2e-12, 9: -0.3e-12}])
def test_worst_code_by_magnitude_in_either_order(skews):
    result = tapskew.figures(skews, {code: 50e-12 for code in skews})
    worst = min(skews, key=lambda code: skews[code])
    assert result["worst_code"] == worst
    assert result["skew_ps"] == pytest.approx(0.3)


def test_missing_restorer_edge_fails():
    codes = [0, 1]
    table, changes = waveforms(codes, lambda code: 0.0, lambda code: 26e-12, drop_d8=tapskew.START_CYCLES - 1)
    with pytest.raises(measure.MeasurementError):
        tapskew.code_skews(table, codes, changes, PERIOD, VDD)


def test_missing_column_fails():
    codes = [0, 1]
    table, changes = waveforms(codes, lambda code: 0.0, lambda code: 26e-12)
    del table["v(xdut.d8)"]
    with pytest.raises(measure.MeasurementError):
        tapskew.code_skews(table, codes, changes, PERIOD, VDD)


def test_edge_at_a_code_change_fails():
    codes = [0, 1]
    changes = tapskew.code_changes(codes, PERIOD, RELEASE)
    table, changes = waveforms(codes, lambda code: 0.0, lambda code: 26e-12,
                               tap_phase=np.mod(changes[0] + 5e-12 - RELEASE, PERIOD))
    with pytest.raises(measure.MeasurementError):
        tapskew.code_skews(table, codes, changes, PERIOD, VDD)


def test_no_codes_fails():
    with pytest.raises(measure.MeasurementError):
        tapskew.figures({}, {})


def test_garbled_waveform_file_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "tapskew_garbled.txt")
