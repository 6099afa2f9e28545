"""Pump currents against the filter voltage, with the regulator's replica setting the pump current."""

from macro import stimulus_cells
from spicerun import OPTIONS, read_table, run

POINTS = {"vlo": 0.20, "vmid": 0.325, "vhi": 0.45}


def deck(corner, bands, name):
    """For each band, one pump steering its source into the filter node and one steering its sink."""
    lines = [
        "* pump currents",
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
        f"Vsweep sweep 0 {POINTS['vmid']}",
    ]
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
    step = POINTS["vmid"] - POINTS["vlo"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vsweep {POINTS['vlo']} {POINTS['vhi'] + 1e-6} {step}",
        f"wrdata {name}.txt " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def currents(corner, bands, name="pump"):
    """{band: {point: (i_up, i_dn)}} in amperes, both positive when the pump works."""
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(deck(corner, bands, name), corner.folder, name)
    table = read_table(output)
    # ngspice names the swept source's column v-sweep
    sweep = table.get("v-sweep", table.get("v(sweep)"))
    if sweep is None:
        raise KeyError("the sweep column is missing from the pump table")
    result = {}
    for band in bands:
        result[band] = {}
        for point, level in POINTS.items():
            row = abs(sweep - level).argmin()
            if abs(sweep[row] - level) > 1e-4:
                raise ValueError(f"no sweep point at {level} V")
            # the ammeter sits between the forcing source and the filter node
            i_up = -table[f"i(vmup{band})"][row]
            i_dn = table[f"i(vmdn{band})"][row]
            result[band][point] = (i_up, i_dn)
    return result
