import os
import pathlib
import re
import shutil
import subprocess
import types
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
# phase edges count from the gate's opening, as in spacing.simulate
RELEASE = spacing.OPENING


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
    assert first == mismatch.offsets(list(reversed(devices)), 0.01, 7)
    other = mismatch.offsets(devices, 0.01, 8)
    assert all(first[name] != other[name] for name in devices)
    assert len(set(first.values())) == len(devices)


def test_added_device_leaves_every_other_draw():
    _, devices = mismatch.flatten(HIERARCHY, "top")
    _, split = mismatch.flatten(HIERARCHY.replace("Nn2 b mid vss vss nmos_slvt l=20n",
                                                  "Nn2 b mid vss vss nmos_slvt l=20n nfin=1\nNn2b b mid vss vss "
                                                  "nmos_slvt l=20n"), "top")
    assert len(split) == len(devices) + 4
    before = mismatch.offsets(devices, 0.01, 1113)
    after = mismatch.offsets(split, 0.01, 1113)
    assert all(after[name] == before[name] for name in devices)


def test_draw_follows_the_name_not_the_process():
    # the same name and seed in a fresh interpreter, whose str hash is salted differently
    script = ("import sys; sys.path.insert(0, 'benches'); import mismatch; "
              "print(repr(mismatch.offsets(['nxline_xb6_nna'], 0.01, 1113)['nxline_xb6_nna']))")
    results = {subprocess.run([sys.executable, "-c", script], cwd=spacing.ROOT, capture_output=True, text=True,
                              env={**os.environ, "PYTHONHASHSEED": salt}).stdout.strip() for salt in ("1", "2")}
    assert results == {repr(mismatch.offsets(["nxline_xb6_nna"], 0.01, 1113)["nxline_xb6_nna"])}


def test_draws_have_the_sigma_asked_for():
    names = [f"n{index}" for index in range(4000)]
    draws = np.array(list(mismatch.offsets(names, 0.01, 3).values()))
    assert np.std(draws) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(draws)) < 0.01 * 4 / np.sqrt(draws.size)
    assert np.std(list(mismatch.offsets(names, 0.02, 3).values())) == pytest.approx(0.02, rel=0.05)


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
    # never beyond the window
    assert spacing.next_vctrl([(0.34, even, 30e-12)], -500e-12, (0.2, 0.45)) == pytest.approx(0.2)
    assert spacing.next_vctrl([(0.34, even, 450e-12)], -500e-12, (0.2, 0.45)) == pytest.approx(0.45)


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
    assert spacing.regulator_step([(0.34, 0.54)], 0.50, 0.8, (0.2, 0.45)) == pytest.approx(0.29)
    assert spacing.regulator_step([(0.34, 0.46)], 0.50, 0.8, (0.2, 0.45)) == pytest.approx(0.39)
    assert spacing.regulator_step([(0.34, 0.90)], 0.50, 0.8, (0.2, 0.45)) == pytest.approx(0.2)
    assert spacing.regulator_step([(0.34, 0.10)], 0.50, 0.8, (0.2, 0.45)) == pytest.approx(0.45)
    with pytest.raises(measure.MeasurementError):
        spacing.regulator_step([(0.34, 0.54)], 0.50, -0.8, (0.2, 0.45))
    # with two points of its own the seed's own gain takes over
    assert spacing.regulator_step([(0.34, 0.54), (0.29, 0.52)], 0.50, 0.8, (0.2, 0.45)) == pytest.approx(0.24)


