import pathlib
import re
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import falselock  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

VDD = 0.7
PORTS = ["t0", "t6", "line_en", "fu_en", "fl", "fu", "vdd", "vss"]


def step(time, at, low=0.0, high=VDD, edge=10e-12):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def test_decision_reads_the_level():
    time = np.arange(0, 2e-9, 1e-12)
    fl = step(time, 0.6e-9)
    assert falselock.decision(time, fl, fl, [0.9e-9, 1.4e-9], VDD) == 1
    assert falselock.decision(time, fl, fl, [0.2e-9, 0.4e-9], VDD) == 0

    # fl set after the first read is a change at a fixed delay, not a decision
    with pytest.raises(measure.MeasurementError):
        falselock.decision(time, fl, fl, [0.4e-9, 0.9e-9], VDD)


def test_decision_refuses_bad_levels():
    time = np.arange(0, 2e-9, 1e-12)
    fl = step(time, 0.6e-9)
    with pytest.raises(measure.MeasurementError):
        falselock.decision(time, np.full(time.size, 0.35), fl, [0.9e-9, 1.4e-9], VDD)

    # fu held low while fl is high
    with pytest.raises(measure.MeasurementError):
        falselock.decision(time, fl, np.zeros(time.size), [0.9e-9, 1.4e-9], VDD)

    # reads past the end of the run
    with pytest.raises(measure.MeasurementError):
        falselock.decision(time, fl, fl, [0.9e-9, 2.5e-9], VDD)


def test_checks_must_be_low_then_high():
    falselock.check_shape("d50", {0.55: 0, 1.0: 0, 1.95: 1})


@pytest.mark.parametrize("bits", [
    (1, 0, 1),   # set at half a period
    (0, 1, 1),   # set in lock
    (1, 1, 0),   # polarity swapped
    (0, 0, 0),   # never set
])
def test_checks_refuse_a_detector_that_is_not_low_then_high(bits):
    with pytest.raises(measure.MeasurementError):
        falselock.check_shape("d60", dict(zip(sorted(falselock.CHECKS), bits)))


def detector(truth):
    """A decide stand-in that sets fl above `truth` periods, and the ratios it was asked for."""
    asked = []

    def decide(ratio):
        asked.append(ratio)
        return int(ratio > truth)
    return decide, asked


OUTER = (1.0, 1.95)


@pytest.mark.parametrize("truth", [1.3809, 1.3691, 1.3613, 1.3887, 1.3340, 1.4200])
def test_threshold_inside_the_limits(truth):
    decide, asked = detector(truth)
    value, tried = falselock.threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH)
    assert value == pytest.approx(truth, abs=falselock.WIDTH / 2)
    # five halvings of the middle half of the window, and the ends never run
    assert len(asked) == 5 and tried == asked
    assert not set(asked) & set(falselock.LIMITS)


def test_threshold_lands_on_the_whole_window_points():
    # the same last interval as a bisection over 1.25 to 1.5 T in six steps
    decide, _ = detector(1.3809)
    value, _ = falselock.threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH)
    assert value == pytest.approx(1.25 + 0.25 * 33.5 / 64)


@pytest.mark.parametrize("truth", [1.2, 1.3, 1.31, 1.44, 1.46, 1.7])
def test_threshold_outside_the_limits_is_followed_out(truth):
    decide, asked = detector(truth)
    value, _ = falselock.threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH)
    assert value == pytest.approx(truth, abs=falselock.WIDTH / 2)
    # the limit next to the threshold was run, and found not as taken
    limit = falselock.LIMITS[0] if truth < falselock.LIMITS[0] else falselock.LIMITS[1]
    assert limit in asked


def test_threshold_next_to_a_limit_runs_that_limit():
    # a threshold just inside the low limit leaves the low end unrun until the end
    low = falselock.LIMITS[0]
    decide, asked = detector(low + falselock.WIDTH / 4)
    value, _ = falselock.threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH)
    assert asked[-1] == low
    assert value == pytest.approx(low + falselock.WIDTH / 2)


def test_threshold_refuses_bad_input():
    decide, _ = detector(1.38)
    with pytest.raises(measure.MeasurementError):
        falselock.threshold(decide, (1.4375, 1.3125), OUTER, falselock.WIDTH)
    with pytest.raises(measure.MeasurementError):
        falselock.threshold(decide, falselock.LIMITS, (1.35, 1.95), falselock.WIDTH)

    # fl that is neither low nor high
    with pytest.raises(measure.MeasurementError):
        falselock.threshold(lambda ratio: 0.5, falselock.LIMITS, OUTER, falselock.WIDTH)
    with pytest.raises(measure.MeasurementError):
        falselock.threshold(lambda ratio: None, falselock.LIMITS, OUTER, falselock.WIDTH)


def test_ports():
    text = ".subckt other a b\n.ends\n.subckt dll_falselock t0 t6 line_en\n+ fu_en fl fu vdd vss\n.ends\n"
    assert falselock.cell_ports(text) == PORTS == falselock.PORTS
    with pytest.raises(spicerun.SimulationError):
        falselock.cell_ports(".subckt dll_pfd a b\n.ends\n")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def pulse_times(text, source):
    """Delay, width and period of a PULSE source, its brace expressions evaluated with the deck's .param values."""
    values = {"vdd": VDD}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        values[name] = number(value) if not value.startswith("{") else eval(value[1:-1], {}, dict(values))
    line = re.search(rf"^{source} \S+ 0 PULSE\((.*)\)$", text, re.MULTILINE).group(1)
    fields = re.findall(r"\{[^}]*\}|\S+", line)
    times = [eval(field[1:-1], {}, dict(values)) if field.startswith("{") else number(field) for field in fields]
    return times[2], times[5], times[6]


