import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import line  # noqa: E402
import linechar  # noqa: E402
import measure  # noqa: E402

LEVELS = [0.20, 0.26, 0.32, 0.38, 0.44]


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


def test_regulator_gain_at_each_end():
    # 0.75 over the lowest interval, 0.8 over the highest, as under the running line at ss_hot
    vregs = [0.40, 0.445, 0.49, 0.54, 0.588]
    assert line.regulator_gain(LEVELS, vregs, "vlo") == pytest.approx(0.75, rel=1e-6)
    assert line.regulator_gain(LEVELS, vregs, "vhi") == pytest.approx(0.8, rel=1e-6)


def test_regulator_gain_refuses_bad_input():
    vregs = [0.40, 0.445, 0.49, 0.54, 0.588]
    with pytest.raises(measure.MeasurementError):
        line.regulator_gain(LEVELS[::-1], vregs[::-1], "vhi")
    with pytest.raises(measure.MeasurementError):
        line.regulator_gain(LEVELS, vregs[:4], "vhi")
    with pytest.raises(measure.MeasurementError):
        line.regulator_gain(LEVELS, vregs[:4] + [math.nan], "vhi")
    # vreg falling with vctrl is a broken regulator, not a gain
    with pytest.raises(measure.MeasurementError):
        line.regulator_gain(LEVELS, vregs[::-1], "vlo")
    with pytest.raises(KeyError):
        line.regulator_gain(LEVELS, vregs, "vmid")


def test_allowance_referred_to_vctrl():
    assert line.allowance(0.030, 0.75) == pytest.approx(0.040, rel=1e-9)
    assert line.allowance(0.030, 0.8) == pytest.approx(0.0375, rel=1e-9)
    for limit, gain in ((0.030, 0.0), (0.030, -0.8), (0.0, 0.8), (math.nan, 0.8), (0.030, math.nan)):
        with pytest.raises(measure.MeasurementError):
            line.allowance(limit, gain)


def test_offset_limit_from_its_row():
    rows = [{"name": "line_delay_min", "max": 250, "unit": "ps"},
            {"name": "regulator_offset", "max": 30, "unit": "mV"}]
    assert line.offset_limit(rows) == pytest.approx(0.030, rel=1e-9)
    assert line.offset_limit(rows[::-1]) == pytest.approx(0.030, rel=1e-9)


def test_offset_limit_refuses_a_missing_or_garbled_row():
    for rows in ([{"name": "line_delay_min", "max": 250, "unit": "ps"}],
                 [{"name": "regulator_offset", "max": 30, "unit": "mV"}] * 2,
                 [{"name": "regulator_offset", "min": 30, "unit": "mV"}],
                 [{"name": "regulator_offset", "max": 30, "unit": "V"}],
                 [{"name": "regulator_offset", "max": "30", "unit": "mV"}],
                 [{"name": "regulator_offset", "max": -30, "unit": "mV"}]):
        with pytest.raises(measure.MeasurementError):
            line.offset_limit(rows)


def test_spec_rows_follow_the_include(tmp_path, monkeypatch):
    monkeypatch.setattr(line, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "line_delay_min"\nmax = 250\nunit = "ps"\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n\n[[spec]]\nname = "regulator_offset"\nmax = 30\n'
                                       'unit = "mV"\n')
    rows = line.spec_rows(tmp_path / "own.toml")
    assert {row["name"] for row in rows} == {"line_delay_min", "regulator_offset"}
    assert line.offset_limit(rows) == pytest.approx(0.030, rel=1e-9)
    (tmp_path / "own.toml").write_text('[[spec]\nname = "regulator_offset"\n')
    with pytest.raises(measure.MeasurementError):
        line.spec_rows(tmp_path / "own.toml")
    with pytest.raises(measure.MeasurementError):
        line.spec_rows(tmp_path / "missing.toml")


def test_offset_limit_of_this_project():
    # the allowance follows the regulator offset row wherever it is kept
    assert line.offset_limit(line.spec_rows(line.CONFIG)) == pytest.approx(0.030, rel=1e-9)
