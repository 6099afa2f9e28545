import math
import pathlib
import re
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import modelfit  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def first_order_step(beta, cycles=200):
    """Delay of each cycle after a unit period step, for e[n+1] = (1 - beta) e[n]."""
    return 1 - (1 - beta) ** (np.arange(cycles) + 1)


# time constant of the step's decay

@pytest.mark.parametrize("beta", [0.15, 0.30])
def test_decay_of_known_loop_factor(beta):
    cycles = np.arange(40)
    delays = 260.0 - 10.0 * (1 - beta) ** cycles
    # both taps move in the first cycle, which the fit must not see
    delays[0] += 4.0
    expected = 1 / -math.log(1 - beta)
    assert model.decay_cycles(delays) == pytest.approx(expected, rel=0.02)


def test_two_loop_factors_are_told_apart():
    cycles = np.arange(40)
    slow = model.decay_cycles(250 + 3 * 0.85 ** cycles)
    fast = model.decay_cycles(250 + 3 * 0.70 ** cycles)
    assert slow == pytest.approx(6.153, rel=0.02)
    assert fast == pytest.approx(2.804, rel=0.02)
    assert slow > 2 * fast


def test_decay_sign_does_not_matter():
    cycles = np.arange(30)
    rising = model.decay_cycles(260 - 10 * 0.75 ** cycles)
    falling = model.decay_cycles(240 + 10 * 0.75 ** cycles)
    assert rising == pytest.approx(falling, rel=1e-3)
    assert rising == pytest.approx(1 / -math.log(0.75), rel=0.02)


