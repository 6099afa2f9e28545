import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import interp  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
LSB = PERIOD / 64
VDD = 0.7

# buffered tap 0 after the clock source edge, and clk_out after the launching phase at weight 0
TAP_PHASE = 150e-12
OUTPUT_DELAY = 70e-12


def ideal(offset=40e-12, period=PERIOD):
    """Delays of a perfect interpolator, modulo the period."""
    return np.mod(offset + np.arange(64) * period / 64, period)


# linearity of known delays

def test_ideal_interpolator_is_linear():
    figures = interp.summary(ideal(), PERIOD)
    assert figures["dnl_lsb"] < 1e-9
    assert figures["reversals"] == 0
    assert figures["inl_lsb"] < 1e-9


def test_one_code_late_is_caught_with_its_code_and_sign():
    delays = ideal()
    delays[21] += 0.6 * LSB
    dnl, inl = interp.linearity(delays, PERIOD)
    assert dnl[21] == pytest.approx(0.6, abs=1e-6)
    assert dnl[22] == pytest.approx(-0.6, abs=1e-6)
    assert np.max(np.abs(np.delete(dnl, [21, 22]))) < 1e-6
    figures = interp.summary(delays, PERIOD)
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert figures["worst_code"] in (21, 22)
    assert figures["inl_worst_code"] == 21
    assert figures["inl_signed_lsb"] > 0.55
    assert figures["reversals"] == 0


def test_one_code_early_gives_the_opposite_sign():
    delays = ideal()
    delays[21] -= 0.6 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["inl_worst_code"] == 21
    assert figures["inl_signed_lsb"] < -0.55


def test_a_factor_of_two_in_the_period_is_caught():
    # steps of T/32 measured against an LSB of T/64
    assert interp.summary(ideal(period=2 * PERIOD)[:64] % PERIOD, PERIOD)["dnl_lsb"] > 0.9
    # the right steps judged with twice the period
    assert interp.summary(ideal(), 2 * PERIOD)["dnl_lsb"] >= 0.5 - 1e-9


def test_one_reversal_is_found_and_counted():
    delays = ideal()
    delays[37] -= 1.5 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["reversals"] == 1
    dnl, _ = interp.linearity(delays, PERIOD)
    assert dnl[37] == pytest.approx(-1.5, abs=1e-6)


def test_the_wrap_from_code_63_to_0_is_counted():
    # code 63 late by 1.5 LSB: its own step is 2.5 LSB and the wrap into code 0 steps back
    delays = ideal()
    delays[63] += 1.5 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["reversals"] == 1
    assert figures["worst_code"] in (63, 0)
    dnl, _ = interp.linearity(delays, PERIOD)
    assert dnl[0] == pytest.approx(-1.5, abs=1e-6)


def test_the_wrap_alone_sets_the_dnl():
    # a line a little short of one period leaves the wrap step long and every other step exact
    delays = ideal()
    delays[1:] -= 0.3 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["worst_code"] == 1
    delays = ideal() - 0.3 * LSB * (np.arange(64) == 0)
    figures = interp.summary(delays, PERIOD)
    assert figures["worst_code"] in (0, 1)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_delays_across_the_clock_edge_keep_their_steps():
    delays = ideal(offset=200e-12)
    assert np.any(delays < 100e-12)
    assert interp.summary(delays, PERIOD)["dnl_lsb"] < 1e-9


@pytest.mark.parametrize("small, large", [(10, 40), (40, 10)])
def test_worst_code_is_the_larger_error_in_either_order(small, large):
    delays = ideal()
    delays[small] += 0.2 * LSB
    delays[large] += 0.45 * LSB
    figures = interp.summary(delays, PERIOD)
    assert figures["worst_code"] in (large, large + 1)
    assert figures["dnl_lsb"] == pytest.approx(0.45, abs=1e-6)
    assert figures["inl_worst_code"] == large


