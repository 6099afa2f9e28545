"""Pump currents against the filter voltage, with the regulator's replica setting the pump current."""

import os

import numpy as np

import linechar
from macro import STIMULUS_CELLS, stimulus_cells
from spicerun import OPTIONS, ROOT, figures, nominal, plain_deck, read_table, run

POINTS = ("vlo", "vmid", "vhi")

DECK = ROOT / "benches/pump.sp"
CAPACITANCE_DECK = ROOT / "benches/filter_cap.sp"


def bench_header(corner, title):
    """Title, includes, supplies, and the low and high control levels through kit buffers."""
    return [
        title,
        f".include {corner.header}",
        f".include {nominal(corner, corner.netlist)}",
        stimulus_cells(),
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vlow low_src 0 0",
        "Vhigh high_src 0 {vdd}",
        "xlowbuf 0 vbench low_src low BUFx2_ASAP7_75t_R_sch",
        "xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch",
    ]


def deck(corner, low, high):
    """For each band, one pump steering its source into the filter node and one steering its sink."""
    return plain_deck(DECK, corner, {"sweep_low": f"{low:.6f}", "sweep_high": f"{high:.6f}"},
                      schematics=STIMULUS_CELLS)


def read_currents(table, bands, levels):
    """{band: {point: (i_up, i_dn)}} from a sweep table, interpolated at each level of {point: volts}."""
    # ngspice names the swept source's column v-sweep
    sweep = table.get("v-sweep", table.get("v(sweep)"))
    if sweep is None:
        raise KeyError("the sweep column is missing from the pump table")
    result = {}
    for band in bands:
        result[band] = {}
        for point, level in levels.items():
            if not sweep.min() - 1e-6 <= level <= sweep.max() + 1e-6:
                raise ValueError(f"{point} at {level:.4f} V lies outside the sweep")
            # the ammeter sits between the forcing source and the filter node
            i_up = -float(np.interp(level, sweep, table[f"i(vmup{band})"]))
            i_dn = float(np.interp(level, sweep, table[f"i(vmdn{band})"]))
            result[band][point] = (i_up, i_dn)
    return result


def currents(corner, bands, name="pump", levels=None):
    """{band: {point: (i_up, i_dn)}} in amperes, both positive when the pump works.

    The points are vlo, vmid and vhi from dll_bias at the corner, unless levels ({point: volts}) is given.
    """
    bands = list(bands)
    if levels is None:
        window = linechar.window_levels(corner, f"{name}_levels")
        levels = {point: window[point] for point in POINTS}
    output = corner.folder / "pump.txt"
    output.unlink(missing_ok=True)
    run(deck(corner, min(levels.values()), max(levels.values())), corner.folder, name)
    os.replace(output, corner.folder / f"{name}.txt")
    return read_currents(read_table(corner.folder / f"{name}.txt"), bands, levels)


def capacitance_deck(corner, level):
    """Small-signal capacitance of each band's filter node at one level, with the pump steered idle."""
    return plain_deck(CAPACITANCE_DECK, corner, {"level": f"{level:.6f}"}, schematics=STIMULUS_CELLS)


def read_capacitance(log, bands):
    """{band: farads} from the log of one capacitance run; a missing or non-positive value fails."""
    found = figures(log, [f"cap_b{band}" for band in bands])
    result = {band: found[f"cap_b{band}"] for band in bands}
    for band, value in result.items():
        if value <= 0:
            raise ValueError(f"band {band}: the filter node reads no capacitance")
    return result


def filter_capacitance(corner, bands, name="filter_cap", levels=None):
    """{band: {point: farads}} at vlo, vmid and vhi, or at the levels given as {point: volts}, one run a level."""
    bands = list(bands)
    if levels is None:
        window = linechar.window_levels(corner, f"{name}_levels")
        levels = {point: window[point] for point in POINTS}
    result = {band: {} for band in bands}
    for point, level in levels.items():
        values = read_capacitance(run(capacitance_deck(corner, level), corner.folder, f"{name}_{point}"), bands)
        for band in bands:
            result[band][point] = values[band]
    return result
