import pathlib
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


def test_band_overlap_and_slopes():
    import line

    # bands as (shortest, longest): 200-260 and 250-320 overlap by 10 ps of a 60 ps band
    assert line.overlap_pct((200e-12, 260e-12), (250e-12, 320e-12)) == pytest.approx(16.667, abs=0.01)
    assert line.overlap_pct((200e-12, 240e-12), (250e-12, 320e-12)) == pytest.approx(-25.0, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        line.overlap_pct((260e-12, 200e-12), (250e-12, 320e-12))

    levels = np.array([0.2, 0.3, 0.4])
    gains = line.slopes(levels, np.array([330e-12, 300e-12, 280e-12]))
    assert gains["vlo"] == pytest.approx(300e-12)
    assert gains["vhi"] == pytest.approx(200e-12)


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