def test_wrong_number_of_delays_fails():
    with pytest.raises(measure.MeasurementError):
        interp.summary(ideal()[:63], PERIOD)
    delays = ideal()
    delays[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        interp.summary(delays, PERIOD)


# operating point and code change placement

def square(time, rises, high, width, edge=8e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return high * value


def test_tap_lag_of_a_known_edge():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = PERIOD / 2 + 37e-12 + np.arange(16) * PERIOD
    tap = square(time, rises, VDD, PERIOD / 2)
    lag = interp.tap_lag(time, tap, np.full(time.shape, VDD), PERIOD, 0.5e-9)
    assert lag == pytest.approx(37e-12, abs=0.1e-12)


def test_tap_lag_past_a_period_wraps():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = PERIOD / 2 + 180e-12 + np.arange(16) * PERIOD
    tap = square(time, rises, VDD, PERIOD / 2)
    assert interp.tap_lag(time, tap, np.full(time.shape, VDD), PERIOD, 0.5e-9) == pytest.approx(180e-12, abs=0.1e-12)


def test_tap_lag_without_edges_fails():
    time = np.arange(0, 4e-9, 0.25e-12)
    with pytest.raises(measure.MeasurementError):
        interp.tap_lag(time, np.zeros_like(time), np.full(time.shape, VDD), PERIOD, 0.5e-9)


def test_tap_lag_of_a_drifting_edge_fails():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = PERIOD / 2 + 20e-12 + np.arange(15) * PERIOD * 1.05
    tap = square(time, rises, VDD, PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        interp.tap_lag(time, tap, np.full(time.shape, VDD), PERIOD, 0.5e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_pick_point_interpolates_in_either_order(order):
    # line slower at lower vctrl: 300 ps at 0.3 V, 200 ps at 0.4 V; tap lag 120 ps to 100 ps
    levels = np.array([0.3, 0.4])[order]
    curve = [[(300e-12, 120e-12), (200e-12, 100e-12)][index] for index in order]
    vctrl, lag = interp.pick_point(list(levels), curve, 250e-12)
    assert vctrl == pytest.approx(0.35)
    assert lag == pytest.approx(110e-12)


def test_pick_point_skips_a_level_without_a_line():
    vctrl, _ = interp.pick_point([0.2, 0.3, 0.4], [(float("nan"), float("nan")), (300e-12, 120e-12),
                                                   (200e-12, 100e-12)], 275e-12)
    assert vctrl == pytest.approx(0.325)


def test_pick_point_with_one_level_fails():
    with pytest.raises(measure.MeasurementError):
        interp.pick_point([0.3, 0.4], [(300e-12, 120e-12), (float("nan"), float("nan"))], 250e-12)


@pytest.mark.parametrize("lag", [140e-12, 180e-12, 240e-12])
def test_code_change_lands_after_the_lower_phase(lag):
    _, first, step = interp.timing(PERIOD, lag)
    for code in (0, 7, 8, 63):
        pins = first + code * step + interp.PIN_DELAY
        lower = PERIOD / 2 + lag + (code >> 3) * PERIOD / 8
        after = np.mod(pins - lower, PERIOD)
        assert after == pytest.approx(interp.CHANGE_PHASE * PERIOD + (code & 7) * LSB, abs=1e-15)


# waveforms of a whole run

def waveforms(error=lambda code: 0.0, drop=None):
    """A run's waveforms at PERIOD: clk_out follows the window's lower phase by OUTPUT_DELAY, plus a 64th of
    a period per weight step, plus error(code)."""
    release, first, step = interp.timing(PERIOD, TAP_PHASE)
    starts = first + step * np.arange(65)
    stop = starts[-1] + step + 2 * PERIOD
    time = np.arange(0, stop, 0.25e-12)
    cycles = np.arange(int(stop / PERIOD) + 1) * PERIOD
    table = {"time": time, "v(clk_in)": square(time, PERIOD / 2 + 20e-12 + cycles, VDD, PERIOD / 2)}
    for index in range(8):
        launches = PERIOD / 2 + TAP_PHASE + index * PERIOD / 8 + cycles
        table[f"v(xdut.ip{index})"] = square(time, launches, VDD, PERIOD / 2)

    # code at every moment, and the icode pins 15 ps after each change
    def code_at(moment):
        return int(np.searchsorted(starts, moment, side="right") - 1) % 64 if moment >= starts[0] else 0

    for bit in range(6):
        pin = np.zeros_like(time)
        for index in range(1, 65):
            before, after = ((index - 1) % 64 >> bit) & 1, (index % 64 >> bit) & 1
            if before != after:
                pin += (after - before) * np.clip((time - starts[index] - 15e-12) / 8e-12 + 0.5, 0, 1)
        table[f"v(icode{bit})"] = VDD * pin

    edges = []
    for moment in PERIOD / 2 + TAP_PHASE + cycles:
        for index in range(8):
            launch = moment + index * PERIOD / 8
            code = code_at(launch)
            if code >> 3 == index:
                edges.append(launch + OUTPUT_DELAY + (code & 7) * LSB + error(code))
    if drop is not None:
        edges = [edge for edge in edges if abs(edge - drop) > PERIOD / 4]
    table["v(clk_out)"] = square(time, edges, VDD, PERIOD / 2)
    return table, first, step


def test_run_of_known_delays_is_measured_per_code():
    table, first, step = waveforms(lambda code: 0.6 * LSB if code == 45 else 0.0)
    result = interp.measure_table(table, PERIOD, VDD, first, step)
    # clk_in rises 20 ps after the clock source
    expected = np.mod(TAP_PHASE + OUTPUT_DELAY - 20e-12 + np.arange(64) * LSB, PERIOD)
    expected[45] += 0.6 * LSB
    assert np.allclose(result["delays"], expected, atol=0.02e-12)
    assert abs(result["repeat"]) < 0.02e-12
    assert result["clearance"] > interp.CLEARANCE
    figures = interp.summary(result["delays"], PERIOD)
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.01)
    assert figures["inl_worst_code"] == 45


def test_missed_output_edge_fails():
    _, first, step = interp.timing(PERIOD, TAP_PHASE)
    table, _, _ = waveforms(drop=first + 30 * step + PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        interp.measure_table(table, PERIOD, VDD, first, step)


def test_missing_column_fails():
    table, first, step = waveforms()
    del table["v(clk_out)"]
    with pytest.raises(measure.MeasurementError):
        interp.measure_table(table, PERIOD, VDD, first, step)


def test_short_run_fails():
    table, first, step = waveforms()
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(measure.MeasurementError):
        interp.measure_table(short, PERIOD, VDD, first, step)


def test_change_on_a_phase_edge_fails():
    table, first, step = waveforms()
    # move the pins a quarter period, so the changes land while the selected phases differ
    shift = int(PERIOD / 4 / 0.25e-12)
    for bit in range(6):
        table[f"v(icode{bit})"] = np.concatenate([np.zeros(shift), table[f"v(icode{bit})"][:-shift]])
    with pytest.raises(measure.MeasurementError):
        interp.measure_table(table, PERIOD, VDD, first, step)


def test_garbled_wrdata_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "interp_garbled.txt")


def test_missing_wrdata_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "interp_missing.txt")
