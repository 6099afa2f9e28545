# capvane: phase buffers under mismatch

Each phase pin was driven by one kit `BUFx2_ASAP7_75t_R` on its restored tap. The kit cell is a single
instance, so each of its six devices (a 2-fin inverter driving two 3-fin inverters in parallel) carries one
threshold offset, and 10 mV on its first NMOS moved ph6 by 0.55 ps at tt. Each pin now has the kit cell's
devices and fins built from one-fin instances (`Nph{k}an*`, `Nph{k}ap*`, `Nph{k}bn*`, `Nph{k}bp*`), 2 + 2 fins
in the input inverter and 6 + 6 in the output, all rvt at l=20n as in the kit. A bare transistor has none of
the kit cell's extracted parasitics, so three capacitors stand in for them on every pin (`Cpr{k}` on the
restored tap, `Cpph{k}b` on the inner node and `Cpph{k}` on the pin). They were fitted at tt with an ideal
12 ps input ramp and 2 fF on the pin, the bench's load:

| buffer | input charge (fF) | delay rise / fall (ps) | pin edge 20 to 80%, rise / fall (ps) |
|---|---|---|---|
| one kit BUFx2 (before) | 0.531 | 20.47 / 21.76 | 8.91 / 8.06 |
| two kit BUFx2 in parallel | 1.063 | 17.89 / 19.29 | 6.08 / 5.80 |
| one-fin build, no stand-ins | 0.217 | 15.10 / 15.82 | 7.31 / 6.33 |
| one-fin build with stand-ins (now) | 0.527 | 20.46 / 21.84 | 8.84 / 7.93 |

So the restored taps r0 to r8 carry the load they had, and the pins keep their edge rate. The stand-ins scale
with `wire_scale` like the other layout loads. Tap 8 keeps a full copy on r8 and ph8.

The pins went from 9 kit cells (54 transistors, and about 160 extraction resistors and capacitors each) to 144
transistors and 36 capacitors, which leaves the flattened macro with 1972 elements against 3014.

## Attempts

Each buffer's share was found as for the stage (note "dll_stage: edge devices under mismatch"): offsets on the
phase buffers only, seeds 1101 to 1110, nominal lock at tt, schematic. The spacing bench figures are
`signoff sim signoff/capvane.toml spacing --corner tt`, schematic, all 20 seeds locked, with the stage split
in every row but the first.

| design | buffer share of one interval (ps) | restorers `xb0` to `xb8` (ps) | spacing bench error / sigma (ps) | commit |
|---|---|---|---|---|
| one kit BUFx2 | 0.95 | 1.81 | 7.00 / 2.24 | bd3d212 |
| two kit BUFx2 in parallel | 0.69 | 1.82 | 5.16 / 2.19 | 4474283 |
| one-fin build, no stand-ins | 0.38 | 1.79 | not run | |
| one-fin build, 0.15 fF more on the inner node | 0.56 | | not run | |
| one-fin build with stand-ins | 0.53 | 1.81 | 6.15 / 2.18 | 53cd135 |

Two kit cells in parallel only halved the variance, put 0.53 fF more on every restored tap and sped up the pin
edge. The one-fin build without stand-ins looked best because it was a lighter and faster buffer, not because
of its averaging, so it is not a fair figure. With the kit's loads restored the build takes the buffers'
variance from 0.90 to 0.28 ps², with the taps loaded as before.

The worst seed moves between these rows (1103 before, 1107 after) and is set mostly by the restorers, so the
sigma is the figure to compare.

## Budget missed

The two buffers of an interval should add at most 0.35 ps and add 0.53 ps. The build divides the input
inverter's variance by two and the output's by three, and the rest is the buffer's own sensitivity, set by
its 20 ps delay from a rvt inverter with a fan-out of three. Repeating the build twice would take it to about
0.38 ps (not run), but doubles the load on the restored taps and adds another 144 transistors. A faster first
inverter, with more fins or a lower threshold flavour, is the cheaper way down, and can be sized once the new
tap restorers settle the edge on r0 to r8.
