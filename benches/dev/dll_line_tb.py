#!/usr/bin/env python3
"""Run dll_line_tb.sp at tt, ss_hot and ff_cold in the current folder and print the delay table."""
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "dll_line_tb.sp"
CORNERS = {
    "tt": ("7nm_TT.pm", 25, "vdd=0.7   res_scale=1.0 cap_scale=1.0"),
    "ss_hot": ("7nm_SS.pm", 125, "vdd=0.665 res_scale=1.2 cap_scale=1.2"),
    "ff_cold": ("7nm_FF.pm", -40, "vdd=0.735 res_scale=0.8 cap_scale=0.8"),
}
VREGS = [0.40, 0.45, 0.50, 0.55, 0.60, 0.65]
KIT = """* BUFx2_ASAP7_75t_R devices from the kit netlist without extracted parasitics, because the
* extracted view costs tens of Newton iterations a time step; port order as in the .sp view
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
NM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends
"""


def run(corner):
    model, temp, params = CORNERS[corner]
    pathlib.Path("header.sp").write_text(
        f".include /opt/pdk/asap7/models/ngspice/{model}\n.temp {temp}\n"
        f".param {params} wire_scale=1.0 vt_sigma=0.01\n")
    pathlib.Path("kit.sp").write_text(KIT)
    log = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True).stdout
    pathlib.Path(f"dll_line_{corner}.log").write_text(log)
    rows = {}
    for m in re.finditer(r"band (\d) vreg (\S+) t0 = (\S+) t8 = (\S+) tr0 = (\S+) ireg = (\S+)", log):
        band, vreg = int(m.group(1)), float(m.group(2))
        try:
            t0, t8, tr0, ireg = (float(m.group(k)) for k in range(3, 7))
            rows[band, vreg] = ((t8 - t0) * 1e12, (tr0 - t0) * 1e12, -ireg * 1e6)
        except ValueError:
            rows[band, vreg] = None
    return rows


def main():
    corners = sys.argv[1:] or list(CORNERS)
    for corner in corners:
        rows = run(corner)
        print(f"# {corner}: line delay tap0 to tap8 (ps), vreg current (uA)")
        for band in range(4):
            cells = []
            for v in VREGS:
                r = rows.get((band, v))
                cells.append("fail" if r is None else f"{r[0]:.1f}/{r[2]:.0f}")
            print(f"band {band}: " + "  ".join(f"{v:.2f}:{c}" for v, c in zip(VREGS, cells)))
            ok = [v for v in VREGS if rows.get((band, v))]
            for lo, hi in zip(ok, ok[1:]):
                k = (rows[band, hi][0] - rows[band, lo][0]) / (hi - lo)
                print(f"{corner}_k_b{band}_{lo:.2f}_{hi:.2f} = {k:.0f}")
            for v in ok:
                print(f"{corner}_delay_b{band}_v{int(round(v * 100))} = {rows[band, v][0]:.1f}")
                print(f"{corner}_ireg_b{band}_v{int(round(v * 100))} = {rows[band, v][2]:.1f}")
        if (0, 0.50) in rows and rows[0, 0.50]:
            print(f"{corner}_restorer_ps = {rows[0, 0.50][1]:.1f}")
        if any(r is None for r in rows.values()) or len(rows) < 24:
            print(f"Error: {corner} has failed or missing points")


if __name__ == "__main__":
    main()
