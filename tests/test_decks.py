import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import falselock  # noqa: E402
import linechar  # noqa: E402
import pumpchar  # noqa: E402
import spicerun  # noqa: E402
import startup  # noqa: E402
import window  # noqa: E402

DECKS = pathlib.Path(__file__).resolve().parent.parent / "benches"


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text(".subckt dll_falselock t0 t6 line_en fu_en fl fu vdd vss\n.ends dll_falselock\n")
    return spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"})


def param(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert match, f"no .param {name}"
    return match.group(1)


def filled(text, corner, merged=True):
    assert "corner.inc" not in text
    netlist = corner.folder / "nominal" / corner.netlist.name if merged else corner.netlist
    assert f".include {corner.header}" in text and f".include {netlist}\n" in text
    assert netlist.read_text().endswith(corner.netlist.read_text())
    assert not text.splitlines()[0].startswith((".", "*"))


def test_every_plain_deck_has_a_title_and_one_corner_include():
    decks = sorted(DECKS.glob("*.sp"))
    assert len(decks) >= 7
    for path in decks:
        text = path.read_text()
        assert text.splitlines()[0].strip() and not text.startswith("."), path.name
        assert len(spicerun.CORNER_INCLUDE.findall(text)) == 1, path.name
        assert "set num_threads=1" in text, path.name


def test_window_decks(tmp_path):
    corner = fake_corner(tmp_path)
    filled(window.dc_deck(corner), corner)
    text = window.kick_deck(corner, 0.12, 0.53)
    filled(text, corner)
    assert param(text, "vstart") == "0.120000" and param(text, "vpeak") == "0.530000"


def test_falselock_deck(tmp_path):
    corner = fake_corner(tmp_path)
    text = falselock.deck(corner, "d40", 1.5)
    filled(text, corner)
    # 40% of 250 ps high, 15 ps edges included, and tap 6 at 6/8 of 375 ps after tap 0
    assert float(param(text, "high")) == pytest.approx(85e-12)
    assert float(param(text, "tap6")) == pytest.approx(falselock.FIRST_EDGE + 281.25e-12)
    assert float(param(text, "first_edge")) == falselock.FIRST_EDGE
    assert float(param(text, "edge")) == falselock.EDGE
    assert float(param(text, "max_step")) == falselock.MAX_STEP
    assert float(param(text, "stop")) > falselock.FIRST_EDGE + falselock.READS[-1] / 4e9

    text = falselock.deck(corner, "3g_d50", 1.2)
    assert param(text, "period") == "3.333333e-10"
    assert float(param(text, "tap6")) == pytest.approx(falselock.FIRST_EDGE + 300e-12, abs=1e-16)

    # the last read of the 3 GHz case falls inside its run
    assert float(param(text, "stop")) > falselock.FIRST_EDGE + falselock.READS[-1] / 3e9


def test_falselock_deck_refuses_other_ports(tmp_path):
    corner = fake_corner(tmp_path)
    corner.netlist.write_text(".subckt dll_falselock t0 t3 t6 line_en fu_en fl fu vdd vss\n.ends\n")
    with pytest.raises(spicerun.SimulationError):
        falselock.deck(corner, "d50", 1.0)


def test_pump_deck(tmp_path):
    corner = fake_corner(tmp_path)
    text = pumpchar.deck(corner, 0.2, 0.45)
    filled(text, corner)
    assert param(text, "sweep_low") == "0.200000" and param(text, "sweep_high") == "0.450000"
    # the source pump and the sink pump of every band
    assert len(re.findall(r"^xcpup\d ", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^xcpdn\d ", text, re.MULTILINE)) == 4


def test_line_deck(tmp_path):
    corner = fake_corner(tmp_path)
    text = linechar.filled(corner, 1 / 3e9, 2, 0.3125, 5e-10, 8, 2.5e-12, ".ic v(vreg0)=0.45")
    filled(text, corner)
    assert param(text, "period") == "3.333333e-10" and param(text, "clock_high") == "1.516667e-10"
    assert param(text, "band") == "2" and param(text, "vctrl") == "0.312500"
    assert float(param(text, "stop")) == pytest.approx(5e-10 + 8 / 3e9, rel=1e-6)
    assert "dll_line.sp" in text and text.index("dll_line.sp") < text.index(".ic v(vreg0)=0.45")


def test_line_deck_takes_the_band_bits_in_order():
    text = (DECKS / "linechar.sp").read_text()
    blocks = re.findall(r"^\.(?:if|elseif) \(band == (\d)\)\n(xline0 \S+ \S+ (\S+) (\S+) .*)\n(xldo0 .*)$", text, re.MULTILINE)
    bits = {int(band): (b0, b1) for band, _, b0, b1, _ in blocks}
    assert bits == {0: ("low", "low"), 1: ("high", "low"), 2: ("low", "high")}
    last = text.split(".else\n")[1].splitlines()
    assert last[0].split()[3:5] == ["high", "high"] and last[1].split()[4:6] == ["high", "high"]
    assert all(line.split()[4:6] == [b0, b1] for _, _, b0, b1, line in blocks)


def test_metered_line_deck():
    import regulator

    text = regulator.metered((DECKS / "linechar.sp").read_text())
    assert text.count("Vsense vreg0 supply0 0") == 4
    assert re.search(r"^wrdata linechar\.txt .*v\(vreg0\) i\(vsense\)$", text, re.MULTILINE)


def test_operating_point_deck(tmp_path):
    corner = fake_corner(tmp_path)
    text = startup.deck(corner, 0.36, 1)
    filled(text, corner)
    assert param(text, "band") == "1"
    assert re.search(r"^\.elseif \(band == 1\)\nxldo vctrl vreg icp vdd 0 ", text, re.MULTILINE)
    assert param(text, "vctrl") == "0.360000" and param(text, "line_load") == "3300"


def test_bias_levels_deck(tmp_path):
    corner = fake_corner(tmp_path)
    filled(spicerun.plain_deck(linechar.LEVELS_DECK, corner), corner)


def test_regulator_deck(tmp_path, monkeypatch):
    import regulator

    corner = fake_corner(tmp_path)
    corner.netlist.write_text(".subckt dll_ldo vctrl vreg icp b0 b1 nbias vdd vss\nR1 vreg vfb {10k*res_scale}\n"
                              "R2 vfb vss {10k*res_scale}\n.ends dll_ldo\n")
    nodes = {"vreg": 0.45, "nbias": 0.3, "icp": 0.5, "xldo.gate": 0.2, "vctrl": 0.3}
    monkeypatch.setattr(regulator.startup, "operating_point", lambda *args: nodes)
    text = regulator.regulator_deck(corner, 3, 0.3125, 2961.37, 61.2e-15, "test")
    filled(text, corner)
    assert text.count(".options klu") == 1
    assert (param(text, "band0"), param(text, "band1")) == ("1", "1")
    assert param(text, "vctrl") == "0.312500" and param(text, "load_ohm") == "2961.4"
    assert float(param(text, "load_farad")) == pytest.approx(61.2e-15)
    assert ".subckt dll_ldo_open vctrl vreg icp b0 b1 nbias vdd vss vsense" in text
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset v(icp")]
    assert len(nodesets) == 3 and "v(vreg_open)=0.450000" in nodesets[2] and "v(xldo_dn.gate)=0.200000" in text
    assert "v(vsense)=" not in text
