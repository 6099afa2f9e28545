import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import macrocut  # noqa: E402
import mismatch  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "macrocut_cells.sp").read_text()
MACRO = (CASES / "macrocut_macro.sp").read_text()


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("n")}


def test_input_device_kept_as_gate_load():
    cut = macrocut.cut_macro(["xone"], MACRO, CELLS)
    kept = devices(cut)

    # input pair on a: channel to its own bulk, gate on the outer net
    assert kept["nxone_ip"] == ["vdd", "a", "vdd", "vdd"]
    assert kept["nxone_in"] == ["vss", "a", "vss", "vss"]

    # output stage on b: gate off at its bulk, drain still on b
    assert kept["nxone_op"] == ["b", "vdd", "vdd", "vdd"]
    assert kept["nxone_on"] == ["b", "vss", "vss", "vss"]

    # pass device gated by c into b: both channel ends on b, so it loads c and b and conducts nothing
    assert kept["nxone_pass"] == ["b", "c", "b", "vss"]

    # the rest of the macro is untouched, the other instance included
    assert "xtwo b c vdd vss dll_floating" in cut
    assert "rload b vss 1k" in cut
    assert "xone" not in " ".join(line.split()[0] for line in cut.splitlines() if line.startswith("x"))


def test_off_switch_leaves_junction_only():
    cells = CELLS.replace("Npass mid en out vss", "Npass mid vdd out vss")
    kept = devices(macrocut.cut_macro(["xone"], MACRO, cells))
    # gate on a supply, one channel end on b: both ends on b, so no current flows
    assert kept["nxone_pass"] == ["b", "vdd", "b", "vss"]


def test_cut_parses_and_keeps_ports():
    cut = macrocut.cut_macro(["xone"], MACRO, CELLS, name="capvane_cut")
    parsed = mismatch.subcircuits(cut + CELLS)
    assert parsed["capvane_cut"][0] == ["a", "b", "c", "vdd", "vss"]
    flat, names = mismatch.flatten(cut + CELLS, "capvane_cut")
    assert "nxone_ip" in names and "n_xtwo_ib" not in flat


def test_removed_passive_has_no_stand_in():
    cut = macrocut.cut_macro(["rload"], MACRO, CELLS)
    elements = [line.split()[0] for line in cut.splitlines() if line and line[0] not in "*."]
    assert "rload" not in elements and "xone a c b vdd vss dll_probe" in cut


@pytest.mark.parametrize("remove, message", [
    (["xthree"], "no instance xthree"),
    ([], "nothing to remove"),
    (["xtwo"], "bulk on an internal node"),
])
def test_bad_requests_fail(remove, message):
    with pytest.raises(SimulationError, match=message):
        macrocut.cut_macro(remove, MACRO, CELLS)


def test_unknown_cell_fails():
    macro = MACRO.replace("dll_floating", "dll_missing")
    with pytest.raises(SimulationError, match="not one of our leaf cells"):
        macrocut.cut_macro(["xtwo"], macro, CELLS)


def test_garbled_macro_fails():
    with pytest.raises(SimulationError):
        macrocut.cut_macro(["xone"], MACRO.replace(".ends capvane", ""), CELLS)


def test_real_macro_cut_flattens():
    cut = macrocut.cut_macro(["xpfd", "xfl", "xdiv", "xwin", "xel"])
    text = cut + macrocut.our_cells() + (macrocut.ROOT / "cells/dll_line.sp").read_text()
    parsed = mismatch.subcircuits(text)
    assert parsed["capvane"][0][:3] == ["clk_in", "clk_out", "ph0"]
    assert not any(line.startswith(("xpfd", "xfl", "xdiv", "xwin", "xel")) for line in cut.splitlines())
    assert "nxpfd_ri1 vdd d0 vdd vdd pmos_rvt l=20n nfin=1" in cut
