import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import regulator  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(5, 11, 241)


def test_first_order_bandwidth():
    pole = 300e6
    response = 0.8 / np.abs(1 + 1j * FREQUENCY / pole)
    assert regulator.bandwidth(FREQUENCY, response) == pytest.approx(pole, rel=0.02)

    # a pole at twice the frequency is told apart
    assert regulator.bandwidth(FREQUENCY, 0.8 / np.abs(1 + 1j * FREQUENCY / (2 * pole))) == pytest.approx(
        2 * pole, rel=0.02)


def test_bandwidth_with_peaking():
    # second order, 80 MHz natural frequency, damping 0.4: the -3 dB point is 1.35 times the natural frequency
    natural = 80e6
    s = 1j * FREQUENCY / natural
    response = np.abs(1 / (s ** 2 + 0.8 * s + 1))
    assert regulator.bandwidth(FREQUENCY, response) == pytest.approx(1.3502 * natural, rel=0.02)


def test_bandwidth_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        regulator.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(measure.MeasurementError):
        regulator.bandwidth(FREQUENCY[:10], np.ones(5))
    with pytest.raises(measure.MeasurementError):
        regulator.bandwidth(FREQUENCY[::-1], 1 / np.abs(1 + 1j * FREQUENCY / 1e8))


def test_two_pole_phase_margin():
    # dc gain 100, poles at 1 MHz and 100 MHz: |L| = 1 at 78.6 MHz, 52.5 degrees of margin
    s = 1j * FREQUENCY
    loop = 100 / ((1 + s / 1e6) * (1 + s / 100e6))
    crossing = 78.6e6
    assert abs(100 / ((1 + 1j * crossing / 1e6) * (1 + 1j * crossing / 100e6))) == pytest.approx(1, abs=0.01)
    expected = 180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / 100e6))
    assert expected == pytest.approx(52.5, abs=0.5)
    assert regulator.phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=1.0)

    # the second pole at 200 MHz leaves 66 degrees
    faster = 100 / ((1 + s / 1e6) * (1 + s / 200e6))
    assert regulator.phase_margin(FREQUENCY, faster) == pytest.approx(66.2, abs=1.0)


def test_phase_margin_refuses_a_wrong_break():
    s = 1j * FREQUENCY
    loop = 100 / ((1 + s / 1e6) * (1 + s / 200e6))
    with pytest.raises(measure.MeasurementError):
        regulator.phase_margin(FREQUENCY, -loop)
    with pytest.raises(measure.MeasurementError):
        regulator.phase_margin(FREQUENCY, 0.5 / (1 + s / 1e6))
    with pytest.raises(measure.MeasurementError):
        regulator.phase_margin(FREQUENCY[:60], loop[:60])


def test_least_in_both_orders():
    assert regulator.least({"b0_vlo": 310e6, "b3_vhi": 290e6}) == ("b3_vhi", 290e6)
    assert regulator.least({"b3_vhi": 290e6, "b0_vlo": 310e6}) == ("b3_vhi", 290e6)
    assert regulator.least({"b1_vmid": 61.0, "b2_vmid": 47.5, "b0_vhi": 52.0}) == ("b2_vmid", 47.5)
    with pytest.raises(measure.MeasurementError):
        regulator.least({})
    with pytest.raises(measure.MeasurementError):
        regulator.least({"b0_vlo": float("nan"), "b1_vlo": 1.0})


def test_slope_and_loop_factor():
    # delay = 300 ps - 800 ps/V (v - 0.2) + 1000 ps/V^2 (v - 0.2)^2, a convex curve like the line's
    def delay(volts):
        return 300e-12 - 800e-12 * (volts - 0.2) + 1000e-12 * (volts - 0.2) ** 2

    at_low = [0.2, 0.22, 0.24]
    assert regulator.slope(at_low, [delay(v) for v in at_low], 0.2) == pytest.approx(800e-12, rel=1e-6)
    at_high = [0.41, 0.43, 0.45]
    assert regulator.slope(at_high, [delay(v) for v in at_high], 0.45) == pytest.approx(300e-12, rel=1e-6)
    around = [0.305, 0.345]
    assert regulator.slope(around, [delay(v) for v in around], 0.325) == pytest.approx(550e-12, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        regulator.slope(at_low, [delay(0.2), float("nan"), delay(0.24)], 0.2)

    # K 500 ps/V and I_CP 100 uA on 150 fF
    assert regulator.loop_factor(500e-12, 100e-6, 150e-15) == pytest.approx(0.3333, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        regulator.loop_factor(-500e-12, 100e-6, 150e-15)


def test_window_mean():
    time = np.linspace(0, 1e-9, 1001)
    current = 150e-6 + 100e-6 * np.sin(2 * np.pi * 4e9 * time)
    assert regulator.window_mean(time, current, 0, 1e-9) == pytest.approx(150e-6, rel=1e-3)


def test_ac_table():
    table = spicerun.read_table(CASES / "regulator_ac_good.txt")
    assert table["frequency"][2] == pytest.approx(1e8)
    assert table["loop_im"][1] == pytest.approx(-35)
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "regulator_ac_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "regulator_ac_missing.txt")


def test_loop_break():
    netlist = "\n".join([
        ".subckt dll_ldo vctrl vreg icp b0 b1 nbias vdd vss",
        "Rfb1 vreg vfb {200k*res_scale} $ divider",
        "Cff vreg vfb {2f*cap_scale}",
        "Rfb2 vfb vss {200k*res_scale}",
        "Npass vreg gate vdd vdd pmos_rvt l=20n nfin=120 $ pass",
        ".ends dll_ldo",
    ])
    cell = regulator.open_loop_cell(netlist)
    assert cell.splitlines()[0] == ".subckt dll_ldo_open vctrl vreg icp b0 b1 nbias vdd vss vsense"
    assert "Rfb1 vsense vfb {200k*res_scale}" in cell
    assert "Cff vsense vfb {2f*cap_scale}" in cell
    assert "Npass vreg gate vdd vdd" in cell
    with pytest.raises(spicerun.SimulationError):
        regulator.open_loop_cell(netlist.replace("vfb", "vsum"))
    with pytest.raises(spicerun.SimulationError):
        regulator.open_loop_cell(netlist.replace("dll_ldo", "dll_other"))