def test_lock_estimate_follows_a_bent_regulator():
    # vreg flattens above 0.3 V, so the nominal gain alone overshoots
    def regulator(vctrl):
        return 0.2 + 0.8 * vctrl - 1.5 * max(vctrl - 0.3, 0) ** 2
    reference = spacing.Reference(0.34, 0.49, 0.8, -500e-12)
    vctrl, points = spacing.lock_estimate(regulator, reference, (0.2, 0.45))
    assert regulator(vctrl) == pytest.approx(0.49, abs=spacing.VREG_TOLERANCE)
    assert 3 <= len(points) <= spacing.REGULATOR_STEPS + 1
    # a target beyond the window stops at its end after one point there
    vctrl, points = spacing.lock_estimate(regulator, spacing.Reference(0.34, 0.60, 0.8, -500e-12), (0.2, 0.45))
    assert vctrl == pytest.approx(0.45)
    assert [item[0] for item in points].count(0.45) == 1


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
                                 for cell in ("dll_inbuf", "dll_stage", "dll_tapbuf", "dll_tapload", "dll_ldo",
                                              "dll_cp", "dll_pfd", "dll_falselock", "dll_div8", "dll_earlylate",
                                              "dll_interp", "dll_outbuf", "dll_bias", "dll_vwin")))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"})
    circuits = spacing.Circuits(corner)
    assert len(circuits.core_devices) < 0.85 * len(circuits.devices)
    assert any(name.startswith("nxline_xb6_") for name in circuits.core_devices)
    assert "nxcp_refd" in circuits.core_devices and "nxpfd_ri1" in circuits.core_devices
    # the filter capacitor's devices sit on the held vctrl, so only the regulator's point keeps them
    assert "nxcp_cfa" in circuits.idle_devices and "nxcp_cfa" not in circuits.core_devices
    assert "nxcp_cfa" in circuits.regulator_devices
    assert "nxint_a1_0ln" in circuits.core_devices and "nxint_c0n" in circuits.idle_devices
    # merging leaves fewer devices
    assert circuits.merged_core.count("\nn") < circuits.core.count("\nn")
    # a cut block keeps only devices on its own ports, and none of its inner nodes
    nodes = {node for line in circuits.core.splitlines()[1:-1] for node in line.split()[1:5]}
    assert not any(node.startswith(tuple(f"{block}." for block in spacing.REMOVED)) for node in nodes)
    assert any(name.startswith("nxint_") for name in circuits.core_devices)
    assert all(block not in line.split()[0] for line in circuits.core.splitlines() if line.startswith("x")
               for block in spacing.REMOVED)
    # the deck itself holds no device of the macro
    assert not [line for line in spacing.DECK.read_text().splitlines() if line[:1] in ("N", "n", "M", "m")]
    shifts = circuits.offsets(0.01, 1102)
    assert shifts == mismatch.offsets(circuits.devices, 0.01, 1102)
    assert len(spacing.restrict(shifts, circuits.regulator_devices)) == len(circuits.regulator_devices)


# A seed's line: delay falls 500 ps/V from 250 ps at its lock, every band a further 60 ps slower, and
# spacings as even as possible with ph3 2 ps late. The sensitivity of each spacing to the line delay is 1/8
# inside the line and -7/8 for the wrap.
SLOPE = -500e-12
SENSITIVITY = np.array([1 / 8] * 7 + [-7 / 8])
LIMITS = (0.2, 0.45)


def line_of(locks, late=2e-12, curve=0.0):
    """line(band, vctrl) for a seed whose band b locks at locks[b] volts (None: the band is never one period
    inside the range tried), and a log of the runs."""
    log = []

    def line(band, vctrl):
        lock = locks[band] if locks[band] is not None else 2.0
        delay = PERIOD + SLOPE * (vctrl - lock) + curve * (vctrl - lock) ** 2
        spacings = np.full(8, delay / 8)
        spacings[7] = PERIOD - 7 * delay / 8
        spacings[2] += late
        spacings[3] -= late
        log.append((band, vctrl))
        return spacings, delay
    return line, log


def expected_lock(late=2e-12):
    spacings = np.full(8, PERIOD / 8)
    spacings[2] += late
    spacings[3] -= late
    return spacings


def test_seed_near_its_estimate_takes_one_run():
    line, log = line_of({1: 0.3406})
    outcome, runs = spacing.seek(1, lambda band: 0.34, line, LIMITS, lambda band: SLOPE, SENSITIVITY)
    assert outcome[0] == "locked" and outcome[3] == 1
    assert log == [(1, 0.34)]
    assert np.allclose(outcome[1], expected_lock(), atol=0.01e-12)
    assert outcome[2] == pytest.approx(0.3406)


