"""Pump currents against the filter voltage, with the regulator's replica setting the pump current."""

import numpy as np

import linechar
from macro import stimulus_cells
from spicerun import OPTIONS, figures, read_table, run

POINTS = ("vlo", "vmid", "vhi")

# fine enough that a current read between two sweep points is off by far less than the mismatch we judge
SWEEP_POINTS = 241

# The filter's capacitance is read far below the loop's bandwidth.
CAP_HZ = 10e6


def bench_header(corner, title):
    """Title, includes, supplies, and the low and high control levels through kit buffers."""
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        stimulus_cells(),
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vlow low_src 0 0",
        "Vhigh high_src 0 {vdd}",
        "xlowbuf 0 vbench low_src low BUFx2_ASAP7_75t_R_sch",
        "xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch",
    ]


def deck(corner, bands, name, low, high):
    """For each band, one pump steering its source into the filter node and one steering its sink."""
    lines = bench_header(corner, "* pump currents") + [f"Vsweep sweep 0 {(low + high) / 2:.6f}"]
    columns = []
    for band in bands:
        b0 = "high" if band & 1 else "low"
        b1 = "high" if band & 2 else "low"
        for side in ("up", "dn"):
            name_ = f"{side}{band}"
            steer = "high low low high" if side == "up" else "low high high low"
            lines += [
                f"* band {band}, {side}",
                f"Vm{name_} sweep vctrl{name_} 0",
                f"xldo{name_} vctrl{name_} vreg{name_} icp{name_} {b0} {b1} nbias{name_} vdd 0 dll_ldo",
                f"xbias{name_} nbias{name_} vlo{name_} vmid{name_} vhi{name_} vpre{name_} low low vdd 0 dll_bias",
                f"xcp{name_} {steer} vctrl{name_} icp{name_} {b0} {b1} nbias{name_} vpre{name_} low vdd 0 dll_cp",
            ]
            columns.append(f"i(vm{name_})")
    step = (high - low) / (SWEEP_POINTS - 1)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vsweep {low:.6f} {high + step / 2:.6f} {step:.6e}",
        f"wrdata {name}.txt " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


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
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(deck(corner, bands, name, min(levels.values()), max(levels.values())), corner.folder, name)
    return read_currents(read_table(output), bands, levels)


def capacitance_deck(corner, bands, name, levels):
    """Small-signal capacitance of each band's filter node at every level, with the pump steered idle."""
    lines = bench_header(corner, "* filter capacitance") + [f"Vsweep sweep 0 dc {levels[0]:.6f} ac 1"]
    for band in bands:
        b0 = "high" if band & 1 else "low"
        b1 = "high" if band & 2 else "low"
        lines += [
            f"Vmc{band} sweep vctrl{band} 0",
            f"xldo{band} vctrl{band} vreg{band} icp{band} {b0} {b1} nbias{band} vdd 0 dll_ldo",
            f"xbias{band} nbias{band} vlo{band} vmid{band} vhi{band} vpre{band} low low vdd 0 dll_bias",
            f"xcp{band} low high low high vctrl{band} icp{band} {b0} {b1} nbias{band} vpre{band} low vdd 0 dll_cp",
        ]
    lines += [".control", "set num_threads=1"]
    for index, level in enumerate(levels):
        lines += [f"alter Vsweep dc={level:.6f}", f"ac lin 1 {CAP_HZ:.6e} {CAP_HZ:.6e}"]
        for band in bands:
            lines += [f"let cap_b{band}_{index} = imag(i(vmc{band}))/(2*pi*{CAP_HZ:.6e})",
                      f"print cap_b{band}_{index}"]
        # Each level's plot is dropped, so a failed AC run finds no vector instead of the last level's.
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_capacitance(log, bands, levels):
    """{band: [farads at each level]} from the capacitance run's log; a missing or non-positive value fails."""
    names = [f"cap_b{band}_{index}" for band in bands for index in range(len(levels))]
    found = figures(log, names)
    result = {}
    for band in bands:
        result[band] = [found[f"cap_b{band}_{index}"] for index in range(len(levels))]
        if min(result[band]) <= 0:
            raise ValueError(f"band {band}: the filter node reads no capacitance")
    return result


def filter_capacitance(corner, bands, name="filter_cap", levels=None):
    """{band: {point: farads}} at vlo, vmid and vhi, or at the levels given as {point: volts}."""
    bands = list(bands)
    if levels is None:
        window = linechar.window_levels(corner, f"{name}_levels")
        levels = {point: window[point] for point in POINTS}
    points = list(levels)
    log = run(capacitance_deck(corner, bands, name, [levels[point] for point in points]), corner.folder, name)
    values = read_capacitance(log, bands, points)
    return {band: dict(zip(points, values[band])) for band in bands}
