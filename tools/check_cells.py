#!/usr/bin/env python3
"""Each leaf cell on its own at tt: it must parse and run a short transient."""

import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from spicerun import OPTIONS, PDK_ROOT, ROOT, SimulationError, kit_cells, run  # noqa: E402

HEADER = f"""* tt
.include {PDK_ROOT / 'asap7/models/ngspice/7nm_TT.pm'}
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0 vt_sigma=0.01
"""

SUPPLIES = {"vdd": "vdd", "vss": "0", "vreg": "vreg"}


def check(cell):
    text = (ROOT / f"cells/{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"cells/{cell}.sp has no .subckt {cell}")
    ports = (match.group(1) + match.group(2).replace("\n+", " ")).split()
    used = sorted(set(re.findall(r"^x\S*\s.*?\s(\S+_ASAP7_75t_R)\s*$", text, re.MULTILINE)))
    nodes = [SUPPLIES.get(port, f"n_{port}") for port in ports]
    lines = [f"* {cell} on its own", HEADER, OPTIONS, text, kit_cells(used), "Vdd vdd 0 0.7", "Vreg vreg 0 0.5"]
    lines += [f"R{port} n_{port} 0 1meg" for port in ports if port not in SUPPLIES]
    lines += [f"xcell {' '.join(nodes)} {cell}", ".control", "set num_threads=1", "tran 1p 20p uic", "print v(vdd)[0]", ".endc", ".end"]
    run("\n".join(lines), ROOT / "build/check_cells", cell, minutes=5)


def main():
    config = tomllib.loads((ROOT / "signoff/capvane.toml").read_text())
    failed = 0
    for cell in config["library"]["cells"]:
        try:
            check(cell)
            print(f"{cell}: ok")
        except (SimulationError, OSError) as error:
            print(f"{cell}: {error}")
            failed += 1
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