def test_decay_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        model.decay_cycles([250.0, 251.0, 252.0])
    with pytest.raises(measure.MeasurementError):
        model.decay_cycles(np.full(30, 250.0))
    gap = 250 + 5 * 0.8 ** np.arange(30)
    gap[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        model.decay_cycles(gap)
    # a ramp is no decay
    with pytest.raises(measure.MeasurementError):
        model.decay_cycles(250 + 0.5 * np.arange(30))


def test_decay_says_which_cycles_miss_a_ringing_response():
    cycles = np.arange(24)
    ringing = 258 - 8 * 0.55 ** cycles * np.cos(1.2 * cycles)
    with pytest.raises(measure.MeasurementError) as error:
        model.decay_cycles(ringing)
    message = str(error.value)
    assert "one exponential decay" in message
    # one signed error a cycle from the first fitted cycle on
    listed = message.split("from cycle 1:")[1].split()
    assert len(listed) == cycles.size - 1
    assert all(value[0] in "+-" for value in listed)


# bandwidth of a sampled first-order loop

@pytest.mark.parametrize("beta, fraction", [(0.145, 1 / 40), (0.456, 1 / 10)])
def test_bandwidth_at_the_limits(beta, fraction):
    assert model.bandwidth_fraction(first_order_step(beta)) == pytest.approx(fraction, rel=0.01)


def test_bandwidth_follows_the_loop_factor():
    beta = 0.26
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    expected = math.acos(cosine) / (2 * math.pi)
    found = model.bandwidth_fraction(first_order_step(beta))
    assert found == pytest.approx(expected, rel=0.005)
    # not the continuous-time estimate beta / 2 pi, which is 12% higher here
    assert abs(found - beta / (2 * math.pi)) > 0.005


def test_bandwidth_refuses_unsettled_or_broken_response():
    with pytest.raises(measure.MeasurementError):
        model.bandwidth_fraction(first_order_step(0.2)[:5])
    with pytest.raises(measure.MeasurementError):
        model.bandwidth_fraction(0.5 * first_order_step(0.2))
    broken = first_order_step(0.2)
    broken[20] = np.nan
    with pytest.raises(measure.MeasurementError):
        model.bandwidth_fraction(broken)


# relock count

def test_relock_count():
    period = np.full(60, 250.0)
    error = np.concatenate([np.zeros(3), 40 * 0.75 ** np.arange(57)])
    launched = np.concatenate([np.zeros(3), np.ones(57)])
    # 40 * 0.75**n first stays within 5 ps at n = 8, after three cycles with the line stopped
    assert model.relock_cycles(period + error + 1.0, period, launched) == 11


def test_relock_refuses_a_line_that_never_settles():
    period = np.full(60, 250.0)
    ringing = 250.0 + 8 * np.cos(np.arange(60) * 0.9)
    with pytest.raises(measure.MeasurementError):
        model.relock_cycles(ringing, period, np.ones(60))
    with pytest.raises(measure.MeasurementError):
        model.relock_cycles(period, period, np.zeros(60))


# cycle table of the model bench

def test_cycle_table_reads_and_finds_the_step():
    table = model.read_cycles(CASES / "model_cycles_good.txt")
    assert table["delay"][0] == pytest.approx(250.0)
    assert model.step_index(table["period"], 1.0) == 6


def test_cycle_table_refuses_missing_or_garbled_file():
    with pytest.raises(SimulationError):
        model.read_cycles(CASES / "no_such_file.txt")
    with pytest.raises(SimulationError):
        model.read_cycles(CASES / "model_cycles_garbled.txt")


def test_below_range_reads_lock_only_after_the_reset_release():
    assert not model.lock_claimed(model.read_cycles(CASES / "model_below_good.txt"))
    claimed = model.read_cycles(CASES / "model_below_good.txt")
    claimed["lock"][10] = 1.0
    assert model.lock_claimed(claimed)


def test_below_range_fails_on_an_unknown_lock_after_reset():
    with pytest.raises(measure.MeasurementError, match="unknown"):
        model.lock_claimed(model.read_cycles(CASES / "model_below_unknown_lock.txt"))
    released = model.read_cycles(CASES / "model_below_good.txt")
    released["event"][:] = 0
    with pytest.raises(measure.MeasurementError):
        model.lock_claimed(released)


def test_pfd_enable_comes_after_the_hold_and_past_the_input_fall():
    # 3 cycles after a release at 250 ps, then 75 ps on
    assert model.COMPARE_HOLD == 3
    assert model.enable_time(250e-12, 250e-12) == pytest.approx(1075e-12, rel=0, abs=1e-15)
    assert model.enable_time(1000e-12, 250e-12) == pytest.approx(1825e-12, rel=0, abs=1e-15)
    with pytest.raises(SimulationError, match="fall"):
        model.enable_time(520e-12, 250e-12)


def test_transistor_step_releases_the_pfd_at_its_enable_time(monkeypatch, tmp_path):
    decks = []

    def stop(text, folder, name, minutes=None):
        decks.append(text)
        raise SimulationError("stopped")

    monkeypatch.setattr(model.macro, "preamble", lambda corner, title: title)
    monkeypatch.setattr(model.startup, "operating_point", lambda *args: {})
    monkeypatch.setattr(model.startup, "initial_conditions", lambda nodes, rename: "")
    monkeypatch.setattr(model, "run", stop)
    corner = types.SimpleNamespace(folder=tmp_path)
    with pytest.raises(SimulationError, match="stopped"):
        model.transistor_step(corner, 1, 0.33)
    release = model.COMPARE_RELEASE * model.COMPARE_PERIOD
    enable = re.search(r"^Vpfd_en pfd_en_src 0 PULSE\(0 \{vdd\} (\S+) ", decks[0], re.MULTILINE)
    line = re.search(r"^Vline_en line_en_src 0 PULSE\(0 \{vdd\} (\S+) ", decks[0], re.MULTILINE)
    assert float(line.group(1)) == pytest.approx(250e-12, rel=0, abs=1e-15)
    assert float(enable.group(1)) == pytest.approx(model.enable_time(release), rel=0, abs=1e-15)
    assert float(enable.group(1)) - float(line.group(1)) == pytest.approx(3 * 250e-12 + 75e-12, rel=0, abs=1e-15)


def test_step_needs_a_settled_loop_before_it():
    settled = np.array([247.9, 248.1, 248.0, 247.7, 248.9, 251.8])
    model.settled_before(settled, 4)
    # still pulling in from a preset 45 ps off
    creeping = np.array([243.5, 245.5, 246.6, 247.0, 248.4, 251.2])
    with pytest.raises(measure.MeasurementError, match="not settled"):
        model.settled_before(creeping, 4)
    with pytest.raises(measure.MeasurementError):
        model.settled_before(settled, 2)


def test_step_index_needs_exactly_one_step():
    with pytest.raises(measure.MeasurementError):
        model.step_index(np.full(20, 250.0), 1.0)
    with pytest.raises(measure.MeasurementError):
        model.step_index(np.array([250.0] * 5 + [251.0] * 5 + [252.0] * 5), 1.0)


# block figures

def test_hold_time_takes_the_worst_leakage_in_either_order():
    curves = {0: [(0.2, 300e-12), (0.3, 250e-12)], 1: [(0.2, 400e-12), (0.3, 300e-12)]}
    leak = [(0.2, -2e-12), (0.3, 4e-12)]
    worst, hold, cycles = model.hold_figures(curves, leak, 150e-15)
    assert (worst, hold, cycles) == model.hold_figures(curves, leak[::-1], 150e-15)
    assert worst == pytest.approx(4e-12, rel=1e-6, abs=0)
    # 5 ps at the steepest 1000 ps/V is 5 mV, and 150 fF * 5 mV / 4 pA is 187.5 us, 70312.5 cycles of 8/3 ns
    assert hold == pytest.approx(187.5e-6, rel=1e-6)
    assert cycles == 70312


def test_lock_point_takes_the_band_with_most_room_in_either_order():
    curves = {0: [(0.2, 300e-12), (0.45, 185e-12)], 1: [(0.2, 360e-12), (0.45, 215e-12)]}
    # band 0 holds 250 ps 50 ps from its slow end, band 1 only 35 ps from its fast end
    band, vctrl = model.lock_point(curves, 250e-12)
    assert band == 0
    assert vctrl == pytest.approx(0.2 + 0.25 * 50 / 115, rel=1e-6)
    assert model.lock_point(dict(reversed(list(curves.items()))), 250e-12)[0] == 0
    with pytest.raises(measure.MeasurementError):
        model.lock_point({0: [(0.2, 200e-12), (0.45, 150e-12)]}, 250e-12)


def test_compare_band_brackets_one_period_towards_the_window_end(monkeypatch):
    levels = {"vlo": 0.19, "vmid": 0.30, "vhi": 0.43}
    # slow corner: band 0 reaches 250 ps only near vhi, band 1 never
    delay = {0: lambda v: 246e-12 + 330e-12 * (0.43 - v), 1: lambda v: 290e-12 + 400e-12 * (0.43 - v),
             2: lambda v: 330e-12 + 450e-12 * (0.43 - v)}
    stairs = []
    picks = []

    # bands without a delay here lose their edges
    def line_stairs(corner, runs, name, reach=1):
        if not name.startswith("compare_bands"):
            stairs.extend(runs)
        return {band: [(level, delay[band](level) if band in delay else float("nan"), 0.5, 150e-6)
                       for level in levels] for band, levels in runs}

    def middle_delays(corner, bands, level, name):
        picks.append((name, [(band, [level]) for band in bands]))
        return {band: delay[band](level) for band in bands if band in delay}

    monkeypatch.setattr(modelfit, "line_stairs", line_stairs)
    monkeypatch.setattr(modelfit, "middle_delays", middle_delays)
    monkeypatch.setattr(modelfit, "fit_line_blocks", lambda *args: None)
    curves, measured = model.compare_band(None, levels, {})
    assert list(curves) == [0] and measured == (0,)
    band, vctrl = model.lock_point(curves, 250e-12)
    assert vctrl == pytest.approx(0.43 - 4 / 330, abs=1e-4)
    # band 1 lies above one period at vmid, so band 0 is run next and no other
    assert [name for name, _ in picks] == ["compare_bands", "compare_bands"]
    assert [runs for _, runs in picks] == [[(1, [0.30])], [(0, [0.30])]]
    assert stairs[0] == (0, [0.30, pytest.approx(0.365), 0.43])
    # the path runs from 30 mV under the lock point to 5 mV over it, 5 mV apart
    path = stairs[1][1]
    assert path[0] == pytest.approx(vctrl - 0.030, abs=1e-4) and path[-1] == pytest.approx(vctrl + 0.005, abs=1e-4)
    assert np.diff(path) == pytest.approx(np.full(len(path) - 1, 0.005))
    # the wide points inside the path are left out, the ones beyond it kept
    assert [level for level, _ in curves[0]] == pytest.approx([0.30, 0.365] + list(path) + [0.43])

    # fast corner: band 1 at vmid is below one period, so the points go towards vlo
    delay = {0: lambda v: 180e-12 + 300e-12 * (0.45 - v), 1: lambda v: 200e-12 + 300e-12 * (0.45 - v)}
    stairs.clear()
    picks.clear()
    curves, _ = model.compare_band(None, levels, {})
    band, vctrl = model.lock_point(curves, 250e-12)
    assert band == 1
    # band 1 lies below one period, so band 2 is run next, and it loses its edges, so bands 0 and 3 as well
    assert [runs for _, runs in picks] == [[(1, [0.30])], [(2, [0.30])], [(0, [0.30]), (3, [0.30])]]
    assert stairs[0] == (1, [0.19, pytest.approx(0.245), 0.30])
    assert vctrl == pytest.approx(0.45 - 50 / 300, abs=1e-4)


def test_bands_wanted_until_two_adjacent_bands_bracket_the_period():
    period = 250e-12
    # both above: the next faster band, both below: the next slower one, bracketing: none
    assert model.bands_wanted({1: 257e-12, 2: 288e-12}, [1, 2], period) == [0]
    assert model.bands_wanted({1: 200e-12, 2: 230e-12}, [1, 2], period) == [3]
    assert model.bands_wanted({1: 240e-12, 2: 270e-12}, [1, 2], period) == []
    assert model.bands_wanted({0: 215e-12, 1: 257e-12, 2: 288e-12}, [1, 2, 0], period) == []
    # no band beyond the ends
    assert model.bands_wanted({0: 260e-12, 1: 300e-12, 2: 340e-12}, [1, 2, 0], period) == []
    assert model.bands_wanted({1: 200e-12, 2: 220e-12, 3: 240e-12}, [1, 2, 3], period) == []
    # a band without a delay: every band not tried yet
    assert model.bands_wanted({1: 257e-12}, [1, 2], period) == [0, 3]
    assert model.bands_wanted({1: 257e-12, 0: 215e-12, 3: 330e-12}, [1, 2, 0, 3], period) == []


def test_bands_wanted_refuses_delays_that_fall_with_the_band():
    with pytest.raises(measure.MeasurementError, match="rise with the band"):
        model.bands_wanted({1: 288e-12, 2: 257e-12}, [1, 2], 250e-12)
    with pytest.raises(measure.MeasurementError, match="rise with the band"):
        model.bands_wanted({1: 257e-12, 2: 257e-12}, [1, 2], 250e-12)


def test_middle_delays_leave_out_bands_that_fail_or_lose_edges(monkeypatch, capsys):
    asked = []

    def line_stairs(corner, runs, name, reach=1):
        asked.append((name, runs, reach))
        (band, levels), = runs
        if band == 1:
            raise SimulationError("no operating point")
        return {band: [(levels[0], float("nan") if band == 3 else (200 + 40 * band) * 1e-12, 0.5, 150e-6)]}

    monkeypatch.setattr(modelfit, "line_stairs", line_stairs)
    monkeypatch.setattr(modelfit.linechar, "JOBS", 2)
    found = modelfit.middle_delays(None, range(4), 0.325, "bands")
    assert found == {0: pytest.approx(200e-12, rel=1e-6, abs=0), 2: pytest.approx(280e-12, rel=1e-6, abs=0)}
    # one stair a band, each in a run of its own, long enough for a line of two periods
    assert sorted(asked) == [(f"bands{band}", [(band, [0.325])], 2) for band in range(4)]
    assert "band 1 at vctrl 0.325 V could not be simulated" in capsys.readouterr().out


@pytest.mark.parametrize("lowest", [0.3, 0.7])
def test_golden_section_finds_a_minimum_on_either_side(lowest):
    found = modelfit.golden_section(lambda value: (value - lowest) ** 2 + 1, 0.0, 1.0, 60)
    assert found == pytest.approx(lowest, abs=1e-6)
    # a cost that falls towards one end ends there
    assert modelfit.golden_section(lambda value: -value, 0.0, 1.0, 60) == pytest.approx(1.0, abs=1e-9)


def test_regulator_corner_frequency():
    frequency = np.logspace(6, 11, 401)
    gain = 0.8 / np.sqrt(1 + (frequency / 300e6) ** 2)
    assert modelfit.corner_frequency(frequency, gain) == pytest.approx(300e6, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        modelfit.corner_frequency(frequency, np.full(frequency.size, 0.8))


def test_preset_time_constant():
    time = np.linspace(0, 40e-9, 4001)
    value = np.where(time < 1e-9, 0.2, 0.45 - 0.25 * np.exp(-(time - 1e-9) / 3.5e-9))
    assert modelfit.settling_tau(time, value, 1e-9) == pytest.approx(3.5e-9, rel=0.01, abs=0)
    with pytest.raises(measure.MeasurementError):
        modelfit.settling_tau(time, np.full(time.size, 0.3), 1e-9)


def test_pulse_overlap():
    time = np.arange(0, 2e-9, 0.1e-12)
    phase = np.mod(time, 250e-12)
    up = np.where((phase > 100e-12) & (phase < 117e-12), 0.7, 0.0)
    dn = np.where((phase > 100e-12) & (phase < 113e-12), 0.7, 0.0)
    assert modelfit.pulse_overlap(time, up, dn, 0.35, 0.5e-9) == pytest.approx(15.0, abs=0.1)
    with pytest.raises(measure.MeasurementError):
        modelfit.pulse_overlap(time, up * 0, dn, 0.35, 0.5e-9)


def test_monotone_cubic_passes_its_points_and_keeps_its_sign():
    levels = [0.2, 0.283, 0.367, 0.45]
    delays = [299e-12, 242e-12, 207e-12, 185e-12]
    fine = np.linspace(0.2, 0.45, 51)
    values = modelfit.monotone_cubic(levels, delays, fine)
    assert np.all(np.diff(values) < 0)
    assert modelfit.monotone_cubic(levels, delays, levels) == pytest.approx(delays)
    with pytest.raises(measure.MeasurementError):
        modelfit.monotone_cubic([0.3, 0.2], delays[:2], fine)


class NetlistCorner:
    def __init__(self, name, cap_scale):
        self.netlist = CASES / name
        self.scale = cap_scale

    def param(self, name):
        assert name == "cap_scale"
        return self.scale


def test_capacitor_is_read_from_its_cell():
    assert modelfit.capacitance(NetlistCorner("model_netlist_cp.sp", 1.2), "dll_cp", "Cfilt") == pytest.approx(180e-15, rel=1e-6, abs=0)
    with pytest.raises(SimulationError):
        modelfit.capacitance(NetlistCorner("model_netlist_nocap.sp", 1.0), "dll_cp", "Cfilt")
    with pytest.raises(SimulationError):
        modelfit.capacitance(NetlistCorner("no_such_netlist.sp", 1.0), "dll_cp", "Cfilt")


def test_filter_is_interpolated_between_levels():
    cap = [(0.2, 190.231e-15), (0.325, 172.0415e-15), (0.45, 126.8832e-15)]
    assert modelfit.filter_at({"cap": cap}, 0.2625) == pytest.approx(181.136e-15, rel=1e-4, abs=0)
    assert modelfit.filter_at({"cap": cap}, 0.45) == pytest.approx(126.8832e-15, rel=1e-6, abs=0)
    assert modelfit.filter_at({"cap": cap}, 0.3875) == pytest.approx(149.462e-15, rel=1e-4, abs=0)


# regulator lag and gain from a vctrl step under the running line

def step_run(tau, fall=0.0, step=-0.01, gain=-500e-12, lag=0.0, drop=0.0):
    """A stepped copy's edges and its move against the unstepped copy, for a known regulator and gain, with
    steps on a clock edge and three and a half periods later."""
    start = 1.6e-9 + 250e-12 * np.arange(20)
    transit = np.full(20, 250e-12)
    moments = [start[7] - 125e-12, start[7] + 750e-12]
    # each edge's share depends on its own transit, which the move lengthens
    delays = transit
    for _ in range(5):
        shares = modelfit.step_shares(tau, start, delays, moments, step, fall, samples=1000, lag=lag, drop=drop)
        delays = transit + gain * step * shares
    return start, delays, gain * step * shares, moments


@pytest.mark.parametrize("tau, lag", [(150e-12, 20e-12), (560e-12, 35e-12)])
def test_step_lag_is_recovered(tau, lag):
    start, delays, moved, moments = step_run(tau, lag=lag)
    # the slower regulator has not settled by the last edge, which the fit must allow for
    found, final = modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, tau)
    assert found == pytest.approx(lag, abs=0.5e-12)
    # the move of one step, not of both
    assert final == pytest.approx(5e-12, rel=0.02, abs=0)


def test_step_lag_is_told_from_a_slower_pole():
    start, delays, moved, moments = step_run(100e-12, lag=20e-12)
    # the same response read with a pole twice as slow needs far less lag, and a fast one more
    slow, _ = modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, 110e-12)
    fast, _ = modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, 90e-12)
    assert slow < 18e-12 and fast > 22e-12