def test_seed_far_from_its_estimate_takes_a_second_run():
    # 8 ps off at the estimate, and a bent delay curve, so the lock comes from two runs
    line, log = line_of({1: 0.356}, curve=2e-9)
    outcome, runs = spacing.seek(1, lambda band: 0.34, line, LIMITS, lambda band: SLOPE, SENSITIVITY)
    assert outcome[0] == "locked"
    assert len(log) == 2
    assert np.allclose(outcome[1], expected_lock(), atol=0.05e-12)
    assert spacing.spacing_error(outcome[1], PERIOD)[0] == pytest.approx(2e-12, abs=0.05e-12)


def test_seed_above_vhi_moves_one_band_faster_and_is_measured():
    # band 1 would lock at 0.565 V, above vhi; band 0 holds it at 0.32 V
    line, log = line_of({0: 0.32, 1: 0.565, 2: None})
    estimates = {0: 0.321, 1: 0.565, 2: 0.6}
    outcome, runs = spacing.seek(1, lambda band: min(estimates[band], 0.45), line, LIMITS, lambda band: SLOPE,
                                 SENSITIVITY)
    assert outcome[0] == "locked" and outcome[3] == 0
    assert log[0] == (1, 0.45)
    assert [band for band, _ in log] == [1, 0]
    assert np.allclose(outcome[1], expected_lock(), atol=0.01e-12)
    assert outcome[2] == pytest.approx(0.32)


def test_seed_below_vlo_moves_one_band_slower():
    line, log = line_of({1: 0.145, 2: 0.30})
    outcome, runs = spacing.seek(1, lambda band: {1: 0.2, 2: 0.30}[band], line, LIMITS, lambda band: SLOPE,
                                 SENSITIVITY)
    assert outcome[0] == "locked" and outcome[3] == 2
    assert [band for band, _ in log] == [1, 2]


def test_seed_that_no_band_holds_is_counted_not_raised():
    # fastest band still too slow at vhi
    line, log = line_of({0: 0.62})
    outcome, runs = spacing.seek(0, lambda band: 0.45, line, LIMITS, lambda band: SLOPE, SENSITIVITY)
    assert outcome[0] == "unlocked"
    assert log == [(0, 0.45)]
    # band 1 too slow at vhi and band 0 too fast at vlo: the comparator would move it back, so no band holds it
    line, log = line_of({0: 0.15, 1: 0.50})
    outcome, runs = spacing.seek(1, lambda band: {0: 0.2, 1: 0.45}[band], line, LIMITS, lambda band: SLOPE,
                                 SENSITIVITY)
    assert outcome[0] == "unlocked"
    assert [band for band, _ in log] == [1, 0]
    assert sorted(runs) == [0, 1]


def test_lock_just_beyond_vhi_is_judged_by_a_run_there():
    # a run 1 mV inside vhi lands 1 ps short of lock, whose lock lies 1 mV beyond vhi
    line, log = line_of({1: 0.451, 0: 0.30})
    outcome, _ = spacing.seek(1, lambda band: {1: 0.449, 0: 0.30}[band], line, LIMITS, lambda band: SLOPE,
                              SENSITIVITY)
    assert [item for item in log][:2] == [(1, 0.449), (1, 0.45)]
    assert outcome[3] == 0


def test_next_band_follows_the_sequencer():
    assert spacing.next_band(1, "faster", {1}) == 0
    assert spacing.next_band(1, "slower", {1}) == 2
    assert spacing.next_band(0, "faster", {0}) is None
    assert spacing.next_band(3, "slower", {3}) is None
    assert spacing.next_band(0, "slower", {0, 1}) is None


def test_runs_that_never_reach_lock_fail():
    # a line that does not respond to vctrl cannot be brought to lock
    def line(band, vctrl):
        return np.full(8, PERIOD / 8), PERIOD + 20e-12 + 1e-12 * vctrl
    with pytest.raises(measure.MeasurementError):
        spacing.seek(1, lambda band: 0.3, line, LIMITS, lambda band: SLOPE, SENSITIVITY)


def test_one_run_lock_moves_along_the_sensitivity():
    even = np.full(8, PERIOD / 8)
    run = (0.34, even + 1.5e-12 * SENSITIVITY, PERIOD + 1.5e-12)
    spacings, vctrl = spacing.one_run_lock(run, SLOPE, SENSITIVITY)
    assert np.allclose(spacings, even, atol=1e-16)
    assert vctrl == pytest.approx(0.34 + 0.003)


