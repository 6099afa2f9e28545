import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pumpchar  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_capacitance_by_band():
    log = (CASES / "filter_cap_good.log").read_text()
    values = pumpchar.read_capacitance(log, [0, 3])
    assert values == pytest.approx({0: 190.5182e-15, 3: 191.1e-15})
    assert pumpchar.read_capacitance(log, [3, 0]) == pytest.approx({0: 190.5182e-15, 3: 191.1e-15})


def test_capacitance_missing_value_fails():
    log = (CASES / "filter_cap_cut.log").read_text()
    with pytest.raises(SimulationError):
        pumpchar.read_capacitance(log, [0, 3])


def test_capacitance_of_wrong_sign_fails():
    log = (CASES / "filter_cap_good.log").read_text().replace("cap_b3 = 1.911000e-13", "cap_b3 = -1.911000e-13")
    with pytest.raises(ValueError):
        pumpchar.read_capacitance(log, [0, 3])


def test_capacitance_deck_steers_the_pump_idle(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text("* cells\n")
    corner = types.SimpleNamespace(header=header, netlist=netlist, folder=tmp_path)

    deck = pumpchar.capacitance_deck(corner, 0.45)
    pumps = [line for line in deck.splitlines() if line.startswith("xcp")]
    assert len(pumps) == 4
    # up, upb, dn, dnb: both sides steered into the idle node
    assert all(line.split()[1:5] == ["low", "high", "low", "high"] for line in pumps)
    assert ".param level=0.450000" in deck and "corner.inc" not in deck
    assert deck.count("ac lin 1") == 1