def test_step_gain_keeps_its_sign_and_size():
    # a rising step that shortens the line by 4 ps, not a falling one that lengthens it by 6 ps
    start, delays, moved, moments = step_run(150e-12, step=0.01, gain=-400e-12, lag=10e-12)
    _, final = modelfit.step_lag(start, delays, moved, moments, 0.01, 0.0, 150e-12)
    assert final == pytest.approx(-4e-12, rel=0.02, abs=0)


def test_step_lag_allows_for_the_fall_limit():
    start, delays, moved, moments = step_run(150e-12, fall=20e6, lag=15e-12)
    found, _ = modelfit.step_lag(start, delays, moved, moments, -0.01, 20e6, 150e-12)
    assert found == pytest.approx(15e-12, abs=0.5e-12)


def test_step_lag_refuses_a_step_that_moved_nothing():
    start = 1.6e-9 + 250e-12 * np.arange(20)
    flat = np.full(20, 250e-12)
    moments = [start[7] - 125e-12, start[7] + 750e-12]
    with pytest.raises(measure.MeasurementError):
        modelfit.step_lag(start, flat, np.zeros(20), moments, -0.01, 0.0, 100e-12)
    with pytest.raises(measure.MeasurementError):
        modelfit.step_lag(start[:10], flat[:10], np.zeros(10), moments, -0.01, 0.0, 100e-12)