def test_interval_sigma():
    even = np.full(8, PERIOD / 8)
    spread = even + 1e-12 * np.array([1, -1, 1, -1, 1, -1, 1, -1])
    assert spacing.interval_sigma([spread, spread], PERIOD) == pytest.approx(1e-12 * np.sqrt(16 / 15))
    assert spacing.interval_sigma([even + 2e-12 * (spread - even) / 1e-12], PERIOD) == pytest.approx(
        2e-12 * np.sqrt(8 / 7))
    with pytest.raises(measure.MeasurementError):
        spacing.interval_sigma([], PERIOD)


def test_bands_run_at_vmid_until_the_nearest_is_known():
    # delays at vmid grow with the band code
    assert spacing.more_bands({1: 260e-12, 2: 300e-12}, PERIOD) == [0]
    assert spacing.more_bands({1: 200e-12, 2: 240e-12}, PERIOD) == [3]
    assert spacing.more_bands({1: 240e-12, 2: 280e-12}, PERIOD) == []
    # a band whose line does not run leaves the choice to all four
    assert spacing.more_bands({1: float("nan"), 2: 280e-12}, PERIOD) == [0, 3]
    # bands in the wrong order fail
    with pytest.raises(measure.MeasurementError):
        spacing.more_bands({1: 280e-12, 2: 240e-12}, PERIOD)


def test_window_end_towards_one_period_runs_first():
    # a line longer than a period at vmid locks above vmid, so vhi runs first
    assert spacing.window_ends(260e-12, PERIOD, 0.20, 0.45) == [0.45, 0.20]
    assert spacing.window_ends(240e-12, PERIOD, 0.20, 0.45) == [0.20, 0.45]
    with pytest.raises(measure.MeasurementError):
        spacing.window_ends(float("nan"), PERIOD, 0.20, 0.45)


def fake_operating_point(monkeypatch, curve):
    """spacing.operating_point over a line whose delay in band 1 is curve {vctrl: delay}; returns its result
    and the levels that ran beyond vmid."""
    ran = []
    monkeypatch.setattr(spacing, "bias_levels", lambda corner: (0.20, 0.325, 0.45))
    monkeypatch.setattr(spacing, "middle_delays",
                        lambda corner, bands, vmid: {band: curve[vmid] + (band - 1) * 40e-12 for band in bands})

    def characterise(corner, period, points, name, **options):
        ran.extend(level for _, level in points)
        return [(curve[level], 0.5) for _, level in points]

    monkeypatch.setattr(spacing.linechar, "characterise", characterise)
    return spacing.operating_point(None), ran


def test_operating_point_runs_one_end_and_matches_three_levels(monkeypatch):
    for curve in ({0.20: 300e-12, 0.325: 262e-12, 0.45: 230e-12}, {0.20: 280e-12, 0.325: 238e-12, 0.45: 210e-12}):
        (band, vctrl, limits, line), ran = fake_operating_point(monkeypatch, curve)
        levels = sorted(curve)
        expected = measure.interpolate_crossing(levels, [curve[level] for level in levels], PERIOD)
        assert band == 1 and limits == (0.20, 0.45)
        assert len(ran) == 1
        assert vctrl == pytest.approx(expected, abs=1e-9)
        # the curve that places the other bands' targets reads one period there too
        assert np.interp(vctrl, *zip(*line["curve"])) == pytest.approx(PERIOD, abs=1e-18)


def test_operating_point_runs_the_other_end_where_the_first_loses_edges(monkeypatch):
    # faster than a period at vmid, and no delay at vlo: vhi runs as well and vctrl stays at vmid
    curve = {0.20: float("nan"), 0.325: 240e-12, 0.45: 210e-12}
    (_, vctrl, _, line), ran = fake_operating_point(monkeypatch, curve)
    assert ran == [0.20, 0.45]
    assert vctrl == pytest.approx(0.325)
    assert [level for level, _ in line["curve"]] == [0.325, 0.45]


