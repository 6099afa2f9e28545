#!/usr/bin/env python3
"""Lock transient at tt and 4 GHz from a loop bench run folder, written to doc/lock_tt_4g.png (generated)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "benches"))
from spicerun import read_table  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_lock.py RUN_FOLDER (a loop bench folder holding delays.txt and loop.txt)")
    folder = pathlib.Path(sys.argv[1])
    delays = np.loadtxt(folder / "delays.txt")
    table = read_table(folder / "loop.txt")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=False)
    top.plot(np.arange(delays.size), delays - 250, marker=".")
    top.axhspan(-5, 5, color="0.9")
    top.set_ylabel("line delay - T (ps)")
    top.set_xlabel("input cycle after release")
    top.set_title("Lock at tt, 4 GHz, schematic, loop bench")
    bottom.plot(table["time"] * 1e9, table["v(xdut.vctrl)"], label="vctrl")
    bottom.plot(table["time"] * 1e9, table["v(xdut.vreg)"], label="vreg")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_tt_4g.png")


if __name__ == "__main__":
    main()