def test_step_lag_refuses_copies_that_differ_before_the_step():
    start, delays, moved, moments = step_run(150e-12, lag=20e-12)
    moved[3] = 1e-12
    with pytest.raises(measure.MeasurementError):
        modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, 150e-12)


def test_step_lag_reaches_the_level_shift_regulator_at_ss_hot():
    # 54 ps beside a 1.57 GHz pole, as the stepped line fitted near the top of the window
    start, delays, moved, moments = step_run(101e-12, lag=54e-12)
    found, final = modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, 101e-12)
    assert found == pytest.approx(54e-12, abs=0.5e-12)
    assert final == pytest.approx(5e-12, rel=0.02, abs=0)


def test_step_lag_fails_on_its_bounds():
    # a regulator slower than its AC pole by more lag than is searched
    start, delays, moved, moments = step_run(100e-12, lag=130e-12)
    with pytest.raises(measure.MeasurementError, match="bound"):
        modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, 100e-12)
    # a regulator faster than its AC pole, which no lag can make up
    start, delays, moved, moments = step_run(30e-12)
    with pytest.raises(measure.MeasurementError, match="bound"):
        modelfit.step_lag(start, delays, moved, moments, -0.01, 0.0, 200e-12)


def test_regulator_time_constant_from_its_ac_run():
    results = {"regulator": [(0.45, 2e9, 0.8, 0.6), (0.2, 1e9, 0.8, 0.4)]}
    assert modelfit.regulator_tau(results, 0.2) == pytest.approx(1 / (2 * math.pi * 1e9))
    assert modelfit.regulator_tau(results, 0.325) == pytest.approx(1 / (2 * math.pi * 1.5e9))


