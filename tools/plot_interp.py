#!/usr/bin/env python3
"""Generates doc/interp.png, interpolator delay against code at tt, from the interpolator bench's printed figures."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/capvane.sim.interp/spec/interp/tt/command.log"
FREQUENCIES = {"3g": 3e9, "4g": 4e9}


def delays(text, label):
    """Delays of codes 0 to 63 in ps, unwrapped so that they rise with the code."""
    found = {int(code): float(value)
             for code, value in re.findall(rf"^delay_{label}_ps_c(\d+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)}
    if sorted(found) != list(range(64)):
        sys.exit(f"the run printed {len(found)} of the 64 delays at {label}")
    period = 1e12 / FREQUENCIES[label]
    values = np.array([found[code] for code in range(64)])
    steps = np.mod(np.diff(values) + period / 2, period) - period / 2
    return values[0] + np.concatenate([[0.0], np.cumsum(steps)]), period


def main():
    # The bench's command.log at tt, or another run's printed figures given as the argument
    source = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    if not source.is_file():
        sys.exit(f"{source} is missing; run 'signoff sim signoff/capvane.toml interp --corner tt' first")
    text = source.read_text()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)
    codes = np.arange(64)
    for label in FREQUENCIES:
        values, period = delays(text, label)
        lsb = period / 64
        relative = values - values[0]
        top.plot(codes, relative, marker=".", markersize=3, label=f"{label[0]} GHz")
        dnl = np.diff(np.concatenate([values, [values[0] + period]])) / lsb - 1
        bottom.step(np.arange(1, 65), dnl, where="mid", label=f"{label[0]} GHz")
    top.set_ylabel("delay from code 0 (ps)")
    top.set_title("Interpolator at tt, schematic, interpolator bench")
    top.legend(fontsize=7)
    bottom.axhspan(-0.5, 0.5, color="0.9")
    bottom.set_ylabel("DNL of step into code (LSB)")
    bottom.set_xlabel("code (64 is the wrap to 0)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/interp.png")


if __name__ == "__main__":
    main()