def test_deck_places_the_taps(tmp_path):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text(".subckt dll_falselock t0 t6 line_en fu_en fl fu vdd vss\n.ends\n")
    corner = types.SimpleNamespace(header=header, netlist=netlist, folder=tmp_path)

    # at 4 GHz and 1.5 T, tap 6 rises 6/8 of 375 ps after tap 0
    text = falselock.deck(corner, "d40", 1.5)
    start, high, period = pulse_times(text, "Vt6")
    assert start == pytest.approx(falselock.FIRST_EDGE + 281.25e-12, abs=1e-15)
    assert pulse_times(text, "Vt0")[0] == pytest.approx(falselock.FIRST_EDGE, abs=1e-15)
    assert period == pytest.approx(250e-12)

    # 40% duty: high for 100 ps, 15 ps edges included
    assert high + 15e-12 == pytest.approx(100e-12)
    assert pulse_times(falselock.deck(corner, "d60", 1.0), "Vt6")[1] + 15e-12 == pytest.approx(150e-12)

    # at 3 GHz and 1.2 T, tap 6 rises 300 ps after tap 0
    text = falselock.deck(corner, "3g_d50", 1.2)
    assert pulse_times(text, "Vt6")[0] == pytest.approx(falselock.FIRST_EDGE + 300e-12, abs=1e-15)
    assert pulse_times(text, "Vt0")[2] == pytest.approx(1 / 3e9, rel=1e-6)

    # one detector a deck, and only the taps that the detector takes are built
    assert text.count("dll_falselock") == 1
    assert "Vt3" not in text and "Vt0" in text


@pytest.mark.parametrize("truth", [1.3809, 1.3691, 1.3613, 1.3887, 1.3340, 1.4200, 1.3126, 1.4374])
@pytest.mark.parametrize("seed_truth", [1.3809, 1.3691, 1.4200])
def test_seeded_threshold_gives_the_bisection_result(truth, seed_truth):
    decide, _ = detector(seed_truth)
    value, _ = falselock.threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH)
    seed = (value - falselock.WIDTH / 2, value + falselock.WIDTH / 2)
    decide, asked = detector(truth)
    expected, _ = falselock.threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH)
    decide, asked = detector(truth)
    found, ran = falselock.seeded_threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH, seed)
    assert found == pytest.approx(expected, abs=1e-12) and ran == asked
    assert len(set(asked)) == len(asked)


def test_seeded_threshold_runs_two_points_on_the_same_interval():
    decide, asked = detector(1.3809)
    seed = (1.25 + 0.25 * 33 / 64, 1.25 + 0.25 * 34 / 64)
    value, _ = falselock.seeded_threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH, seed)
    assert value == pytest.approx(1.25 + 0.25 * 33.5 / 64)
    assert sorted(asked) == pytest.approx(list(seed))


@pytest.mark.parametrize("truth", [1.2, 1.3, 1.44, 1.7])
def test_seeded_threshold_outside_the_limits_is_followed_out(truth):
    decide, asked = detector(truth)
    seed = (1.25 + 0.25 * 33 / 64, 1.25 + 0.25 * 34 / 64)
    value, _ = falselock.seeded_threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH, seed)
    assert value == pytest.approx(truth, abs=falselock.WIDTH / 2)
    assert len(set(asked)) == len(asked)


def test_seeded_threshold_refuses_a_seed_off_the_points():
    decide, _ = detector(1.38)
    for seed in ((1.3801, 1.3801 + falselock.WIDTH), (1.375, 1.375 + 2 * falselock.WIDTH), (1.5, 1.5 + falselock.WIDTH)):
        with pytest.raises(measure.MeasurementError):
            falselock.seeded_threshold(decide, falselock.LIMITS, OUTER, falselock.WIDTH, seed)
    with pytest.raises(measure.MeasurementError):
        falselock.seeded_threshold(lambda ratio: 0.5, falselock.LIMITS, OUTER, falselock.WIDTH, (1.375, 1.375 + falselock.WIDTH))


@pytest.mark.parametrize("truths", [{"d40": 1.3809, "d50": 1.3809, "d60": 1.3809, "3g_d50": 1.3691},
                                    {"d40": 1.3887, "d50": 1.2, "d60": 1.3809, "3g_d50": 1.46}])
def test_main_searches_the_other_cases_from_the_first(monkeypatch, capsys, truths):
    asked = {case: [] for case in falselock.CASES}

    def simulate(corner, case, ratio):
        asked[case].append(ratio)
        return int(ratio > truths[case])

    monkeypatch.setattr(falselock, "simulate", simulate)
    monkeypatch.setattr(falselock, "Corner", lambda: None)
    falselock.main()
    printed = capsys.readouterr().out
    for case, truth in truths.items():
        value = float(printed.split(f"threshold_periods_{case} = ")[1].split()[0])
        assert value == pytest.approx(truth, abs=falselock.WIDTH / 2 + 1e-4)
        assert len(set(asked[case])) == len(asked[case])
    if truths["d50"] == truths["d40"]:
        # the checks and the two ends of the first case's last interval
        assert len(asked["d40"]) == len(falselock.CHECKS) + 2
