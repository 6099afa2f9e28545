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

    # a phase that winds past a whole turn before the crossing is a garbled solution, not a margin
    wound = loop * np.exp(-2j * np.pi * FREQUENCY * 10e-9)
    with pytest.raises(measure.MeasurementError):
        regulator.phase_margin(FREQUENCY, wound)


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


def test_level_slopes():
    # the convex curve of test_slope_and_loop_factor on the bench's five levels
    def delay(volts):
        return 300e-12 - 800e-12 * (volts - 0.2) + 1000e-12 * (volts - 0.2) ** 2

    window = {"vlo": 0.2, "vmid": 0.325, "vhi": 0.45}
    levels = regulator.line_levels(window)
    assert levels == pytest.approx([0.2, 0.22, 0.325, 0.43, 0.45])
    gains = regulator.level_slopes(levels, [delay(v) for v in levels], window)
    assert gains["vlo"] == pytest.approx(800e-12, rel=1e-6)
    assert gains["vmid"] == pytest.approx(550e-12, rel=1e-6)
    assert gains["vhi"] == pytest.approx(300e-12, rel=1e-6)

    # a lost level has no K, and the others still come from the levels that run
    lost = [float("nan")] + [delay(v) for v in levels[1:]]
    gains = regulator.level_slopes(levels, lost, window)
    assert np.isnan(gains["vlo"])
    assert gains["vmid"] == pytest.approx(550e-12, rel=1e-6)
    assert gains["vhi"] == pytest.approx(300e-12, rel=1e-6)

    with pytest.raises(measure.MeasurementError):
        regulator.level_slopes(levels, [delay(v) for v in levels], {"vmid": 0.33})
    with pytest.raises(measure.MeasurementError):
        regulator.level_slopes(levels, [delay(v) for v in levels[1:]], window)


LINE_DECK = "\n".join([
    "* line delay against vctrl",
    "xline0 gn0 gp0 low high r0_0 r1_0 r2_0 r3_0 r4_0 r5_0 r6_0 r7_0 r8_0 d0_0 d8_0 vreg0 vdd 0 dll_line",
    "xldo0 vctrl0 vreg0 vdd low high nbias0 vdd 0 dll_ldo",
    ".control",
    "save v(xline0.tap0p) v(xline0.tap8p) v(vreg0)",
    "tran 2.5e-12 3.25e-09 0 5e-12 uic",
    "wrdata line.txt v(xline0.tap0p) v(xline0.tap8p) v(vreg0)",
    ".endc",
])


def test_ammeter_between_regulator_and_line():
    deck = regulator.metered(LINE_DECK).splitlines()
    assert deck[1].endswith(" d8_0 supply0 vdd 0 dll_line")
    assert deck[2] == "Vsense vreg0 supply0 0"
    assert deck[3] == LINE_DECK.splitlines()[2]
    assert deck[5] == "save v(xline0.tap0p) v(xline0.tap8p) v(vreg0) i(vsense)"
    assert deck[7] == "wrdata line.txt v(xline0.tap0p) v(xline0.tap8p) v(vreg0) i(vsense)"
    with pytest.raises(spicerun.SimulationError):
        regulator.metered(LINE_DECK.replace(" vreg0 vdd 0 dll_line", " vdd vreg0 0 dll_line"))
    with pytest.raises(spicerun.SimulationError):
        regulator.metered(LINE_DECK.replace("wrdata", "print"))


def test_copy_names():
    assert regulator.copy_name("xldo.gate", "open") == "xldo_open.gate"
    assert regulator.copy_name("xcp.idle", "dn") == "xcp_dn.idle"
    assert regulator.copy_name("vreg", "up") == "vreg_up"
    assert regulator.copy_name("vctrl", "up") is None
    assert regulator.copy_name("xldo", "up") is None


def line_table(delay_at):
    """Taps 0 and 8 of a running line at 4 GHz after a release at 1.5 ns, tap 8 delay_at(time) behind."""
    period = 250e-12
    time = np.arange(0, 4e-9, 0.5e-12)
    launch = 1.5e-9 + 0.3 * period
    lag = delay_at(time)

    def tap(shift):
        return np.where(time > launch + shift, 0.2 + 0.2 * np.sin(2 * np.pi * (time - launch - shift) / period), 0)

    return {"time": time, "v(vreg0)": np.full_like(time, 0.4), "v(xline0.tap0p)": tap(0),
            "v(xline0.tap8p)": tap(lag)}


