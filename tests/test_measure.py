import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(time, period, delay, duty=0.5, edge=5e-12):
    """A trapezoid clock, 0 to 1, rising at delay + k*period."""
    phase = np.mod(time - delay, period)
    high = duty * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return rise - fall


def test_known_delay_and_edge():
    time = np.arange(0, 3e-9, 0.5e-12)
    start = square(time, 250e-12, 20e-12, duty=0.3)
    stop = square(time, 250e-12, 57e-12, duty=0.3)
    rises = measure.paired_delays(measure.crossings(time, start, 0.5, "rise"),
                                  measure.crossings(time, stop, 0.5, "rise"))
    assert np.allclose(rises, 37e-12, atol=0.1e-12)

    # falling edges of a 30% duty clock sit 75 ps after the rising ones
    falls = measure.crossings(time, start, 0.5, "fall")
    assert falls[0] == pytest.approx(20e-12 + 75e-12 + 2.5e-12, abs=0.2e-12)


def test_swapped_order_is_refused():
    time = np.arange(0, 2e-9, 0.5e-12)
    early = measure.crossings(time, square(time, 250e-12, 20e-12), 0.5, "rise")
    late = measure.crossings(time, square(time, 250e-12, 60e-12), 0.5, "rise")
    with pytest.raises(measure.MeasurementError):
        measure.paired_delays(late, early)


def test_lock_figures():
    period = 250e-12
    cycles = np.arange(48)
    settling = period + 2e-12 + 20e-12 * 0.74 ** cycles
    figures = measure.lock_figures(settling, period)
    assert figures["locked"] == 1
    assert figures["static_error"] == pytest.approx(2e-12, abs=0.05e-12)

    # a line stuck 7 ps slow, and one still moving, are not locked
    assert measure.lock_figures(np.full(48, period + 7e-12), period)["locked"] == 0
    drifting = period - 4e-12 + 0.1e-12 * cycles
    assert measure.lock_figures(drifting, period)["locked"] == 0

    # a fast line gives a negative error and the same magnitude
    fast = measure.lock_figures(np.full(48, period - 3e-12), period)
    assert fast["error"] == pytest.approx(-3e-12)
    assert fast["static_error"] == pytest.approx(3e-12)

    with pytest.raises(measure.MeasurementError):
        measure.lock_figures(settling[:20], period)


def test_mean_power():
    time = np.linspace(0, 1e-9, 1001)
    current = 1e-3 + 1e-3 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.mean_power(time, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, current, 0.7, 2e-9, 3e-9)


