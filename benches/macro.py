"""Decks around the whole Capvane macro, driven the way the chip drives it."""

import pathlib

from spicerun import OPTIONS, ROOT, kit_cells, kit_schematic, nominal

STIMULUS_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]


def stimulus_cells():
    """The kit buffers that drive the bench's inputs, as their schematic views."""
    return "\n".join(kit_schematic(cell) for cell in STIMULUS_CELLS)

CONTROLS = ["band0", "band1", "line_en", "pfd_en", "fu_en", "pre_en", "psel0", "psel1",
            "icode0", "icode1", "icode2", "icode3", "icode4", "icode5", "bypass"]

PORTS = ("clk_in clk_out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div band0 band1 line_en pfd_en fu_en pre_en "
         "psel0 psel1 icode0 icode1 icode2 icode3 icode4 icode5 bypass fl_active early_late vc_low vc_high vdd vss")


def preamble(corner, title, cut=None):
    """Title, includes and options of a macro deck. cut, where given, is the text of a reduced macro
    (macrocut.cut_macro) that stands in place of cells/capvane.sp."""
    netlist = corner.netlist.read_text()
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {nominal(corner, corner.netlist)}",
        f".include {nominal(corner, ROOT / 'cells/dll_line.sp')}",
        f".include {nominal(corner, ROOT / 'cells/capvane.sp')}" if cut is None else cut,
        kit_cells(["BUFx2_ASAP7_75t_R"], netlist),
        stimulus_cells(),
        ".options method=trap",
        OPTIONS,
    ])


def drivers(period, levels, rising=None):
    """Supplies, the input clock and every control, each through a kit buffer on the bench's own supply.

    levels maps a control to 0 or 1; rising maps a control to the time at which it goes from 0 to 1.
    """
    rising = rising or {}
    lines = [
        "* supplies: the macro's own, and the bench's for its drivers",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* input clock, 15 ps edges through a kit buffer",
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {period / 2:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch",
        "",
        "* controls",
    ]
    for name in CONTROLS:
        if name in rising:
            lines.append(f"V{name} {name}_src 0 PULSE(0 {{vdd}} {rising[name]:.6e} 10p 10p 1 2)")
        else:
            level = levels.get(name, 0)
            lines.append(f"V{name} {name}_src 0 {'{vdd}' if level else '0'}")
        lines.append(f"x{name}buf 0 vbench {name}_src {name} BUFx2_ASAP7_75t_R_sch")
    lines += [
        "",
        "* macro and its loads",
        f"xdut {PORTS.replace('vss', '0')} capvane",
        "Cclk_out clk_out 0 10f",
        "Cclk_div clk_div 0 3f",
    ]
    lines += [f"Cph{index} ph{index} 0 2f" for index in range(8)]
    lines += ["Cfl fl_active 0 1f", "Cel early_late 0 1f", "Cvcl vc_low 0 1f", "Cvch vc_high 0 1f"]
    return "\n".join(lines)


def band_levels(band):
    return {"band0": band & 1, "band1": (band >> 1) & 1}
