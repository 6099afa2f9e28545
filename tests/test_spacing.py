import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import mismatch  # noqa: E402
import spacing  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
VDD = 0.7
RELEASE = spacing.RELEASE


def pulses(time, rises, width=100e-12, edge=10e-12):
    """Trapezoid pulses from 0 to VDD that cross VDD/2 at each time in rises."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return VDD * value


def waveforms(offsets=None, period=PERIOD, detector=PERIOD, cycles=10):
    """ph0 to ph7 rising k/8 of a period after ph0 plus offsets[k], and d8 `detector` after d0."""
    offsets = np.zeros(8) if offsets is None else np.asarray(offsets)
    time = np.arange(0, RELEASE + (cycles + 2) * period, 0.25e-12)
    ph0 = RELEASE + 60e-12 + period * np.arange(cycles)
    table = {"time": time}
    for pin in range(8):
        table[f"v(ph{pin})"] = pulses(time, ph0 + pin * period / 8 + offsets[pin])
    table["v(xdut.d0)"] = pulses(time, ph0 - 20e-12)
    table["v(xdut.d8)"] = pulses(time, ph0 - 20e-12 + detector)
    return table


def test_even_phases_give_no_error():
    spacings, delay = spacing.measure_run(waveforms(), PERIOD, VDD, RELEASE)
    assert np.allclose(spacings, PERIOD / 8, atol=0.05e-12)
    assert delay == pytest.approx(PERIOD, abs=0.05e-12)
    assert spacing.spacing_error(spacings, PERIOD)[0] < 0.05e-12


def test_one_late_phase_is_caught_with_index_and_sign():
    offsets = np.zeros(8)
    offsets[3] = 3e-12
    spacings, _ = spacing.measure_run(waveforms(offsets), PERIOD, VDD, RELEASE)
    error, index, signed = spacing.spacing_error(spacings, PERIOD)
    assert error == pytest.approx(3e-12, abs=0.05e-12)
    # ph3 late: the interval into it grows, the one out of it shrinks by the same amount
    assert index in (2, 3)
    assert spacings[2] - PERIOD / 8 == pytest.approx(3e-12, abs=0.05e-12)
    assert spacings[3] - PERIOD / 8 == pytest.approx(-3e-12, abs=0.05e-12)
    assert signed == pytest.approx(3e-12 if index == 2 else -3e-12, abs=0.05e-12)


def test_wrap_interval_is_counted():
    offsets = np.zeros(8)
    offsets[7] = -4e-12
    spacings, _ = spacing.measure_run(waveforms(offsets), PERIOD, VDD, RELEASE)
    assert spacings[7] - PERIOD / 8 == pytest.approx(4e-12, abs=0.05e-12)
    assert spacings[6] - PERIOD / 8 == pytest.approx(-4e-12, abs=0.05e-12)
    assert spacings.sum() == pytest.approx(PERIOD, abs=0.05e-12)


def test_line_longer_than_a_period_gives_a_negative_wrap():
    # ph1 to ph7 each 5 ps late on the one before, so ph7 comes 10 ps after the next ph0
    offsets = 5e-12 * np.arange(8)
    spacings, _ = spacing.measure_run(waveforms(offsets), PERIOD, VDD, RELEASE)
    assert np.allclose(spacings[:7], PERIOD / 8 + 5e-12, atol=0.05e-12)
    assert spacings[7] == pytest.approx(PERIOD / 8 - 35e-12, abs=0.05e-12)


def test_period_off_by_two_is_caught():
    # phases spread over half the period they should cover
    spacings, _ = spacing.measure_run(waveforms(period=PERIOD / 2), PERIOD / 2, VDD, RELEASE)
    assert spacing.spacing_error(spacings, PERIOD)[0] == pytest.approx(PERIOD / 16, abs=0.05e-12)
    with pytest.raises(measure.MeasurementError):
        spacing.measure_run(waveforms(period=PERIOD * 2), PERIOD, VDD, RELEASE)


def test_missing_phase_edge_fails():
    table = waveforms()
    # ph5 missing in the measured cycle
    cycle = RELEASE + 60e-12 + spacing.SETTLE_CYCLES * PERIOD
    table["v(ph5)"] = np.where((table["time"] > cycle) & (table["time"] < cycle + PERIOD), 0, table["v(ph5)"])
    with pytest.raises(measure.MeasurementError):
        spacing.measure_run(table, PERIOD, VDD, RELEASE)


def test_missing_waveform_fails():
    table = waveforms()
    del table["v(xdut.d8)"]
    with pytest.raises(measure.MeasurementError):
        spacing.measure_run(table, PERIOD, VDD, RELEASE)


def test_uncorrected_long_line_shows_in_the_wrap():
    even = np.full(8, PERIOD / 8)
    long = np.append(even[:7] * 1.08, PERIOD - 7 * PERIOD / 8 * 1.08)
    assert spacing.spacing_error(long, PERIOD)[1] == 7


def test_interpolation_to_lock():
    short = (np.full(8, 30e-12), 240e-12)
    long = (np.full(8, 34e-12), 260e-12)
    assert np.allclose(spacing.interpolated_spacings(short, long, PERIOD), 32e-12)
    assert np.allclose(spacing.interpolated_spacings(long, short, PERIOD), 32e-12)
    with pytest.raises(measure.MeasurementError):
        spacing.interpolated_spacings(short, short, PERIOD)


def test_detector_delay_longer_than_period():
    spacings, delay = spacing.measure_run(waveforms(detector=PERIOD + 7e-12), PERIOD, VDD, RELEASE)
    assert delay == pytest.approx(PERIOD + 7e-12, abs=0.05e-12)
    spacings, delay = spacing.measure_run(waveforms(detector=PERIOD - 7e-12), PERIOD, VDD, RELEASE)
    assert delay == pytest.approx(PERIOD - 7e-12, abs=0.05e-12)


def test_worst_seed_in_both_orders():
    assert spacing.worst_seed({11: (1.0e-12, 2), 12: (2.5e-12, 5)}) == (12, (2.5e-12, 5))
    assert spacing.worst_seed({12: (2.5e-12, 5), 11: (1.0e-12, 2)}) == (12, (2.5e-12, 5))
    with pytest.raises(measure.MeasurementError):
        spacing.worst_seed({})


def test_wrdata_garbled_or_missing_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "spacing_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(tmp_path / "spacing.txt")


def test_wrdata_case_measures():
    spacings, delay = spacing.measure_run(spicerun.read_table(CASES / "spacing_good.txt"), PERIOD, VDD, RELEASE)
    assert delay == pytest.approx(PERIOD, abs=0.05e-12)
    error, index, _ = spacing.spacing_error(spacings, PERIOD)
    assert index == 4
    assert error == pytest.approx(2e-12, abs=0.1e-12)


# flattening

HIERARCHY = """
.subckt leaf a b vdd vss
Nn1 mid a vss vss nmos_slvt l=20n nfin=1 $ 1 fin
Np1 mid a vdd vdd pmos_slvt l=20n nfin=1
Nn2 b mid vss vss nmos_slvt l=20n
+ nfin=2
Cw mid vss {0.15f*wire_scale}
.ends leaf
.subckt pair in out vdd vss
x1 in inner vdd vss leaf
x2 inner out vdd vss leaf
.ends pair
.subckt top in out vdd vss
xa in m vdd vss pair
xb m out vdd vss pair
.ends top
"""


def test_two_levels_flatten():
    flat, devices = mismatch.flatten(HIERARCHY, "top")
    assert len(devices) == 12
    assert len(set(devices)) == 12
    assert all(device.startswith("n") for device in devices)
    lines = flat.splitlines()
    assert lines[0] == ".subckt top in out vdd vss"
    assert not any(line.startswith("x") for line in lines)
    # internal nodes get ngspice's hierarchical names, ports pass through
    assert "nxa_x1_n1 xa.x1.mid in vss vss nmos_slvt l=20n nfin=1" in lines
    assert "nxb_x2_n2 out xb.x2.mid vss vss nmos_slvt l=20n nfin=2" in lines
    assert "nxa_x2_n1 xa.x2.mid xa.inner vss vss nmos_slvt l=20n nfin=1" in lines
    assert "cxb_x1_w xb.x1.mid vss {0.15f*wire_scale}" in lines


def test_missing_subcircuit_fails():
    with pytest.raises(spicerun.SimulationError):
        mismatch.flatten(HIERARCHY.replace(".subckt leaf", ".subckt lone").replace(".ends leaf", ".ends lone"),
                         "top")
    with pytest.raises(spicerun.SimulationError):
        mismatch.flatten(HIERARCHY, "absent")


def test_port_count_mismatch_fails():
    with pytest.raises(spicerun.SimulationError):
        mismatch.flatten(HIERARCHY.replace("x2 inner out vdd vss leaf", "x2 inner out vdd leaf"), "top")


def test_seeds_repeat_and_differ():
    _, devices = mismatch.flatten(HIERARCHY, "top")
    first = mismatch.offsets(devices, 0.01, 7)
    assert first == mismatch.offsets(devices, 0.01, 7)
    other = mismatch.offsets(devices, 0.01, 8)
    assert all(first[name] != other[name] for name in devices)
    assert len(set(first.values())) == len(devices)
    spread = np.std(list(mismatch.offsets([f"n{index}" for index in range(4000)], 0.01, 3).values()))
    assert spread == pytest.approx(0.01, rel=0.05)


def test_offsets_reach_every_device_with_sign():
    flat, devices = mismatch.flatten(HIERARCHY, "top")
    shifts = {name: 0.05 for name in devices}
    text = mismatch.apply_offsets(flat, shifts)
    cards = [line for line in text.splitlines() if line.startswith("n")]
    # a threshold 50 mV higher is delvtrand -50 mV in BSIM-CMG
    assert all(line.endswith(" delvtrand=-0.05") for line in cards)
    with pytest.raises(spicerun.SimulationError):
        mismatch.apply_offsets(flat, {"nabsent": 0.01})


@pytest.mark.skipif(not shutil.which("ngspice") or not spicerun.OSDI.is_file(), reason="ngspice or the PDK absent")
def test_positive_offset_weakens_both_device_types(tmp_path):
    models = spicerun.PDK_ROOT / "asap7/models/ngspice/7nm_TT.pm"
    cell = "\n".join([
        ".subckt pair dn dp g vss vdd",
        "Nn dn g vss vss nmos_slvt l=20n nfin=2",
        "Np dp g vdd vdd pmos_slvt l=20n nfin=2",
        ".ends pair",
    ])
    flat, devices = mismatch.flatten(cell, "pair")
    deck = ["* threshold offset sign", f".include {models}", "Vg g 0 0.35", "Vdd vdd 0 0.7"]
    for index, shift in enumerate((0.0, 0.05)):
        name = f"pair{index}"
        deck.append(mismatch.apply_offsets(flat, {device: shift for device in devices}).replace("pair", name))
        deck += [f"Vn{index} vdd n{index} 0", f"Vp{index} p{index} 0 0", f"x{index} n{index} p{index} g 0 vdd {name}"]
    deck += [".control", "op", "print i(vn0) i(vn1) i(vp0) i(vp1)", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(f"osdi {spicerun.OSDI}\nset num_threads=1\n")
    (tmp_path / "sign.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ})
    values = dict(re.findall(r"^(i\(v[np][01]\)) = (\S+)$", result.stdout, re.MULTILINE))
    assert sorted(values) == ["i(vn0)", "i(vn1)", "i(vp0)", "i(vp1)"], result.stdout + result.stderr
    values = {name: float(value) for name, value in values.items()}
    assert abs(values["i(vn1)"]) < 0.8 * abs(values["i(vn0)"])
    assert abs(values["i(vp1)"]) < 0.8 * abs(values["i(vp0)"])


def test_secant_steps_towards_lock():
    even = np.full(8, PERIOD / 8)
    # first step follows the nominal slope, -500 ps/V
    runs = [(0.34, even, 240e-12)]
    assert spacing.next_vctrl(runs, -500e-12, (0.2, 0.45)) == pytest.approx(0.32)
    # then the seed's own slope: a line four times less steep needs four times the step
    runs.append((0.32, even, 242.5e-12))
    assert spacing.next_vctrl(runs, -500e-12, (0.2, 0.45)) == pytest.approx(0.26)
    # never further than the widening beyond the window
    assert spacing.next_vctrl([(0.34, even, 30e-12)], -500e-12, (0.2, 0.45)) == pytest.approx(0.2 - spacing.WIDENING)


def test_lock_from_the_two_nearest_runs():
    runs = [(0.34, np.full(8, 28e-12), 220e-12), (0.30, np.full(8, 31e-12), 248e-12),
            (0.29, np.full(8, 32e-12), 254e-12)]
    spacings, vctrl = spacing.lock_spacings(runs)
    assert np.allclose(spacings, 31e-12 + 1e-12 / 3)
    assert vctrl == pytest.approx(0.30 - 0.01 / 3)
    spacings, _ = spacing.lock_spacings(list(reversed(runs)))
    assert np.allclose(spacings, 31e-12 + 1e-12 / 3)
    # two runs both far short of one period are no lock
    with pytest.raises(measure.MeasurementError):
        spacing.lock_spacings(runs[:1] + [(0.32, np.full(8, 29e-12), 230e-12)])


def test_measured_cycle_counts_from_the_first_edge():
    # the same line released one period later gives the same spacings
    offsets = np.zeros(8)
    offsets[2] = 2e-12
    early, _ = spacing.measure_run(waveforms(offsets), PERIOD, VDD, RELEASE)
    table = waveforms(offsets, cycles=12)
    for name in list(table):
        if name != "time":
            table[name] = np.interp(table["time"] - PERIOD, table["time"], table[name], left=0)
    late, _ = spacing.measure_run(table, PERIOD, VDD, RELEASE)
    assert np.allclose(early, late, atol=0.05e-12)
    assert late[1] - PERIOD / 8 == pytest.approx(2e-12, abs=0.05e-12)


def test_no_phase_edge_after_release_fails():
    table = waveforms()
    table["v(ph0)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        spacing.measure_run(table, PERIOD, VDD, RELEASE)


def test_first_guess_moves_against_the_regulator_offset():
    # a seed whose vreg sits 40 mV high at the nominal lock needs 40 mV / 0.8 less vctrl
    assert spacing.first_guess((0.34, 0.50), 0.54, 0.8, (0.2, 0.45)) == pytest.approx(0.29)
    assert spacing.first_guess((0.34, 0.50), 0.46, 0.8, (0.2, 0.45)) == pytest.approx(0.39)
    assert spacing.first_guess((0.34, 0.50), 0.90, 0.8, (0.2, 0.45)) == pytest.approx(0.2 - spacing.WIDENING)
    with pytest.raises(measure.MeasurementError):
        spacing.first_guess((0.34, 0.50), 0.54, -0.8, (0.2, 0.45))


def test_second_run_keeps_its_distance():
    even = np.full(8, PERIOD / 8)
    # 1 ps short of lock asks for 2 mV, so the run goes the full 10 mV the same way
    assert spacing.next_vctrl([(0.34, even, 249e-12)], -500e-12, (0.2, 0.45)) == pytest.approx(0.33)
    assert spacing.next_vctrl([(0.34, even, 251e-12)], -500e-12, (0.2, 0.45)) == pytest.approx(0.35)
    assert spacing.next_vctrl([(0.34, even, PERIOD)], -500e-12, (0.2, 0.45)) == pytest.approx(0.35)


def test_operating_point_listing():
    log = "\n".join(["Doing analysis at TEMP = 25.000000", "vreg = 5.081e-01", "xdut.xldo.vfb = 2.54e-01",
                     "n.xdut.xldo.npass#dint = 1.0e-01", "vhold#branch = -1.2e-04", "garbage line"])
    assert spacing.operating_nodes(log) == {"vreg": pytest.approx(0.5081), "xdut.xldo.vfb": pytest.approx(0.254)}
    assert spacing.deck_node("vreg") == "xdut.vreg"
    assert spacing.deck_node("xdut.xldo.vfb") == "xdut.xldo.vfb"


@pytest.mark.skipif(not spicerun.KIT_CELLS.is_file(), reason="the PDK is absent")
def test_light_deck_draws_the_macro_offsets(tmp_path):
    # every device of the spacing deck and of its regulator point exists in the macro under the same name
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((spacing.ROOT / "cells" / f"{cell}.sp").read_text()
                                 for cell in ("dll_inbuf", "dll_stage", "dll_tapbuf", "dll_ldo", "dll_cp", "dll_pfd",
                                              "dll_falselock", "dll_div8", "dll_earlylate", "dll_interp",
                                              "dll_outbuf", "dll_bias", "dll_vwin")))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"})
    circuits = spacing.Circuits(corner)
    assert len(circuits.core_devices) < 0.7 * len(circuits.devices)
    assert any(name.startswith("nxline_xb6_") for name in circuits.core_devices)
    assert "nxcp_refd" in circuits.core_devices and "nxpfd_ri1" in circuits.core_devices
    assert not any(name.startswith(("nxint_", "nxcp_n", "nxfl_", "nxdiv_")) for name in circuits.core_devices)
    shifts = circuits.offsets(0.01, 1102)
    assert shifts == mismatch.offsets(circuits.devices, 0.01, 1102)
    assert len(spacing.restrict(shifts, circuits.regulator_devices)) == len(circuits.regulator_devices)


def test_a_seed_held_at_the_window_edge_gets_no_repeat_run():
    even = np.full(8, PERIOD / 8)
    limits = (0.2, 0.45)
    top = limits[1] + spacing.WIDENING
    runs = {1110: [(top, even, 252e-12)], 1111: [(0.30, even, 255e-12)]}
    jobs = [(seed, spacing.next_vctrl(runs[seed], -500e-12, limits)) for seed in runs]
    assert jobs[0][1] == pytest.approx(top)
    assert spacing.new_points(jobs, runs) == [jobs[1]]
    # and a seed with no lock inside the runs it has fails
    with pytest.raises(measure.MeasurementError):
        spacing.lock_spacings(runs[1110] * 2)
