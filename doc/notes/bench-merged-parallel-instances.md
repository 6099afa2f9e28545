# Benches: parallel one-fin instances merged in runs without mismatch

The mismatch cells draw every matched device as repeated one-fin instances, so that the spacing and regulator
offset benches can give each its own threshold offset. Without offsets those instances are exactly one device
of their summed fins, and each instance still costs the solver a device evaluation and its internal nodes.
The macro went from 1,176 to 1,655 transistors with them, and the CI run of 668552e took 66 minutes for its
spec section.

Every bench run without mismatch now includes copies of the cell netlist, `dll_line.sp` and `capvane.sp` in
which each subcircuit's parallel transistors of one model, length and terminal set (drain and source in either
order) are one device with the fins added (`spicerun.merged_parallel`, copies under `nominal/` in the run
folder). The stage goes from 40 to 30 devices, the restorer from 16 to 9, the regulator from 46 to 23 and the
macro's phase pins from 216 devices in `capvane.sp` to 108. The spacing and regulator offset benches flatten
the netlists as written, so every instance keeps its own offset there.

| run (schematic, tt) | as written | merged |
|---|---|---|
| PFD lock-search line run, tap 0 and tap 8 edges | 509.570, 759.839 / 762.389 ps | 509.570, 759.839 / 762.389 ps |
| same run, CPU | 10.3 s | 6.9 s |
| line bench, `cpu_s` | 477.5 (CI run of 668552e) | 383.4 (`signoff sim` on main after 95de21c) |
| loop bench 4 / 3 GHz, `cpu_s` | 175.5 / 246.5 | 142.9 / 167.8 |
| loop bench static error 4 / 3 GHz | 0.215 / 0.909 ps | 0.215 / 0.909 ps |

The line bench's figures moved by at most 0.33 ps (band 3 at 262 mV), in the two of its runs that collapsed
and ran again at 1 ps with the merged netlist and not with the written one. The other rows read the same to
0.05 ps.
