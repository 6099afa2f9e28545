# Early/late threshold sits about 2.8 ps from the PFD's zero

The early/late bench drives `d0` and `d8` from two `dll_tapbuf` restorers and loads them with the flop and the
PFD, as in the macro, with the pump's four switch gates on `up`, `upb`, `dn` and `dnb`. At 4 GHz the flop's
threshold is close to zero skew, but the PFD's zero (equal `up` and `dn` widths at VDD/2) lies about 3 ps
towards a late tap 8. The row's limit is 2 ps.

| corner | flop threshold (ps) | PFD's zero (ps) | offset (ps) |
|---|---|---|---|
| tt | +0.30 | +3.13 | 2.83 |
| ss_hot | +0.44 | +3.10 | 2.66 |
| ff_cold | +0.28 | +3.05 | 2.77 |

Skews are `d8` minus `d0`, so a positive skew means tap 8 late.

## Cause

The PFD's core is balanced. At tt and zero skew its set nodes `bu` and `bd` switch within 0.12 ps of each
other, and with the pump gates taken off the bench `up` and `dn` are 17.16 and 17.15 ps wide. The offset comes
from the output stages. `up` drives a 16-fin PMOS gate and `dn` a 12-fin NMOS gate, and both gates are largest
while their switch is on. So `up` rises 5.4 ps later than unloaded and falls 2.3 ps later, which narrows it by
3.1 ps. `dn` is delayed by about 2.8 ps on both edges and keeps its width.

Which signals define the zero matters here. The pump's filter switches take `upb` and `dn`, and `upb` is
widened by its own load instead. Judged by `upb` low against `dn` high, the zero at tt is about -1.8 ps (three
extra runs at -0.9, -1.9 and -2.9 ps). The closed loop at tt and 4 GHz settles with `d8` 2.4 ps ahead of the
next `d0` (loop bench runs of the last sign-off, -1.9 ps at ss_hot and -2.1 ps at ff_cold). So the flop's
threshold is more than 2 ps from the lock point whichever way it is judged.

## What the cells would need

The flop is not the problem. Its threshold stays within 0.44 ps of zero skew at all three corners, and skewing
its input pair to follow the PFD would only move it to wherever the pump's loads put the lock point. The PFD's
output stages must give `up`, `upb`, `dn` and `dnb` edges that cross VDD/2 at the same times under the pump's
real gates. Either each output is sized for its own gate load, which is largest while its switch is on, or a
buffer with matched edges is placed between the PFD and each pump switch. The check is this bench with the
pump gates in place.

## After the PFD's shorter reset loop

The PFD's output stages were rebuilt with the shorter reset loop (note "dll_pfd reset overlap above the
limit"), with light inverters for the loop and larger slvt outputs. On the same bench the zero moved to about
+1.1 ps and the row is met at every corner (`signoff sim ... earlylate`, one run a corner).

| corner | flop threshold (ps) | PFD's zero (ps) | offset (ps) |
|---|---|---|---|
| tt | +0.30 | +1.14 | 0.84 |
| ss_hot | +0.44 | +1.13 | 0.70 |
| ff_cold | +0.28 | +1.17 | 0.89 |

## Own routes to the flop, and the restorers at the lock point's swing

The flop no longer hangs on `d0` and `d8` themselves. Each detector restorer now reaches it over a wire of its
own (`dll_flop_routes` in `dll_line.sp`, 248 ohm and 1 fF a route), so the flop reads `e0` and `e8` behind
their own resistance, while the PFD still reads `d0` and `d8`. Both benches also stopped holding the restorers'
inputs at a fixed swing (0.5 V in the PFD bench, 0.7 VDD here). They now take `vreg` where the line through the
regulator delays one 4 GHz period, from short line runs and an operating point of the bias and regulator at
that `vctrl`.

| corner | lock band, vctrl (V) | swing (V) | flop threshold (ps) | PFD's zero (ps) | offset (ps) | PFD overlap (ps) |
|---|---|---|---|---|---|---|
| tt | 1, 0.338 | 0.506 | +0.40 | +1.14 | 0.74 | 8.05 |
| ss_hot | 0, 0.380 | 0.528 | +0.53 | +1.14 | 0.61 | 9.71 |
| ff_cold | 3, 0.324 | 0.501 | +0.34 | +1.17 | 0.83 | 6.41 |

These are schematic figures from `signoff sim ... earlylate` and `... pfd`, one run a corner. The same runs
before the change (d79f50f) gave offsets of 0.84, 0.70 and 0.89 ps and overlaps of 8.08, 9.74 and 6.42 ps. The lock-point search costs about 55 s of CPU in each bench at each corner, so the
benches now take about 100 to 120 s of CPU a corner instead of 46 to 66 s.

A route four times longer on tap 8 only (the planted fault `flop_route_d8_long`) first ended the bench with
"the flop reads late at -16.00 ps and late at 16.00 ps". The heavier route slows the tap 8 restorer itself by
about 14 ps, so equal source edges no longer give equal `d0` and `d8`, and the bisection's ±16 ps at the
sources missed the threshold. The bisection is now centred on the source skew at which `d8` meets `d0`, found
by one run at zero source skew. With the patch in a scratch copy the row then reads a threshold of -7.80 ps
against a zero of -0.64 ps at tt, an offset of 7.17 ps, and 5.19 ps at ff_cold (limit 2 ps). It was not run
at ss_hot.

In the CI run of 9e066f5 the fault stopped the bench at ss_hot, where `d8` lagged `d0` by 19.7 ps at equal
sources and the bench refused any lag above 16 ps, so the row gave no figure there and the fault counted as not
caught. The bench now accepts a lag of up to a quarter period, beyond which the flop and the PFD would pair
edges of different cycles. With the patch in a scratch copy it then reads 11.21 ps at ss_hot (`signoff sim`,
threshold -12.62 ps against a zero of -1.41 ps).
