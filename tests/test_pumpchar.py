import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pumpchar  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LEVELS = ["vlo", "vmid", "vhi"]


def test_capacitance_by_band_and_level():
    log = (CASES / "filter_cap_good.log").read_text()
    values = pumpchar.read_capacitance(log, [0, 3], LEVELS)
    assert values[0] == pytest.approx([190.5182e-15, 172.3497e-15, 126.7046e-15])
    assert values[3] == pytest.approx([191.1e-15, 173.0e-15, 127.0e-15])


def test_capacitance_missing_value_fails():
    log = (CASES / "filter_cap_cut.log").read_text()
    with pytest.raises(SimulationError):
        pumpchar.read_capacitance(log, [0, 3], LEVELS)


def test_capacitance_of_wrong_sign_fails():
    log = (CASES / "filter_cap_good.log").read_text().replace("cap_b3_2 = 1.270000e-13", "cap_b3_2 = -1.270000e-13")
    with pytest.raises(ValueError):
        pumpchar.read_capacitance(log, [0, 3], LEVELS)


def test_capacitance_deck_steers_the_pump_idle():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"

    deck = pumpchar.capacitance_deck(Corner(), [0, 3], "filter_cap", [0.2, 0.3, 0.45])
    pumps = [line for line in deck.splitlines() if line.startswith("xcp")]
    assert len(pumps) == 2
    # up, upb, dn, dnb: both sides steered into the idle node
    assert all(line.split()[1:5] == ["low", "high", "low", "high"] for line in pumps)
    assert deck.count("ac lin 1") == 3
    assert "alter Vsweep dc=0.450000" in deck
