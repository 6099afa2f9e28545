import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import earlylate  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = earlylate.PERIOD
START = earlylate.START


def pulses(time, rises, width, edge=10e-12):
    """Trapezoid pulses from 0 to VDD that cross VDD/2 at each rise and width later."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return VDD * value


def run_table(skew, up, dn, q_levels=(0.0, 0.0), cycles=earlylate.CYCLES):
    """Waveforms of one run: d0 30 ps after each source edge, d8 skew later, UP and DN pulses in each cycle,
    and q held at q_levels[0] after the third d0 edge and q_levels[1] after the fourth."""
    time = np.arange(0, START + (cycles - 1) * PERIOD + 0.7 * PERIOD, 0.1e-12)
    edges = [START + 30e-12 + k * PERIOD for k in range(cycles)]
    q = np.full(time.size, VDD)
    for edge, level in zip(edges[-2:], q_levels):
        q[time > edge + 40e-12] = level
    return {
        "time": time,
        "v(d0)": pulses(time, edges, PERIOD / 2),
        "v(d8)": pulses(time, [edge + skew for edge in edges], PERIOD / 2),
        "v(up)": pulses(time, [edge + 8e-12 for edge in edges], up),
        "v(dn)": pulses(time, [edge + skew + 8e-12 for edge in edges], dn),
        "v(early_late)": q,
    }


def test_comparison_known_run():
    result = earlylate.comparison(run_table(2.5e-12, 17e-12, 14e-12), VDD)
    assert result["skew"] == pytest.approx(2.5e-12, abs=0.01e-12)
    assert result["up"] == pytest.approx(17e-12, abs=0.01e-12)
    assert result["dn"] == pytest.approx(14e-12, abs=0.01e-12)
    assert result["late"] is True

    result = earlylate.comparison(run_table(-1.5e-12, 13e-12, 16e-12, q_levels=(VDD, VDD)), VDD)
    assert result["skew"] == pytest.approx(-1.5e-12, abs=0.01e-12)
    assert result["late"] is False


def test_comparison_refuses_bad_runs():
    # q undecided, or decided both ways at one skew
    with pytest.raises(measure.MeasurementError):
        earlylate.comparison(run_table(0.1e-12, 15e-12, 15e-12, q_levels=(0.0, VDD / 2)), VDD)
    with pytest.raises(measure.MeasurementError):
        earlylate.comparison(run_table(0.1e-12, 15e-12, 15e-12, q_levels=(VDD, 0.0)), VDD)

    # no DN pulse
    table = run_table(1e-12, 15e-12, 15e-12)
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        earlylate.comparison(table, VDD)

    # no q column
    table = run_table(1e-12, 15e-12, 15e-12)
    del table["v(early_late)"]
    with pytest.raises(measure.MeasurementError):
        earlylate.comparison(table, VDD)


def test_cut_or_garbled_output_fails():
    with pytest.raises(measure.MeasurementError):
        earlylate.comparison(spicerun.read_table(CASES / "earlylate_cut.txt"), VDD)
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "earlylate_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(CASES / "earlylate_missing.txt")


def step_flop(threshold, shift=0.04e-12):
    """A flop that reads late above threshold, with d0 and d8 skewed by shift against the sources."""
    def decide(skew):
        return {"late": skew + shift > threshold, "skew": skew + shift}
    return decide


@pytest.mark.parametrize("known", [0.37e-12, -2.81e-12, 11.02e-12])
def test_bisection_finds_threshold_and_sign(known):
    below, above = earlylate.bisect(step_flop(known), -earlylate.SPAN, earlylate.SPAN, earlylate.STEPS)
    found = earlylate.threshold(below, above)
    assert found == pytest.approx(known, abs=0.05e-12)
    assert np.sign(found) == np.sign(known)


def test_bisection_refuses_threshold_outside_or_inverted_flop():
    with pytest.raises(measure.MeasurementError):
        earlylate.bisect(step_flop(20e-12), -earlylate.SPAN, earlylate.SPAN, earlylate.STEPS)

    def inverted(skew):
        return {"late": skew < 1e-12, "skew": skew}
    with pytest.raises(measure.MeasurementError):
        earlylate.bisect(inverted, -earlylate.SPAN, earlylate.SPAN, earlylate.STEPS)


def test_threshold_refuses_wide_or_reversed_bracket():
    with pytest.raises(measure.MeasurementError):
        earlylate.threshold({"skew": 0.0}, {"skew": 0.25e-12})
    with pytest.raises(measure.MeasurementError):
        earlylate.threshold({"skew": 0.05e-12}, {"skew": 0.0})


def pfd_runs(zero, skews):
    """UP and DN widths of a PFD whose pulses are equal at zero: each widens by how far its own input is
    ahead, faster the further ahead, on a 15 ps reset pulse."""
    def widening(advance):
        return np.where(advance > 0, 0.5 * advance + 0.02e12 * advance ** 2, 0.0)
    return [{"skew": skew, "source": skew, "up": 15e-12 + widening(skew - zero), "dn": 15e-12 + widening(zero - skew)}
            for skew in skews]


def test_pfd_zero_known_curves():
    order = [-16e-12, 16e-12, 0.0, 8e-12, 4e-12, 2e-12, 3e-12, 3.5e-12, 3.25e-12]
    assert earlylate.pfd_zero(pfd_runs(3.12e-12, order)) == pytest.approx(3.12e-12, abs=0.02e-12)
    assert earlylate.pfd_zero(pfd_runs(3.12e-12, order[::-1])) == pytest.approx(3.12e-12, abs=0.02e-12)

    # a zero far from the flop's threshold is bracketed by distant runs and refined by extra ones
    calls = []

    def decide(skew):
        calls.append(skew)
        return pfd_runs(-4.6e-12, [skew])[0]
    zero = earlylate.pfd_zero(pfd_runs(-4.6e-12, order), decide)
    assert zero == pytest.approx(-4.6e-12, abs=0.03e-12)
    assert 0 < len(calls) <= earlylate.ZERO_STEPS
    assert abs(earlylate.pfd_zero(pfd_runs(-4.6e-12, order)) + 4.6e-12) > 0.2e-12


def test_pfd_zero_catches_swapped_up_and_dn():
    swapped = [{"skew": run["skew"], "up": run["dn"], "dn": run["up"]}
               for run in pfd_runs(1e-12, [-16e-12, 16e-12, 0.0, 2e-12])]
    with pytest.raises(measure.MeasurementError):
        earlylate.pfd_zero(swapped)


def test_pfd_zero_refuses_missing_or_one_sided_runs():
    with pytest.raises(measure.MeasurementError):
        earlylate.pfd_zero(pfd_runs(20e-12, [-16e-12, 0.0, 16e-12]))
    with pytest.raises(measure.MeasurementError):
        earlylate.pfd_zero(pfd_runs(1e-12, [0.0]))
    runs = pfd_runs(1e-12, [-16e-12, 0.0, 16e-12])
    runs[1]["dn"] = float("nan")
    with pytest.raises(measure.MeasurementError):
        earlylate.pfd_zero(runs)


def test_ports_must_match_the_deck():
    netlist = "\n".join(f".subckt {cell} {ports}\n.ends {cell}" for cell, ports in earlylate.PORTS.items())
    earlylate.check_ports(netlist)
    with pytest.raises(spicerun.SimulationError):
        earlylate.check_ports(netlist.replace("ref fb en", "fb ref en"))
    with pytest.raises(spicerun.SimulationError):
        earlylate.check_ports(netlist.replace(".subckt dll_earlylate", ".subckt dll_other"))
    with pytest.raises(spicerun.SimulationError):
        earlylate.check_ports(netlist.replace("d0 d8 e0 e8 vss", "d0 e0 d8 e8 vss"))


def test_flop_routes_are_read_from_the_line_cell():
    # the deck calls the routes and never defines them, so a patch of dll_line.sp reaches the bench
    deck = earlylate.DECK.read_text()
    assert "xflr d0 d8 e0 e8 0 dll_flop_routes" in deck and "xel e0 e8 early_late" in deck
    assert ".subckt" not in deck.lower() and "Rw8" not in deck
    earlylate.check_ports(earlylate.LINE.read_text() + "\n" + "\n".join(
        f".subckt {cell} {ports}\n.ends {cell}" for cell, ports in earlylate.PORTS.items() if cell != "dll_flop_routes"))


def test_deck_includes_the_line_cell(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param wire_scale=1\n")
    netlist.write_text("* cells\n")
    corner = spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"})
    monkeypatch.setattr(spicerun, "kit_schematic", lambda cell: f".subckt {cell}_sch a b c d\n.ends")
    deck = spicerun.plain_deck(earlylate.DECK, corner, params={"vline": 0.512}, parent="dll_line")
    assert f".include {spicerun.ROOT / 'cells/dll_line.sp'}" in deck
    assert ".param vline=0.512" in deck


def test_span_is_centred_where_d8_meets_d0():
    low, high = earlylate.centred_span({"skew": 14e-12, "source": 0.0}, span=16e-12)
    assert low == pytest.approx(-30e-12) and high == pytest.approx(2e-12)
    low, high = earlylate.centred_span({"skew": -1.5e-12, "source": 0.0}, span=16e-12)
    assert low == pytest.approx(-14.5e-12) and high == pytest.approx(17.5e-12)
    low, high = earlylate.centred_span({"skew": 19.7e-12, "source": 0.0}, span=16e-12)
    assert low == pytest.approx(-35.7e-12) and high == pytest.approx(-3.7e-12)
    for skew in (np.nan, 63e-12, -63e-12):
        with pytest.raises(measure.MeasurementError):
            earlylate.centred_span({"skew": skew, "source": 0.0}, span=16e-12)
