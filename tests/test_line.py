import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import line  # noqa: E402
import linechar  # noqa: E402
import measure  # noqa: E402

LEVELS = [0.20, 0.26, 0.32, 0.38, 0.44]


def test_gain_of_a_straight_curve():
    # 400 ps/V falling: K is positive and the same at every point
    delays = [300e-12 - 400e-12 * (level - 0.20) for level in LEVELS]
    gain = line.slopes(LEVELS, delays)
    for point in ("vlo", "vmid", "vhi"):
        assert gain[point] == pytest.approx(400e-12, rel=1e-6)


def test_gain_is_read_at_each_end():
    # steeper at vlo than at vhi, as the line is
    delays = [400e-12, 340e-12, 300e-12, 275e-12, 260e-12]
    gain = line.slopes(LEVELS, delays)
    assert gain["vlo"] == pytest.approx(1000e-12, rel=1e-6)
    assert gain["vhi"] == pytest.approx(250e-12, rel=1e-6)
    assert gain["vmid"] == pytest.approx(65e-12 / 0.12, rel=1e-6)


def test_lost_point_leaves_a_gap():
    delays = [math.nan, 340e-12, 300e-12, 275e-12, 260e-12]
    gain = line.slopes(LEVELS, delays)
    assert math.isnan(gain["vlo"])
    assert gain["vmid"] == pytest.approx(65e-12 / 0.12, rel=1e-6)


def test_gain_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        line.slopes(LEVELS[:2], [300e-12, 280e-12])
    with pytest.raises(measure.MeasurementError):
        line.slopes(LEVELS[::-1], [260e-12, 275e-12, 300e-12, 340e-12, 400e-12])


def test_overlap_of_adjacent_bands():
    assert line.overlap_pct((200e-12, 300e-12), (250e-12, 400e-12)) == pytest.approx(50.0)
    assert line.overlap_pct((250e-12, 400e-12), (200e-12, 300e-12)) == pytest.approx(200.0)
    with pytest.raises(measure.MeasurementError):
        line.overlap_pct((300e-12, 200e-12), (250e-12, 400e-12))


def test_release_on_whole_periods(monkeypatch):
    period = 250e-12
    assert linechar.release_time(period) == pytest.approx(500e-12)
    assert linechar.release_time(period, hold=period) == pytest.approx(250e-12)
    assert linechar.release_time(1 / 3e9) == pytest.approx(2 / 3e9)
    # without a hold the module's SETTLE decides, as it did before the keyword
    monkeypatch.setattr(linechar, "SETTLE", 1e-9)
    assert linechar.release_time(period) == pytest.approx(1e-9)