def test_worst_in_both_orders():
    assert measure.worst({"vlo": 3.0, "vhi": -8.0}) == ("vhi", -8.0)
    assert measure.worst({"vhi": -8.0, "vlo": 3.0}) == ("vhi", -8.0)
    assert measure.worst({"a": 1.0, "b": 2.0}, key=lambda value: -value) == ("a", 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.worst({})


def test_interpolate_crossing():
    vctrl = np.array([0.2, 0.3, 0.4])
    delay = np.array([330e-12, 290e-12, 260e-12])
    assert measure.interpolate_crossing(vctrl, delay, 270e-12) == pytest.approx(0.3667, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_crossing(vctrl, delay, 200e-12)


def test_table_reading():
    table = spicerun.read_table(CASES / "wrdata_good.txt")
    assert table["time"][-1] == pytest.approx(3e-12)
    assert table["v(out)"][1] == pytest.approx(0.35)
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "wrdata_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "no_such_file.txt")


def test_figures_from_log():
    log = (CASES / "ngspice_good.log").read_text()
    assert spicerun.figures(log, ["tdelay"]) == {"tdelay": pytest.approx(3.1e-11)}
    with pytest.raises(spicerun.SimulationError):
        spicerun.figures(log, ["tdelay", "twidth"])


def test_failed_run_is_refused(tmp_path):
    log = (CASES / "ngspice_aborted.log").read_text()
    assert any(spicerun.FATAL.match(line) for line in log.splitlines())
    clean = (CASES / "ngspice_good.log").read_text()
    assert not any(spicerun.FATAL.match(line) for line in clean.splitlines())


def test_corner_needs_signoff():
    with pytest.raises(spicerun.SimulationError):
        spicerun.Corner({})


def test_band_overlap():
    import line

    # bands as (shortest, longest): 200-260 and 250-320 overlap by 10 ps of a 60 ps band
    assert line.overlap_pct((200e-12, 260e-12), (250e-12, 320e-12)) == pytest.approx(16.667, abs=0.01)
    assert line.overlap_pct((200e-12, 240e-12), (250e-12, 320e-12)) == pytest.approx(-25.0, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        line.overlap_pct((260e-12, 200e-12), (250e-12, 320e-12))


def test_pump_mismatch():
    import pump

    assert pump.mismatch_pct(110e-6, 90e-6) == pytest.approx(20.0)
    assert pump.mismatch_pct(90e-6, 110e-6) == pytest.approx(20.0)
    with pytest.raises(measure.MeasurementError):
        pump.mismatch_pct(-100e-6, 100e-6)


def test_pairing_direction():
    import pairing

    # a fast start must lower vctrl (lengthen the line), a slow start must raise it
    assert not pairing.wrong_way(-0.004, -1)
    assert pairing.wrong_way(0.004, -1)
    assert not pairing.wrong_way(0.004, +1)
    assert pairing.wrong_way(-0.004, +1)
    assert pairing.wrong_way(0.0, +1)
    with pytest.raises(ValueError):
        pairing.wrong_way(0.004, 0)


def test_initial_conditions_and_copy_names():
    import linechar
    import startup

    nodes = {"vreg": 0.51, "xldo.gate": 0.39, "xcp.idle": 0.33, "vctrl": 0.3, "icp": 0.37}
    cards = startup.initial_conditions(nodes, lambda node: "xdut." + node)
    assert "v(xdut.vreg)=0.510000" in cards
    assert "v(xdut.xldo.gate)=0.390000" in cards
    assert "vctrl" not in cards

    assert linechar.copy_name("xldo.gate", 3) == "xldo3.gate"
    assert linechar.copy_name("vreg", 2) == "vreg2"
    assert linechar.copy_name("xcp.idle", 2) is None
    assert linechar.copy_name("icp", 2) is None


def starting_table(folder, deck, rows=("0 0.5 0.2 0.7 1e-3", "1e-15 0.45 0.25 0.7 2e-3", "2e-15 0.4 0.3 0.7 3e-3")):
    """Stands in for ngspice's listing run: writes the node table that the uic start would give."""
    if "tran 1.0000e-13 3.0000e-11 0 1.0000e-12 uic" not in deck:
        return False
    name = deck.split("wrdata ")[1].split()[0]
    lines = ["time a xdut.b xdut.n1#di vdd#branch"] + list(rows)
    (pathlib.Path(folder) / name).write_text("\n".join(lines) + "\n")
    return True


def test_uic_start_becomes_clamped_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun.subprocess, "run",
                        lambda argv, cwd, **options: starting_table(cwd, (pathlib.Path(cwd) / argv[-1]).read_text())
                        and subprocess.CompletedProcess(argv, 0, "No. of Data Rows : 3\n", ""))
    deck = ("* title\nV1 a 0 1\n.ic v(xdut.b)=0.36\n.control\nset num_threads=1\nsave v(a)\n"
            "tran 5.0000e-12 4.000000e-09 0 2.5000e-12 uic\nwrdata out.txt v(a)\n.endc\n.end")
    clamped = spicerun.clamped_start(deck, tmp_path, "start", 1)
    cards = [line for line in clamped.splitlines() if line.startswith(".ic")]
    assert cards == [".ic v(a)=0.400000 v(xdut.b)=0.360000"]
    assert clamped.index(cards[0]) < clamped.index(".control")
    assert "tran 5.0000e-12 4.000000e-09 0 2.5000e-12\n" in clamped and "uic" not in clamped
    assert "wrdata out.txt v(a)" in clamped and "#" not in clamped

    # a deck without uic, or with no transient, is left alone
    assert spicerun.clamped_start(deck.replace(" uic", ""), tmp_path, "start", 1) == deck.replace(" uic", "")
    assert spicerun.clamped_start("* title\n.control\nop\n.endc\n.end", tmp_path, "op", 1).endswith("op\n.endc\n.end")

    # a uic transient that cannot be given the clamped start must fail, not run with the kick
    with pytest.raises(spicerun.SimulationError):
        spicerun.clamped_start("* title\nV1 a 0 1\n.tran 1p 1n uic\n.end", tmp_path, "card", 1)
    with pytest.raises(spicerun.SimulationError):
        spicerun.clamped_start("* title\nV1 a 0 1\ntran 1p 1n 0 1p uic\n.end", tmp_path, "loose", 1)

    # an initial condition on a node the circuit does not have, and a garbled table, must fail
    with pytest.raises(spicerun.SimulationError):
        spicerun.clamped_start(deck.replace("xdut.b)", "xdut.c)"), tmp_path, "missing", 1)
    monkeypatch.setattr(spicerun.subprocess, "run",
                        lambda argv, cwd, **options: starting_table(cwd, (pathlib.Path(cwd) / argv[-1]).read_text(),
                                                                    rows=("0 0.5 x 0.7 1e-3", "1e-15 0.4 0.3 0.7 2e-3"))
                        and subprocess.CompletedProcess(argv, 0, "No. of Data Rows : 2\n", ""))
    with pytest.raises(spicerun.SimulationError):
        spicerun.clamped_start(deck, tmp_path, "garbled", 1)


GATE_CAPACITOR = """* PMOS gate capacitor preset through the uic start
.include {models}
.param vdd=0.7
Vdd vdd 0 0.7
Ncap vdd vctrl vdd vdd pmos_lvt l=100n nfin=600
Cside vctrl 0 60f
.ic v(vctrl)=0.36
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl)
tran 1e-12 1e-10 0 1e-12 uic
wrdata gate.txt v(vctrl)
.endc
.end
"""


def test_gate_capacitor_keeps_its_preset(tmp_path):
    # ngspice's own uic start kicks this preset to about 0.50 V
    deck = GATE_CAPACITOR.format(models=spicerun.PDK_ROOT / "asap7/models/ngspice/7nm_TT.pm")
    spicerun.run(deck, tmp_path, "gate")
    vctrl = spicerun.read_table(tmp_path / "gate.txt")["v(vctrl)"]
    assert abs(vctrl[0] - 0.36) < 1e-3 and abs(vctrl[-1] - 0.36) < 2e-3


def test_collapsed_transient_fails_and_is_not_run_again(tmp_path, monkeypatch):
    decks = []

    def ngspice(argv, cwd, **options):
        deck = (pathlib.Path(cwd) / argv[-1]).read_text()
        if starting_table(cwd, deck):
            return subprocess.CompletedProcess(argv, 0, "No. of Data Rows : 3\n", "")
        decks.append(deck)
        collapsed = "collapse" in deck
        log = "doAnalyses: TRAN:  Timestep too small\n" if collapsed else "No. of Data Rows : 10\n"
        return subprocess.CompletedProcess(argv, 0, log, "")

    monkeypatch.setattr(spicerun.subprocess, "run", ngspice)
    deck = "* title\n.control\ntran 5.0000e-12 4.000000e-09 0 2.5000e-12 uic\n.endc\n.end"
    assert "Data Rows" in spicerun.run(deck, tmp_path, "steady")
    assert len(decks) == 1

    decks.clear()
    with pytest.raises(spicerun.SimulationError, match="collapsed"):
        spicerun.run("* collapse\n" + deck, tmp_path, "collapse")
    assert len(decks) == 1 and "2.5000e-12" in decks[0]


def test_kit_views():
    schematic = spicerun.kit_schematic("BUFx2_ASAP7_75t_R")
    assert schematic.splitlines()[0] == ".subckt BUFx2_ASAP7_75t_R_sch VSS VDD A Y"
    assert "NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6" in schematic
    assert "w=" not in schematic.lower()
    extracted = spicerun.kit_cells(["BUFx2_ASAP7_75t_R"])
    assert ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y" in extracted
    assert "\nM" not in extracted and " 1e-05" not in extracted
    assert spicerun.kit_cells(["BUFx2_ASAP7_75t_R"], defined=".subckt BUFx2_ASAP7_75t_R VSS VDD A Y") == ""
    with pytest.raises(spicerun.SimulationError):
        spicerun.kit_schematic("NOCELL_ASAP7_75t_R")


def test_window_levels_from_log():
    import linechar

    levels = linechar.read_levels((CASES / "bias_levels_ss_hot.log").read_text())
    assert levels["vlo"] == pytest.approx(0.19, abs=1e-4)
    assert levels["vhi"] == pytest.approx(0.4275, abs=1e-4)
    assert levels["vlo"] < levels["check_low"] < levels["check_high"] < levels["vmid"] < levels["vhi"]
    assert levels["check_low"] == pytest.approx(0.2475 * 0.665 / 0.7, abs=2e-3)
    assert list(levels) == ["vlo", "vmid", "vhi", "check_low", "check_high"]

    # a level that the log does not hold, and levels out of order, must fail
    with pytest.raises(spicerun.SimulationError):
        linechar.read_levels((CASES / "bias_levels_truncated.log").read_text())
    swapped = (CASES / "bias_levels_ss_hot.log").read_text().replace("v(vpre_check_low)", "v(vpre_x)")
    swapped = swapped.replace("v(vpre_check_high)", "v(vpre_check_low)").replace("v(vpre_x)", "v(vpre_check_high)")
    with pytest.raises(measure.MeasurementError):
        linechar.read_levels(swapped)


def test_pump_currents_at_bias_levels():
    import pumpchar

    sweep = np.linspace(0.19, 0.43, 241)
    table = {
        "v-sweep": sweep,
        # up is read through an ammeter that sees it negative
        "i(vmup0)": -(50e-6 + 200e-6 * (sweep - 0.19)),
        "i(vmdn0)": 52e-6 + 200e-6 * (sweep - 0.19),
    }
    levels = {"vlo": 0.19, "vmid": 0.3105, "vhi": 0.43}
    result = pumpchar.read_currents(table, [0], levels)
    assert result[0]["vmid"][0] == pytest.approx(50e-6 + 200e-6 * 0.1205, rel=1e-6)
    assert result[0]["vhi"][1] == pytest.approx(52e-6 + 200e-6 * 0.24, rel=1e-6)
    assert result[0]["vlo"][0] < result[0]["vlo"][1]

    with pytest.raises(ValueError):
        pumpchar.read_currents(table, [0], {"vhi": 0.47})
    with pytest.raises(KeyError):
        pumpchar.read_currents({key: value for key, value in table.items() if key != "v-sweep"}, [0], levels)


def test_loop_start_choice():
    import loop

    period = 250e-12
    # band 1 holds 250 ps 40 ps from either end, band 2 only 10 ps from its short end
    spans = {0: (170e-12, 260e-12), 1: (210e-12, 290e-12), 2: (240e-12, 340e-12)}
    assert loop.choose_start(spans, period) == (1, 1)
    assert loop.choose_start(dict(reversed(spans.items())), period) == (1, 1)

    # a band that stops 12 ps above one period starts fast
    assert loop.choose_start({3: (290e-12, 345e-12)}, 333e-12) == (3, -1)
    assert loop.choose_start({3: (300e-12, 400e-12)}, 333e-12) == (3, 1)

    with pytest.raises(measure.MeasurementError):
        loop.choose_start({0: (170e-12, 240e-12)}, period)
    with pytest.raises(measure.MeasurementError):
        loop.choose_start({}, period)


def test_detector_error():
    import loop

    period = 250e-12
    vdd = 0.7
    time = np.arange(0, 80 * period, 0.25e-12)
    # d0 rises over 20 ps and d8 over 4 ps, so only a VDD/2 level gives a 5 ps fast error
    d0 = vdd * square(time, period, 20e-12, edge=20e-12)
    d8 = vdd * square(time, period, 20e-12 + period + 3e-12, edge=4e-12)
    d8[time < period] = 0
    assert loop.detector_error(time, d0, d8, vdd, 0, period) == pytest.approx(5e-12, abs=0.05e-12)

    # swapped inputs, and a run too short for the settled window, must fail
    with pytest.raises(measure.MeasurementError):
        loop.detector_error(time, d8, d0, vdd, 0, period)
    short = time < 30 * period
    with pytest.raises(measure.MeasurementError):
        loop.detector_error(time[short], d0[short], d8[short], vdd, 0, period)


def test_interpolator_code_bits():
    import loop

    bits = loop.icode_levels(12)
    assert bits == {"icode0": 0, "icode1": 0, "icode2": 1, "icode3": 1, "icode4": 0, "icode5": 0}
    assert loop.icode_levels(33)["icode5"] == 1 and loop.icode_levels(33)["icode0"] == 1
    with pytest.raises(ValueError):
        loop.icode_levels(64)


def test_preset_level_on_line_speed():
    import loop

    # 1/delay rises linearly from 4 GHz at 0.2 V to 6.5 GHz at 0.45 V, so 200 ps sits at 0.30 V exactly
    curve = [(level, 1 / (2e9 + 10e9 * level)) for level in (0.2, 0.45)]
    assert loop.level_for(curve, 200e-12) == pytest.approx(0.30, abs=1e-6)
    assert loop.level_for(curve[::-1], 200e-12) == pytest.approx(0.30, abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        loop.level_for(curve, 260e-12)

    points = [(0, 0.2), (0, 0.45), (3, 0.2), (3, 0.45)]
    result = [(250e-12, 0.41), (154e-12, 0.60), (float("nan"), 0.40), (270e-12, 0.60)]
    assert loop.band_curves(points, result) == {0: [(0.2, 250e-12), (0.45, 154e-12)], 3: [(0.45, 270e-12)]}


def test_edge_delays_known_answer_and_swapped_taps():
    import linechar

    time = np.linspace(0, 2e-9, 20001)
    period = 250e-12

    def square(delay):
        phase = np.mod(time - delay, period)
        return np.where(phase < period / 2, 0.5, 0.0) * (time >= delay)

    vreg = np.full_like(time, 0.5)
    tap0 = square(100e-12)
    tap8 = square(180e-12)
    delays = linechar.edge_delays(time, tap0, tap8, vreg, release=50e-12)
    assert delays.size >= 6
    assert delays == pytest.approx(80e-12, abs=0.2e-12)

    # taps swapped: a stop edge then comes first, which must fail rather than give a delay
    with pytest.raises(measure.MeasurementError):
        linechar.edge_delays(time, tap8, tap0, vreg, release=50e-12)


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text(".subckt dll_stage a b\n.ends dll_stage\n")
    return spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"})


def test_plain_deck_sets_parameters_and_includes(tmp_path):
    corner = fake_corner(tmp_path)
    deck = tmp_path / "bench.sp"
    deck.write_text("Spacing bench\n.include corner.inc\n.param period=250p\n.param vctrl=0.3\n"
                    "xdut a b capvane\n.end\n")
    text = spicerun.plain_deck(deck, corner, {"period": 333e-12, "vctrl": "0.4125"}, parent="capvane",
                               lines=[".ic v(a)=0.1"])
    assert ".param period=3.33e-10" in text and ".param vctrl=0.4125" in text
    assert f".include {corner.header}" in text and f".include {tmp_path / 'nominal' / 'cells.spice'}" in text
    assert f".include {tmp_path / 'nominal' / 'capvane.sp'}" in text
    assert text.index("dll_line.sp") < text.index("capvane.sp") < text.index(".ic v(a)=0.1")
    assert "corner.inc" not in text and text.startswith("Spacing bench\n")


def test_plain_deck_refuses_unknown_parameter_and_missing_title(tmp_path):
    corner = fake_corner(tmp_path)
    deck = tmp_path / "bench.sp"
    deck.write_text("Bench\n.include corner.inc\n.param period=250p\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(deck, corner, {"vctrl": 0.3})
    deck.write_text(".include corner.inc\n.param period=250p\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(deck, corner, {"period": 1e-10})
    deck.write_text("Bench\n.param period=250p\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(deck, corner, {"period": 1e-10})
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(tmp_path / "missing.sp", corner)


def test_failed_operating_point_is_repeated_once_with_the_larger_shunt(tmp_path, monkeypatch):
    decks = []

    def ngspice(argv, cwd, **options):
        deck = (pathlib.Path(cwd) / argv[-1]).read_text()
        decks.append(deck)
        fails = "rshunt=1e12" in deck or "always" in deck
        log = ("Warning: source stepping failed\nError: The operating point could not be simulated\n" if fails
               else "vreg = 4.0e-01\n")
        return subprocess.CompletedProcess(argv, 0, log, "")

    monkeypatch.setattr(spicerun.subprocess, "run", ngspice)
    deck = f"* title\n{spicerun.OPTIONS}\n.control\nop\nprint vreg\n.endc\n.end"
    assert "vreg = " in spicerun.run(deck, tmp_path, "core")
    assert len(decks) == 2 and "rshunt=1e10" in decks[1]
    assert (tmp_path / "core.op_failed.log").is_file()

    decks.clear()
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("* always\n" + deck, tmp_path, "twice")
    assert len(decks) == 2

    decks.clear()
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("* always\n.control\nop\n.endc\n.end", tmp_path, "bare")
    assert len(decks) == 1


def test_merged_parallel_adds_the_fins_of_parallel_instances_only():
    text = """* cell
.subckt cell a b c vdd vss
N1 a b vss vss nmos_slvt l=20n nfin=1 $ one of three
N2 a b vss vss nmos_slvt l=20n nfin=1
N3 vss b a vss nmos_slvt l=20n nfin=2
N4 a b vss vss nmos_lvt l=20n nfin=1
N5 a b vss vss nmos_slvt l=40n nfin=1
N6 a c vss vss nmos_slvt l=20n nfin=1
N7 a b vdd vdd pmos_slvt l=20n nfin=1
R1 a b 20k
.ends cell
.subckt other a b vss
N1 a b vss vss nmos_slvt l=20n nfin=1
.ends other
"""
    merged = spicerun.merged_parallel(text)
    devices = [line for line in merged.splitlines() if line.startswith("N")]
    assert devices[0] == "N1 a b vss vss nmos_slvt l=20n nfin=4"
    assert [line.split()[0] for line in devices] == ["N1", "N4", "N5", "N6", "N7", "N1"]
    assert devices[-1].endswith("nfin=1") and "R1 a b 20k" in merged
    assert merged.index("R1") > merged.index("N7")


def test_merged_parallel_leaves_continued_and_parametric_devices():
    text = """.subckt cell a b vss
N1 a b vss vss nmos_slvt l=20n nfin=1
N2 a b vss vss nmos_slvt l=20n
+ nfin=1
N3 a b vss vss nmos_slvt l=20n nfin={fins}
N4 a b vss vss nmos_slvt l=20n nfin=2
.ends cell
"""
    merged = spicerun.merged_parallel(text)
    assert "N1 a b vss vss nmos_slvt l=20n nfin=3" in merged
    assert "N2 a b vss vss nmos_slvt l=20n\n+ nfin=1" in merged and "nfin={fins}" in merged
    assert "N4" not in merged


def test_nominal_copy_is_written_once_and_missing_input_fails(tmp_path):
    corner = fake_corner(tmp_path)
    corner.netlist.write_text(".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n"
                              "N2 vss a a vss nmos_lvt l=20n nfin=1\n.ends c\n")
    path = spicerun.nominal(corner, corner.netlist)
    assert path == tmp_path / "nominal" / "cells.spice"
    assert "nfin=2" in path.read_text() and "N2" not in path.read_text()
    with pytest.raises(spicerun.SimulationError):
        spicerun.nominal(corner, tmp_path / "missing.sp")


def test_plain_deck_keeps_the_written_netlist_when_asked(tmp_path):
    corner = fake_corner(tmp_path)
    deck = tmp_path / "bench.sp"
    deck.write_text("Regulator bench\n.include corner.inc\n.end\n")
    text = spicerun.plain_deck(deck, corner, merged=False)
    assert f".include {corner.netlist}\n" in text and "nominal" not in text