def test_lead_share():
    moved = np.array([0.0, 3e-12, 5e-12, 5e-12, 5e-12, 5e-12])
    assert modelfit.lead_share(0.2 * moved, moved) == pytest.approx(0.2)
    assert modelfit.lead_share(-0.2 * moved, -moved) == pytest.approx(0.2)
    with pytest.raises(measure.MeasurementError):
        modelfit.lead_share(moved, 0.2 * moved)
    with pytest.raises(measure.MeasurementError):
        modelfit.lead_share(np.zeros(6), np.zeros(6))


def test_cycle_charge():
    time = np.linspace(0, 2.5e-9, 25001)
    # 100 uA for 10 ps in every 250 ps cycle is 1 fC a cycle
    current = np.where(np.mod(time, 250e-12) < 10e-12, 100e-6, 0.0)
    assert modelfit.cycle_charge(time, current, 0.5e-9, 2.0e-9, 250e-12) == pytest.approx(1e-15, rel=0.01, abs=0)
    assert modelfit.cycle_charge(time, -current, 0.5e-9, 2.0e-9, 250e-12) == pytest.approx(-1e-15, rel=0.01, abs=0)


def test_preset_cycles_come_from_the_logic():
    assert model.preset_after(model.LOGIC.read_text()) == 64
    assert model.preset_after("module m #(\n    parameter int HOLD_CYCLES = 128,\n    parameter int X = 1\n);") == 128
    with pytest.raises(model.SimulationError):
        model.preset_after("module m #(parameter int SETTLE_CYCLES = 16);")


# line stairs

