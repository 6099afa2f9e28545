#!/usr/bin/env python3
"""Tuning curves at tt from the line bench, written to doc/tuning_tt.png (generated; rerun with make plots)."""

import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    # An existing run's command.log may be given; otherwise the line bench is run at tt.
    if len(sys.argv) > 1:
        text = pathlib.Path(sys.argv[1]).read_text()
    else:
        result = subprocess.run(["signoff", "sim", "signoff/capvane.toml", "line", "--corner", "tt"],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            sys.exit("line bench failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        text = result.stdout
    points = re.findall(r"delay_ps_b(\d)_v(\d+)\s*=\s*([-+0-9.eE]+)", text)
    if not points:
        sys.exit("the line bench printed no delays")

    curves = {}
    for band, millivolts, delay in points:
        curves.setdefault(int(band), []).append((int(millivolts) / 1000, float(delay)))
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band, curve in sorted(curves.items()):
        curve.sort()
        axes.plot([v for v, _ in curve], [d for _, d in curve], marker="o", label=f"band {band}")
    axes.axhspan(250, 333, color="0.9", label="3 to 4 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("line delay (ps)")
    axes.set_title("Line delay at tt, schematic, line bench")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_tt.png")


if __name__ == "__main__":
    main()
