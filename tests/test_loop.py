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


# Line model for the preset search: the speed 1/delay is linear in vctrl, and every band bit adds load.
WINDOW = {"vlo": 0.20, "vmid": 0.325, "vhi": 0.45}


def model_delay(band, vctrl):
    return (1 + 0.19 * band) / (1.48e9 + 9.36e9 * vctrl)


def model_line(lost=(), runs=None):
    def characterise(points, name):
        if runs is not None:
            runs.extend(points)
        result = []
        for band, vctrl in points:
            gone = any(band == other and abs(vctrl - WINDOW[level]) < 1e-9 for other, level in lost)
            result.append((float("nan") if gone else model_delay(band, vctrl), 0.5))
        return result
    return characterise


def full_scan(period, characterise):
    """Every band at vlo and vhi, and vmid where an end lost edges."""
    points = [(band, WINDOW[level]) for band in range(4) for level in ("vlo", "vhi")]
    curves = loop.band_curves(points, characterise(points, "window"))
    short = [band for band in range(4) if len(curves.get(band, [])) < 2]
    middle = [(band, WINDOW["vmid"]) for band in short]
    for band, curve in loop.band_curves(middle, characterise(middle, "middle")).items():
        curves[band] = sorted(curves.get(band, []) + curve)
    spans = {band: (min(d for _, d in curve), max(d for _, d in curve)) for band, curve in curves.items()
             if len(curve) >= 2}
    return loop.choose_start(spans, period)


def test_preset_search_picks_what_the_full_scan_picks(monkeypatch):
    # band 0 holds 4 GHz best and band 2 holds 3 GHz best, so the search walks down in one case and up in the other
    assert full_scan(250e-12, model_line())[0] == 0
    assert full_scan(333e-12, model_line())[0] == 2

    for first in range(4):
        monkeypatch.setattr(loop, "first_band", lambda period, first=first: first)
        for period in np.arange(170e-12, 500e-12, 7e-12):
            for lost in ((), ((3, "vlo"),), ((0, "vhi"), (1, "vhi")), ((2, "vlo"), (2, "vhi"))):
                scanned = []
                try:
                    expected = full_scan(period, model_line(lost, scanned))
                except measure.MeasurementError:
                    with pytest.raises(measure.MeasurementError):
                        loop.choose_preset(period, WINDOW, model_line(lost))
                    continue
                runs = []
                band, level, side = loop.choose_preset(period, WINDOW, model_line(lost, runs))
                assert (band, side) == expected, (first, period, lost)
                assert len(runs) <= len(scanned) + 1


def test_preset_level_known_answer():
    # 1/delay is linear in vctrl, so the level that gives 270 ps in band 0 is exact
    runs = []
    band, level, side = loop.choose_preset(250e-12, WINDOW, model_line(runs=runs))
    assert (band, side) == (0, 1)
    assert level == pytest.approx((1 / 270e-12 - 1.48e9) / 9.36e9, abs=1e-6)
    assert model_delay(band, level) == pytest.approx(250e-12 + loop.START_ERROR, abs=0.01e-12)

    # band 1, then band 0 at each end, and one point at the estimate
    assert len(runs) == 5 and runs[-1][0] == 0

    # at 3 GHz band 2, then band 3 at vhi only, and one point at the estimate
    runs = []
    assert loop.choose_preset(333e-12, WINDOW, model_line(runs=runs))[0] == 2
    assert len(runs) == 4 and runs[2] == (3, WINDOW["vhi"])

    # a start 20 ps fast where band 3 cannot reach 20 ps slow
    assert loop.choose_start({3: (300e-12, 345e-12)}, 333e-12) == (3, -1)


def test_margin_bound_holds_for_bands_not_run():
    period = 250e-12
    delays = {(1, "vlo"): model_delay(1, 0.20), (1, "vhi"): model_delay(1, 0.45)}
    for band in range(4):
        true = min(period - model_delay(band, 0.45), model_delay(band, 0.20) - period)
        assert loop.margin_bound(band, delays, period) >= true

    # a lost edge gives no bound, so a band beside it is bounded by its other neighbours only
    delays[(1, "vhi")] = float("nan")
    assert loop.margin_bound(2, delays, period) == pytest.approx(period)


def test_preset_search_refuses_garbled_line_results():
    def short(points, name):
        return model_line()(points, name)[:-1]

    with pytest.raises(measure.MeasurementError):
        loop.choose_preset(250e-12, WINDOW, short)

    # a line that loses every edge reaches no period
    everything = [(band, level) for band in range(4) for level in WINDOW]
    with pytest.raises(measure.MeasurementError):
        loop.choose_preset(250e-12, WINDOW, model_line(everything))


def test_preset_search_runs_every_band_once_bands_are_out_of_order(monkeypatch):
    # band 2 made faster than band 1, which the search sees when it steps up from band 1
    original = model_delay

    def swapped(band, vctrl):
        return original({1: 2, 2: 1}.get(band, band), vctrl)

    monkeypatch.setattr(sys.modules[__name__], "model_delay", swapped)
    monkeypatch.setattr(loop, "first_band", lambda period: 1)
    runs = []
    band, _, side = loop.choose_preset(333e-12, WINDOW, model_line(runs=runs))
    assert (band, side) == full_scan(333e-12, model_line()) == (1, 1)
    ends = {(band, vctrl) for band, vctrl in runs[:-1]}
    assert ends == {(band, WINDOW[level]) for band in range(4) for level in ("vlo", "vhi")}

    assert not loop.in_order({(1, "vlo"): 300e-12, (2, "vlo"): 290e-12})
    assert not loop.in_order({(0, "vhi"): 180e-12, (3, "vhi"): 180e-12})
    assert loop.in_order({(1, "vlo"): 300e-12, (2, "vlo"): float("nan"), (3, "vlo"): 310e-12})