def test_spread_of_a_running_and_a_losing_line():
    steady = regulator.spread(line_table(lambda time: np.full_like(time, 450e-12)), 1.5e-9)
    assert steady < 0.002

    # the delay falls by 40 ps over the run, as in a line that is about to lose edges
    losing = regulator.spread(line_table(lambda time: 600e-12 - 40e-12 * (time - 1.5e-9) / 2.5e-9), 1.5e-9)
    assert losing > regulator.DRIFT
    assert losing == pytest.approx(0.04, abs=0.015)

    # the first edge after the release must be a tap 0 edge
    table = line_table(lambda time: np.full_like(time, 450e-12))
    table["v(xline0.tap0p)"], table["v(xline0.tap8p)"] = table["v(xline0.tap8p)"], table["v(xline0.tap0p)"]
    with pytest.raises(measure.MeasurementError):
        regulator.spread(table, 1.5e-9)


WINDOW = {"vlo": 0.20, "vmid": 0.325, "vhi": 0.45}


def line_runs(steady=lambda band, vctrl: True):
    """Line runs at the five levels of each band, K = 400 ps/V times (band + 1), 40 uA at 0.5 V."""
    runs = {}
    for band in range(4):
        for vctrl in regulator.line_levels(WINDOW):
            delay = 500e-12 - 400e-12 * (band + 1) * (vctrl - 0.2)
            runs[band, vctrl] = {"delay": delay, "vreg": 0.5, "steady": steady(band, vctrl), "vreg_load": 0.5,
                                 "current": 40e-6}
    return runs


def stub_regulator(monkeypatch, bandwidths, margins):
    """regulator_point with 10 uA of pump current and the given {tag: value} where the default is not met."""
    seen = []

    def point(corner, band, vctrl, load_ohm, load_farad, name):
        tag = name.removeprefix("regulator_")
        seen.append((tag, load_ohm, load_farad))
        return {"bandwidth": bandwidths.get(tag, 300e6), "phase_margin": margins.get(tag, 60.0),
                "pump_up": 11e-6, "pump_dn": 9e-6, "vreg": 0.5}

    monkeypatch.setattr(regulator, "regulator_point", point)
    monkeypatch.setenv("CAPVANE_JOBS", "1")
    return seen


def reported(capsys):
    return spicerun.figures(capsys.readouterr().out, ["bandwidth_ratio", "phase_margin_deg", "loop_bandwidth_mhz",
                                                       "beta_b3_vlo", "k_ps_per_v_b1_vmid"])


FILTER = {band: {point: 100e-15 for point in regulator.POINTS} for band in range(4)}


@pytest.mark.parametrize("narrow, low", [("b1_vmid", "b2_vhi"), ("b2_vhi", "b1_vmid")])
def test_report_of_the_line_runs(monkeypatch, capsys, narrow, low):
    seen = stub_regulator(monkeypatch, {narrow: 200e6, low: 250e6}, {low: 50.0, narrow: 55.0})
    regulator.report(None, WINDOW, line_runs(), FILTER)
    found = reported(capsys)

    # band 3 has the largest K: 1600 ps/V * 10 uA / 100 fF = 0.16, so the sampled loop is at 111.28 MHz
    assert found["k_ps_per_v_b1_vmid"] == pytest.approx(800, abs=0.1)
    assert found["beta_b3_vlo"] == pytest.approx(0.16, abs=1e-4)
    assert found["loop_bandwidth_mhz"] == pytest.approx(111.3, abs=0.1)
    assert found["bandwidth_ratio"] == pytest.approx(200 / 111.279, rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(50.0)

    # the running line's load: 0.5 V / 40 uA and 40 uA / (0.5 V * 4 GHz)
    assert len(seen) == 12
    assert all(ohm == pytest.approx(12.5e3) and farad == pytest.approx(20e-15) for _, ohm, farad in seen)


def test_report_without_a_steady_line(monkeypatch, capsys):
    stub_regulator(monkeypatch, {}, {})
    runs = line_runs(steady=lambda band, vctrl: not (band == 2 and vctrl == WINDOW["vmid"]))
    regulator.report(None, WINDOW, runs, FILTER)
    out = capsys.readouterr().out
    assert "* b2_vmid: the line lost edges" in out
    assert "bandwidth_ratio" not in out.replace("so bandwidth_ratio is not printed", "")
    assert "phase_margin_deg = 60.00" in out

    # a line that draws nothing from vreg is a broken run
    runs = line_runs()
    runs[1, WINDOW["vhi"]]["current"] = 0.0
    with pytest.raises(measure.MeasurementError):
        regulator.report(None, WINDOW, runs, FILTER)


def test_sampled_bandwidth_at_the_limits_of_beta():
    # the specification's bandwidth limits, f_in/40 and f_in/10, sit at beta 0.145 and 0.456
    assert regulator.sampled_bandwidth(0.145) == pytest.approx(1 / 40, rel=2e-3)
    assert regulator.sampled_bandwidth(0.456) == pytest.approx(1 / 10, rel=2e-3)
    assert regulator.sampled_bandwidth(0.01) == pytest.approx(0.01 / (2 * np.pi), rel=1e-2)
    for beta in (0.0, -0.1, 1.0, 1.5, float("nan")):
        with pytest.raises(measure.MeasurementError):
            regulator.sampled_bandwidth(beta)