def test_start_glitch_before_the_gate_is_not_the_first_edge():
    # ph3 comes k ps late in cycle k, so the measured cycle shows in its spacing
    time = np.arange(0, spacing.OPENING + 8 * PERIOD, 0.25e-12)
    ph0 = spacing.OPENING + 160e-12 + PERIOD * np.arange(6)
    table = {"time": time}
    for pin in range(8):
        late = 1e-12 * np.arange(6) if pin == 3 else np.zeros(6)
        table[f"v(ph{pin})"] = pulses(time, ph0 + pin * PERIOD / 8 + late)
    table["v(xdut.d0)"] = pulses(time, ph0 - 20e-12)
    table["v(xdut.d8)"] = pulses(time, ph0 - 20e-12 + PERIOD)
    spacings, _ = spacing.measure_run(table, PERIOD, VDD, spacing.OPENING)
    assert spacings[2] == pytest.approx(PERIOD / 8 + 2e-12, abs=0.05e-12)

    # ph0 leaving its clamped start level rises once just after the release
    table["v(ph0)"] = table["v(ph0)"] + pulses(time, [spacing.RELEASE + 1e-12], width=100e-12)
    spacings, _ = spacing.measure_run(table, PERIOD, VDD, spacing.OPENING)
    assert spacings[2] == pytest.approx(PERIOD / 8 + 2e-12, abs=0.05e-12)
    # counted from the release, that rise would take the place of the first edge and an earlier cycle be read
    early, _ = spacing.measure_run(table, PERIOD, VDD, spacing.RELEASE)
    assert abs(early[2] - (PERIOD / 8 + 2e-12)) > 0.5e-12


def test_idle_loads_go_and_loads_on_moving_nets_stay():
    cut = "\n".join([
        ".subckt cutx a b vctrl up iout vdd vss",
        "xkeep a b vdd vss keeper",
        "nip0 b a vss vss nmos nfin=1",
        "* load of xcp (dll_cp)",
        "nxcp_held vctrl up vctrl vdd pmos nfin=16",
        "nxcp_tap vdd b vdd vdd pmos nfin=1",
        "nxcp_mixed a up a vss nmos nfin=1",
        "* load of xpfd (dll_pfd)",
        "nxpfd_out up vdd vdd vdd pmos nfin=5",
        "nxint_out iout vss vss vss nmos nfin=2",
        "cwup up vss 1f",
        ".ends cutx"])
    text, dropped = spacing.without_idle_loads(cut, ["xcp", "xpfd", "xint"])
    assert sorted(dropped) == ["nxcp_held", "nxint_out", "nxpfd_out"]
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["xkeep", "nip0", "nxcp_tap", "nxcp_mixed", "cwup"]
    assert text.splitlines()[0] == ".subckt cutx a b vctrl up iout vdd vss"

    # a net that a kept device drives is not idle, so its loads stay
    driven = cut.replace("nip0 b a vss vss", "nip0 up a vss vss")
    _, dropped = spacing.without_idle_loads(driven, ["xcp", "xpfd", "xint"])
    assert sorted(dropped) == ["nxint_out"]


def test_cut_without_idle_loads_fails():
    cut = ".subckt cutx a b vdd vss\nxkeep a b vdd vss keeper\nnxcp_tap vdd b vdd vdd pmos nfin=1\n.ends cutx"
    with pytest.raises(spicerun.SimulationError):
        spacing.without_idle_loads(cut, ["xcp"])


def test_measured_edges_are_the_ones_the_measurement_reads():
    closing, detector = spacing.measured_edges(waveforms(), PERIOD, VDD, RELEASE)
    # ph0 rises 60 ps after the release and every period after; d0 20 ps before each ph0
    assert closing == pytest.approx(60e-12 + 3 * PERIOD, abs=0.05e-12)
    assert detector == pytest.approx(40e-12 + 2 * PERIOD, abs=0.05e-12)
    with pytest.raises(measure.MeasurementError):
        spacing.measured_edges(waveforms(cycles=3), PERIOD, VDD, RELEASE)


def test_early_stop_covers_the_later_of_the_two_edges():
    margin = spacing.EDGE_MARGIN
    allowance = spacing.DELAY_ALLOWANCE
    assert spacing.early_stop(900e-12, 500e-12) == pytest.approx(spacing.OPENING + 900e-12 + margin)
    assert spacing.early_stop(700e-12, 600e-12) == pytest.approx(spacing.OPENING + 600e-12 + PERIOD + allowance
                                                                 + margin)


