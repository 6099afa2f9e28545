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


def test_bracket_per_case():
    grid = {
        0.55: dict.fromkeys(falselock.CASES, 0),
        1.0: dict.fromkeys(falselock.CASES, 0),
        1.25: {"d40": 0, "d50": 1, "d60": 0, "3g_d50": 0},
        1.5: dict.fromkeys(falselock.CASES, 1),
        1.95: dict.fromkeys(falselock.CASES, 1),
    }
    found = falselock.bracket(grid)
    assert found["d40"] == (1.25, 1.5)
    assert found["d50"] == (1.0, 1.25)


@pytest.mark.parametrize("bits", [
    (1, 0, 0, 1, 1),   # set at half a period
    (1, 1, 1, 0, 0),   # polarity swapped
    (0, 0, 0, 0, 0),   # never set
    (0, 0, 1, 0, 1),   # set, cleared and set again
])
def test_bracket_refuses_a_grid_that_is_not_low_then_high(bits):
    grid = {ratio: dict.fromkeys(falselock.CASES, 0) for ratio in falselock.GRID}
    for ratio, bit in zip(falselock.GRID, bits):
        grid[ratio]["d60"] = bit
    with pytest.raises(measure.MeasurementError):
        falselock.bracket(grid)


def test_bisect_finds_each_threshold():
    truth = {"d40": 1.3105, "d50": 1.4420, "d60": 1.2710, "3g_d50": 1.3333}
    calls = []

    def decide(ratios, step):
        calls.append(step)
        return {case: int(ratio > truth[case]) for case, ratio in ratios.items()}

    brackets = {case: (1.25, 1.5) if value > 1.25 else (1.0, 1.25) for case, value in truth.items()}
    found = falselock.bisect(decide, brackets, 6)
    assert calls == list(range(6))
    for case, value in truth.items():
        assert found[case] == pytest.approx(value, abs=0.25 / 2 ** 7 + 1e-9)

    # the same thresholds given in the other order land on the same cases
    swapped = dict(zip(truth, reversed(list(truth.values()))))
    truth = swapped
    found = falselock.bisect(decide, {case: (1.25, 1.5) for case in truth}, 6)
    assert found["d40"] == pytest.approx(1.3333, abs=0.002)
    assert found["3g_d50"] == pytest.approx(1.3105, abs=0.002)

    with pytest.raises(measure.MeasurementError):
        falselock.bisect(decide, {case: (1.5, 1.25) for case in truth}, 6)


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
    corner = types.SimpleNamespace(header=header, netlist=netlist)
    ratios = {"d40": 1.5, "d50": 1.0, "d60": 1.0, "3g_d50": 1.2}
    text = falselock.deck(corner, ratios)

    # at 4 GHz and 1.5 T, tap 6 rises 6/8 of 375 ps after tap 0
    start, high, period = pulse_times(text, "Vt6_d40")
    assert start == pytest.approx(falselock.FIRST_EDGE + 281.25e-12, abs=1e-15)
    assert pulse_times(text, "Vt0_d40")[0] == pytest.approx(falselock.FIRST_EDGE, abs=1e-15)
    assert period == pytest.approx(250e-12)

    # 40% duty: high for 100 ps, 15 ps edges included
    assert high + 15e-12 == pytest.approx(100e-12)
    assert pulse_times(text, "Vt6_d60")[1] + 15e-12 == pytest.approx(150e-12)

    # at 3 GHz and 1.2 T, tap 6 rises 300 ps after tap 0
    assert pulse_times(text, "Vt6_3g_d50")[0] == pytest.approx(falselock.FIRST_EDGE + 300e-12, abs=1e-15)

    # only the taps that the detector takes are built
    assert "Vt3_d40" not in text and "Vt0_d40" in text