def stair_table(levels, delay_of, release=0.5e-9, period=250e-12, lose=None, reach=1):
    """Line run with vctrl raised in stairs: tap 0 rises every period after the release and tap 8 a delay
    later that depends on the stair the edge was launched in; `lose` drops that edge's tap 8."""
    bounds = modelfit.stair_bounds(release, len(levels), reach, period)
    time = np.arange(0, bounds[-1] + 1e-12, 0.5e-12)
    tap0 = np.zeros(time.size)
    tap8 = np.zeros(time.size)
    launch = release + period / 2 + 30e-12
    number = 0
    while launch < time[-1]:
        stair = max(index for index in range(len(levels)) if bounds[index] <= launch or index == 0)
        stair = min(stair, len(levels) - 1)
        delay = delay_of(levels[stair])
        tap0[(time >= launch) & (time < launch + 60e-12)] = 0.5
        if number != lose:
            tap8[(time >= launch + delay) & (time < launch + delay + 60e-12)] = 0.5
        launch += period
        number += 1
    return {"time": time, "v(xline0.tap0p)": tap0, "v(xline0.tap8p)": tap8, "v(vreg0)": np.full(time.size, 0.5),
            "i(vsense)": np.full(time.size, 150e-6)}, release


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_line_runs_take_80_steps_a_cycle_unless_the_bench_sets_a_limit(name):
    # pytest.approx allows 1e-12 absolutely by default, which would pass any step limit
    assert modelfit.line_step_limit(types.SimpleNamespace(name=name)) == pytest.approx(3.125e-12, rel=1e-9, abs=0)
    given = types.SimpleNamespace(name=name, line_step=2.5e-12)
    assert modelfit.line_step_limit(given) == pytest.approx(2.5e-12, rel=1e-9, abs=0)


def test_stairs_give_each_level_its_own_delay():
    levels = [0.30, 0.33, 0.36, 0.39]
    delay_of = lambda level: 260e-12 - 500e-12 * (level - 0.30)  # noqa: E731
    table, release = stair_table(levels, delay_of)
    points = modelfit.stair_points(table, release, levels)
    assert [level for level, *_ in points] == levels
    # 15 ps a stair: an edge taken from the wrong stair would be off by that much
    assert [delay for _, delay, _, _ in points] == pytest.approx([delay_of(level) for level in levels], abs=0.6e-12)
    assert all(current == pytest.approx(150e-6) for *_, current in points)
    assert [delay for _, delay in modelfit.stair_curve(points)] == pytest.approx([delay_of(level) for level in levels],
                                                                                 abs=0.6e-12)


def test_stairs_longer_than_a_period_still_pair_by_count():
    levels = [0.20, 0.25, 0.30]
    delay_of = lambda level: 420e-12 - 400e-12 * (level - 0.20)  # noqa: E731
    table, release = stair_table(levels, delay_of, reach=2)
    points = modelfit.stair_points(table, release, levels, reach=2)
    assert [delay for _, delay, _, _ in points] == pytest.approx([delay_of(level) for level in levels], abs=0.6e-12)


def test_stairs_with_a_lost_edge_give_no_delay():
    levels = [0.30, 0.33, 0.36]
    table, release = stair_table(levels, lambda level: 250e-12, lose=3)
    points = modelfit.stair_points(table, release, levels)
    assert all(not np.isfinite(delay) for _, delay, _, _ in points)
    with pytest.raises(measure.MeasurementError):
        modelfit.stair_curve(points)


def test_stairs_refuse_an_unsettled_stair_and_a_short_run():
    levels = [0.30, 0.33, 0.36]
    table, release = stair_table(levels, lambda level: 250e-12)
    drifting = dict(table)
    # tap 8 of every edge 5 ps later than the one before: no settling at all
    time = table["time"]
    tap8 = np.zeros(time.size)
    edges = measure.crossings(time, table["v(xline0.tap8p)"], 0.25, "rise")
    for number, edge in enumerate(edges):
        moved = edge + number * 5e-12
        tap8[(time >= moved) & (time < moved + 60e-12)] = 0.5
    drifting["v(xline0.tap8p)"] = tap8
    with pytest.raises(measure.MeasurementError, match="not settled"):
        modelfit.stair_points(drifting, release, levels)
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(measure.MeasurementError):
        modelfit.stair_points(short, release, levels)
    with pytest.raises(measure.MeasurementError):
        modelfit.stair_deck(None, 0, [0.33, 0.30], "stairs")


def test_stair_takes_the_end_of_a_geometric_settling():
    # half the remaining gap closes every cycle towards 300 ps
    edges = 300e-12 + 8e-12 * 0.5 ** np.arange(2, 5)
    assert modelfit.settled_delay(edges) == pytest.approx(300e-12, abs=1e-16)
    assert modelfit.settled_delay(600e-12 - edges) == pytest.approx(300e-12, abs=1e-16)
    # settled edges, and a slow creep that is no geometric settling, are averaged
    assert modelfit.settled_delay([250.01e-12, 250.0e-12, 250.01e-12]) == pytest.approx(250.005e-12, rel=1e-6, abs=0)
    assert modelfit.settled_delay([277.23e-12, 277.34e-12, 277.43e-12]) == pytest.approx(277.385e-12, rel=1e-6, abs=0)


def test_stair_curve_refuses_a_delay_that_rises_with_vctrl():
    points = [(0.30, 250e-12, 0.5, 1e-4), (0.35, 255e-12, 0.5, 1e-4)]
    with pytest.raises(measure.MeasurementError):
        modelfit.stair_curve(points)


# PFD gain against the error's size