def fake_runs(monkeypatch, tmp_path, cycles=10):
    """simulate() on stand-ins for the deck and ngspice: each run gives waveforms() cut at its stop."""
    stops = []

    def fake_run(text, folder, name, listing=None):
        stops.append(float(text))

    def fake_table(path):
        table = waveforms(cycles=cycles)
        keep = table["time"] <= stops[-1]
        return {key: value[keep] for key, value in table.items()}

    monkeypatch.setattr(spacing, "plain_deck", lambda path, corner, params, **options: str(params["tstop"]))
    monkeypatch.setattr(spacing, "run", fake_run)
    monkeypatch.setattr(spacing, "read_table", fake_table)
    corner = types.SimpleNamespace(folder=tmp_path, vdd=VDD)
    circuits = types.SimpleNamespace(core="", merged_core="", core_devices=set())
    return stops, lambda stop: spacing.simulate(corner, circuits, {}, 1, 0.3, "run", nodes={}, stop=stop)


def test_run_stopped_before_its_last_edge_runs_again_to_the_full_stop(monkeypatch, tmp_path):
    stops, simulate = fake_runs(monkeypatch, tmp_path)
    spacings, delay = simulate(spacing.OPENING + 700e-12)
    assert stops == [pytest.approx(spacing.OPENING + 700e-12), pytest.approx(spacing.FULL_STOP)]
    assert np.allclose(spacings, PERIOD / 8, atol=0.05e-12)
    assert delay == pytest.approx(PERIOD, abs=0.05e-12)

    stops.clear()
    simulate(spacing.OPENING + 850e-12)
    assert stops == [pytest.approx(spacing.OPENING + 850e-12)]


def test_run_missing_edges_at_the_full_stop_fails(monkeypatch, tmp_path):
    stops, simulate = fake_runs(monkeypatch, tmp_path, cycles=2)
    with pytest.raises(measure.MeasurementError):
        simulate(spacing.OPENING + 700e-12)
    assert len(stops) == 2


def test_merged_run_takes_no_offsets():
    circuits = types.SimpleNamespace(merged_core="", merged_regulator="")
    corner = types.SimpleNamespace(folder=pathlib.Path("/nonexistent"), vdd=VDD)
    with pytest.raises(spicerun.SimulationError):
        spacing.simulate(corner, circuits, {"nxline_xs1_n1": 0.01}, 1, 0.3, "run", nodes={}, merged=True)
    with pytest.raises(spicerun.SimulationError):
        spacing.regulator_point(corner, circuits, {"nxline_xs1_n1": 0.01}, 1, 0.3, "run", merged=True)


def test_given_listing_clamps_the_start_without_a_listing_run(tmp_path, monkeypatch):
    def no_ngspice(*arguments, **options):
        raise AssertionError("ngspice ran")
    monkeypatch.setattr(spicerun.subprocess, "run", no_ngspice)
    listing = tmp_path / "earlier.start.txt"
    listing.write_text("time a xdut.b xdut.n1#di\n0 0.5 0.2 0.7\n3e-11 0.4 0.3 0.7\n")
    deck = ("* title\nV1 a 0 1\n.ic v(xdut.b)=0.36\n.control\nsave v(a)\n"
            "tran 1e-13 1e-09 0 3.125e-12 uic\nwrdata out.txt v(a)\n.endc\n.end")
    clamped = spicerun.clamped_start(deck, tmp_path, "start", 1, listing=listing)
    assert [line for line in clamped.splitlines() if line.startswith(".ic")] == [
        ".ic v(a)=0.400000 v(xdut.b)=0.360000"]
    assert "tran 1e-13 1e-09 0 3.125e-12\n" in clamped and "uic" not in clamped

    with pytest.raises(spicerun.SimulationError):
        spicerun.clamped_start(deck, tmp_path, "start", 1, listing=tmp_path / "absent.txt")
    listing.write_text("time a xdut.b\n0 0.5 x\n3e-11 0.4 0.3\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.clamped_start(deck, tmp_path, "start", 1, listing=listing)
