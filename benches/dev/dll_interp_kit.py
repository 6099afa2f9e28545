#!/usr/bin/env python3
"""Write kit_R.sp for the dll_interp dev testbench into the current folder.

Copies BUFx2 and INVx1 from the kit netlist with OSDI device names (M -> N),
drops W= (BSIM-CMG sizes by nfin) and raises the 1e-5 ohm extraction shorts
to 1 mohm, because those shorts make the operating point fail at most
temperatures.
"""
import os

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/netlist/asap7sc7p5t_28_R.sp")
cells = ("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R")

out = []
keep = False
for line in open(kit):
    if line.lower().startswith(".subckt"):
        name = line.split()[1]
        keep = name in cells or any(name.startswith("PM_" + c + "%") for c in cells)
    if keep:
        fields = line.split()
        if line.startswith("M"):
            line = "N" + " ".join(f for f in fields if not f.startswith("W="))[1:] + "\n"
        elif line.startswith("r") and len(fields) > 3 and float(fields[3]) < 1e-3:
            fields[3] = "1e-3"
            line = " ".join(fields) + "\n"
        out.append(line)
    if line.lower().startswith(".ends"):
        keep = False

open("kit_R.sp", "w").writelines(out)