def test_charge_gain_at_each_error_size():
    offsets = [0.0, 1e-12, -1e-12, 8e-12, -8e-12]
    # 1.4 at 1 ps and 1.2 at 8 ps, times 100 uA, around 0.3 fC of overlap charge a cycle
    charge = [0.3e-15, 0.3e-15 + 1.4e-16, 0.3e-15 - 1.4e-16, 0.3e-15 + 9.6e-16, 0.3e-15 - 9.6e-16]
    assert modelfit.charge_gain(offsets, charge) == pytest.approx([1.4e-4, 1.2e-4])
    order = [0, 4, 3, 2, 1]
    assert modelfit.charge_gain([offsets[k] for k in order], [charge[k] for k in order]) == pytest.approx([1.4e-4, 1.2e-4])


def test_charge_gain_refuses_a_wrong_sign_or_a_missing_copy():
    with pytest.raises(measure.MeasurementError, match="wrong way"):
        modelfit.charge_gain([0.0, 2e-12, -2e-12], [0.0, -1e-16, 1e-16])
    with pytest.raises(measure.MeasurementError):
        modelfit.charge_gain([0.0, 2e-12, 3e-12], [0.0, 1e-16, 2e-16])
    with pytest.raises(measure.MeasurementError):
        modelfit.charge_gain([0.0, 2e-12, -2e-12], [0.0, float("nan"), 1e-16])
    with pytest.raises(measure.MeasurementError):
        modelfit.charge_gain([0.0], [0.0])


def test_pfd_gains_over_the_pump_current_of_the_step_band():
    results = {
        "pump": ({"p0": 0.2, "p1": 0.4, "vmid": 0.3},
                 {0: {"p0": (50e-6, 50e-6), "p1": (70e-6, 70e-6), "vmid": (60e-6, 60e-6)},
                  2: {"p0": (90e-6, 110e-6), "p1": (130e-6, 150e-6), "vmid": (110e-6, 130e-6)}}),
        "pfd": {"errors": [1e-12, 8e-12], "charge": [1.68e-4, 1.44e-4]},
        "step": {"band": 2, "level": 0.35},
    }
    # band 2 at 0.35 V gives a mean current of 130 uA, not band 0's 65 uA
    gains = modelfit.pfd_gains(results)
    assert [error for error, _ in gains] == pytest.approx([1.0, 8.0])
    assert [gain for _, gain in gains] == pytest.approx([1.68e-4 / 130e-6, 1.44e-4 / 130e-6])


# regulator under the running line

def test_fall_limit_is_the_line_current_over_the_output_capacitor():
    results = {"cap_out": 10e-12, "esr": 50.0, "line_load": [(0.2, 0.35, 100e-6), (0.4, 0.5, 200e-6)],
               "regulator": [(0.2, 1e9, 0.8, 0.35), (0.4, 1e9, 1.0, 0.5)]}
    assert [fall for _, fall, _ in modelfit.fall_limits(results)] == pytest.approx([10e6, 20e6])
    # 100 uA through 50 ohm drops vreg by 5 mV at once
    assert [drop for _, _, drop in modelfit.fall_limits(results)] == pytest.approx([5e-3, 10e-3])
    # in vctrl's terms both are divided by the regulator's gain
    assert modelfit.fall_rate(results, 0.2) == pytest.approx((12.5e6, 6.25e-3))
    assert modelfit.fall_rate(results, 0.3) == pytest.approx(((12.5e6 + 20e6) / 2, (6.25e-3 + 10e-3) / 2))


def test_step_lag_allows_for_the_drop_behind_the_series_resistor():
    start, delays, moved, moments = step_run(150e-12, fall=20e6, lag=15e-12)
    with_drop = step_run(150e-12, fall=20e6, lag=15e-12, drop=0.004)
    shares = modelfit.step_shares(150e-12, start, delays, moments, -0.01, 20e6, lag=15e-12, drop=0.004)
    assert np.all(shares >= modelfit.step_shares(150e-12, start, delays, moments, -0.01, 20e6, lag=15e-12) - 1e-12)
    # a 4 mV drop at once lets an edge in flight see more of the step than the ramp alone
    assert np.max(shares - modelfit.step_shares(150e-12, start, delays, moments, -0.01, 20e6, lag=15e-12)) > 0.05
    found, _ = modelfit.step_lag(*with_drop, -0.01, 20e6, 150e-12, 0.004)
    assert found == pytest.approx(15e-12, abs=0.5e-12)
    # read without the drop, the same run wants a lag below zero
    with pytest.raises(measure.MeasurementError, match="bound"):
        modelfit.step_lag(*with_drop, -0.01, 20e6, 150e-12)


def test_series_resistor_is_read_from_its_cell():
    corner = NetlistCorner("model_netlist_ldo.sp", 1.2)
    corner.param = lambda name: {"res_scale": 0.8, "cap_scale": 1.2}[name]
    assert modelfit.resistance(corner, "dll_ldo", "Resr") == pytest.approx(56.0)
    assert modelfit.resistance(corner, "dll_ldo", "Rfix") == pytest.approx(12e3)
    with pytest.raises(SimulationError):
        modelfit.resistance(corner, "dll_ldo", "Rnone")
    with pytest.raises(SimulationError):
        modelfit.resistance(NetlistCorner("no_such_netlist.sp", 1.0), "dll_ldo", "Resr")


