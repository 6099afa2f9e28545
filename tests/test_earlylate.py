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


def step_flop(threshold, shift=0.04e-12, calls=None):
    """A flop that reads late above threshold, with d0 and d8 skewed by shift against the sources."""
    def decide(skew):
        if calls is not None:
            calls.append(skew)
        return {"late": skew + shift > threshold, "skew": skew + shift, "source": skew}
    return decide


@pytest.mark.parametrize("known", [0.37e-12, -0.2e-12, -2.81e-12, 11.02e-12, -15.3e-12])
def test_search_finds_threshold_and_sign(known):
    calls = []
    decide = step_flop(known, calls=calls)
    aligned = decide(0.0)
    below, above = earlylate.search(decide, aligned, *earlylate.centred_span(aligned))
    found = earlylate.threshold(below, above)
    assert found == pytest.approx(known, abs=0.05e-12)
    assert np.sign(found) == np.sign(known)
    assert not below["late"] and above["late"]
    # near zero skew the search takes five runs, far from it no more than a bisection of the whole span
    assert len(calls) <= (5 if abs(known) < 0.5e-12 else 12)


def test_search_follows_a_restorer_that_lags():
    # d8 lags d0 by 14 ps at equal sources, as with a long route on tap 8, and the flop turns at -7.8 ps
    calls = []
    decide = step_flop(-7.8e-12, shift=14e-12, calls=calls)
    aligned = decide(0.0)
    below, above = earlylate.search(decide, aligned, *earlylate.centred_span(aligned))
    assert earlylate.threshold(below, above) == pytest.approx(-7.8e-12, abs=0.05e-12)
    assert min(calls) >= -30e-12 - 1e-18
    # the second run lines d8 up with d0, and the search goes on from there
    assert calls[1] == pytest.approx(-14e-12)
    assert len(calls) <= 12


def test_search_refuses_threshold_outside_or_inverted_flop():
    for known in (20e-12, -17e-12):
        decide = step_flop(known)
        aligned = decide(0.0)
        with pytest.raises(measure.MeasurementError):
            earlylate.search(decide, aligned, *earlylate.centred_span(aligned))

    def inverted(skew):
        return {"late": skew < 1e-12, "skew": skew, "source": skew}
    aligned = inverted(0.0)
    with pytest.raises(measure.MeasurementError):
        earlylate.search(inverted, aligned, -16e-12, 16e-12)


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


def test_pfd_zero_from_runs_on_one_side():
    # every run of the flop's search lies early of the zero, as at tt, so extra runs go past it
    calls = []

    def decide(skew):
        calls.append(skew)
        return pfd_runs(1.14e-12, [skew])[0]
    runs = pfd_runs(1.14e-12, [0.06e-12, 0.56e-12, 0.31e-12, 0.43e-12, 0.37e-12])
    assert earlylate.pfd_zero(runs, decide) == pytest.approx(1.14e-12, abs=0.01e-12)
    assert 1 <= len(calls) <= 2 and max(calls) > 1.14e-12

    # and all late of it, as with the route fault, where the zero lies below every run
    calls.clear()

    def lagging(skew):
        calls.append(skew)
        return pfd_runs(-0.64e-12, [skew])[0]
    runs = pfd_runs(-0.64e-12, [3e-12, 2.5e-12, 1e-12])
    assert earlylate.pfd_zero(runs, lagging) == pytest.approx(-0.64e-12, abs=0.02e-12)
    assert min(calls) < -0.64e-12 and len(calls) <= earlylate.ZERO_STEPS


def test_next_zero_run_stops_once_straddled():
    runs = pfd_runs(1.0e-12, [0.6e-12, 1.5e-12])
    assert earlylate.next_zero_run(runs) is None
    runs = pfd_runs(1.0e-12, [-3e-12, 4e-12])
    target = earlylate.next_zero_run(runs)
    assert -3e-12 < target < 4e-12


def test_pfd_zero_catches_swapped_up_and_dn():
    swapped = [{"skew": run["skew"], "up": run["dn"], "dn": run["up"]}
               for run in pfd_runs(1e-12, [-16e-12, 16e-12, 0.0, 2e-12])]
    with pytest.raises(measure.MeasurementError):
        earlylate.pfd_zero(swapped)

    # swapped with every run on one side: the secant slopes the wrong way
    swapped = [{"skew": run["skew"], "source": run["skew"], "up": run["dn"], "dn": run["up"]}
               for run in pfd_runs(1e-12, [0.0, 0.5e-12])]
    with pytest.raises(measure.MeasurementError):
        earlylate.next_zero_run(swapped)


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
    line = tmp_path / "nominal" / "dll_line.sp"
    assert f".include {line}" in deck
    assert "xs8 tap7p tap7n tap8p tap8n" in line.read_text()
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