def test_parameter_file_begins_with_its_maker_and_cells(tmp_path):
    path = tmp_path / "params.txt"
    modelfit.write_parameters(path, [("vdd_v", 0.7), ("pfd_points", 2)], "generated by benches/model.py at tt",
                              "# cells_sha256 " + "0" * 64)
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by benches/model.py at tt"
    assert lines[1] == "# cells_sha256 " + "0" * 64
    assert lines[-2:] == ["vdd_v 0.7", "pfd_points 2"]


# compare figures

@pytest.mark.parametrize("ratio", [0.55, 0.80])
def test_area_and_decay_give_the_same_known_time_constant(ratio):
    cycles = np.arange(40)
    delays = 260.0 - 10.0 * ratio ** cycles
    delays[0] += 3.0
    expected = -1 / math.log(ratio)
    assert model.area_cycles(delays) == pytest.approx(expected, rel=0.01)
    assert model.decay_cycles(delays) == pytest.approx(expected, rel=0.01)
    assert model.area_cycles(520.0 - delays) == pytest.approx(expected, rel=0.01)


def test_area_tells_two_time_constants_apart():
    cycles = np.arange(40)
    slow = model.area_cycles(250 + 3 * 0.85 ** cycles)
    fast = model.area_cycles(250 + 3 * 0.70 ** cycles)
    assert slow == pytest.approx(6.153, rel=0.02)
    assert fast == pytest.approx(2.804, rel=0.02)


def test_area_refuses_a_short_garbled_or_unsettled_response():
    with pytest.raises(measure.MeasurementError):
        model.area_cycles(250 + 3 * 0.7 ** np.arange(8))
    gap = 250 + 3 * 0.7 ** np.arange(30)
    gap[12] = np.nan
    with pytest.raises(measure.MeasurementError):
        model.area_cycles(gap)
    with pytest.raises(measure.MeasurementError):
        model.area_cycles(250 + 0.5 * np.arange(30))
    with pytest.raises(measure.MeasurementError):
        model.area_cycles(np.full(30, 250.0))


def test_rms_difference_of_two_responses():
    before = np.full(6, 250.0)
    transistor = np.concatenate([before, 260 - 10 * 0.6 ** np.arange(20)])
    model_run = np.concatenate([np.full(4, 249.0), 259 - 10 * 0.6 ** np.arange(20)])
    # the same move from a different level and step index: no difference
    assert model.rms_difference(model_run, transistor, 4, 6) == pytest.approx(0.0, abs=1e-9)
    slower = np.concatenate([before, 260 - 10 * 0.8 ** np.arange(20)])
    expected = np.sqrt(np.mean((10 * 0.8 ** np.arange(20) - 10 * 0.6 ** np.arange(20)) ** 2))
    assert model.rms_difference(slower, transistor, 6, 6) == pytest.approx(expected, rel=1e-9, abs=0)
    assert model.rms_difference(transistor, slower, 6, 6) == pytest.approx(expected, rel=1e-9, abs=0)


def test_rms_difference_refuses_short_or_garbled_responses():
    response = np.concatenate([np.full(6, 250.0), 260 - 10 * 0.6 ** np.arange(20)])
    with pytest.raises(measure.MeasurementError):
        model.rms_difference(response[:10], response, 6, 6)
    with pytest.raises(measure.MeasurementError):
        model.rms_difference(response, response, 2, 6)
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        model.rms_difference(garbled, response, 6, 6)


def test_path_slopes_of_a_known_curve():
    # delay = 250 ps - 500 ps/V * x + 2000 ps/V^2 * x^2 around 0.36 V: 500 ps/V at the lock point, rising
    # 0.8% per mV down the path
    levels = 0.36 + np.arange(-0.035, 0.0101, 0.005)
    curve = [(level, 250e-12 - 500e-12 * (level - 0.36) + 2000e-12 * (level - 0.36) ** 2) for level in levels]
    at_lock, along, rise = model.path_slopes(curve, 0.36, 0.02)
    assert at_lock == pytest.approx(500e-12, rel=1e-6, abs=0)
    assert along == pytest.approx(540e-12, rel=1e-6, abs=0)
    assert rise * 0.1 == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        model.path_slopes(curve[:2], 0.36, 0.02)


def test_step_run_gives_each_copy_its_own_clock_buffer():
    text = "\n".join(["Vclk clk_src 0 PULSE(0 {vdd} 125p 15p 15p 110p 250p)",
                      "xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch",
                      "xin0 clk_in line_en low gp0 gn0 clk0 refen0 vdd 0 dll_inbuf",
                      "xin1 clk_in line_en low gp1 gn1 clk1 refen1 vdd 0 dll_inbuf"])
    found = modelfit.clock_buffers(text, 2).splitlines()
    assert found[1:3] == ["xclkbuf0 0 vbench clk_src clk_in0 BUFx4_ASAP7_75t_R_sch",
                          "xclkbuf1 0 vbench clk_src clk_in1 BUFx4_ASAP7_75t_R_sch"]
    assert found[3].startswith("xin0 clk_in0 line_en ") and found[4].startswith("xin1 clk_in1 line_en ")
    assert not re.search(r"\bclk_in\b", "\n".join(found))
    # no clock buffer, or a copy without its receiver, fails
    with pytest.raises(SimulationError, match="clock buffer"):
        modelfit.clock_buffers(text.replace("xclkbuf", "xclk"), 2)
    with pytest.raises(SimulationError, match="receiver of copy 1"):
        modelfit.clock_buffers(text.replace("xin1 clk_in", "xin1 clk_x"), 2)
