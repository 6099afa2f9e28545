# Benches: run time of the false-lock, PFD, early/late, pump, pairing and window benches

These six benches and the two planted faults aimed at them (`pump_source_without_replica` reruns the pump
bench and `flop_route_d8_long` the early/late bench at every corner) printed 831 s and 881 s of CPU over three
corners in the CI runs of c20d062 and f35fc88, where the architecture allows them 600 s. This note covers
what we measured, what we cut and what is left.

## Where the CPU went

We ran each bench at tt with `signoff sim` on main's 2467b57, `CAPVANE_JOBS=1`, with every ngspice process
timed on its own. The PFD and early/late benches each spend about a third of their CPU on the lock search,
the line runs that find `vreg` where the line through the regulator delays one period, and the early/late
fault repeats that search at every corner. A line run costs about 9 ms a timepoint against 2 ms for the PFD
and early/late decks, and every one of these decks runs at its step limit for nearly its whole length, so
the CPU follows the simulated time over the step limit. The pairing bench is two macro runs, the false-lock
bench 32 short detector runs a corner, and the window bench is mostly its kick transient.

## What changed

Lock search (PFD and early/late benches):

- A neighbouring band is run at `vmid` only where it could lie nearer the period than the band already run,
  at the least delay ratio of adjacent bands (1.1 for band 1 over band 0, 1.05 above). The search's own band
  runs gave 1.19 (tt) and 1.22 (ss_hot) for band 1 over band 0, and 1.097 and 1.121 for bands 2 and 3 over
  the band below at ff_cold. At tt band 1 delays 255 ps at `vmid`, so band 0 is no longer run.
- Where band 0 lies nearer than band 1 at every ratio from 1.1 to 1.3 (band 1 delays 346 ps at ss_hot),
  band 0 is not run at `vmid` but aimed at its predicted lock point, because a `vmid` run there lies 65 mV
  from the lock point and cannot end the bracket.
- `vctrl` is interpolated on the log of the delay, and the bracket may be 35 mV wide instead of 20 mV. Over
  30 mV of band 3 at ff_cold the log lands 0.18 mV of `vctrl` from the crossing of a 15 mV bracket, where a
  straight line on the delay lands 0.36 mV off.
- Line runs take the line bench's 80 steps of the 4 GHz cycle (3.125 ps) instead of 2.5 ps.

The search now takes two line runs at tt, three at ss_hot and four at ff_cold, against three, four and five.

PFD bench: the enable rises before the first tap edge and `refen` while ref is high in the first cycle, so
the PFD opens on the second edge instead of the third. Each of the four runs is one period shorter, and the
same two opened cycles are skipped. Every figure read the same at tt and ss_hot, except the width gain at tt
(1.384 to 1.385).

False-lock bench: the 50% case is bisected as before, and the 40%, 60% and 3 GHz cases search outwards from
its last interval on the same points, one interval and then twice as far each step, and then halve. A
monotonic detector gives exactly the bisection's interval, and the checks at 0.55, 1.0 and 1.95 T still run
for every case. Where the first case's threshold falls outside the search limits the others bisect as well.
At tt that is 25 runs instead of 32, and every threshold read the same at all three corners.

Pairing bench: the macro is cut (`macrocut`) without the divider, the early/late flop, the window
comparators, the interpolator and the output buffer, whose input loads stay. The false-lock detector stays,
because it holds `fu` low. The runs take 3.125 ps instead of 2.5 ps.

Window bench: the kick run takes a 40 ps step limit instead of 20 ps. A 0.2 ns limit had collapsed the step at
the `vlo` trip (note "Window bench: time step collapse at the comparator trip"). At 40 ps it runs through at
tt, ss_hot and ff_cold, and the kicks moved by 0.01 µV at most.

## Tried and dropped

- The early/late flop in two cycles, read after the first and second `d0` edges. At tt the second cycle
  agreed with the third to 0.003 ps, but at ff_cold, 0.02 ps from the threshold, the flop decided after the
  first edge the other way from after the second, and the bench stopped. It stays at three cycles.
- The PFD's fixed-error runs cut to exactly two measured cycles. At ss_hot the restorers lag their sources by
  53 ps, so only two windows fit in the present run and one fitted in the shorter one.
- A pairing hold of one period instead of two saved 0.4 s of 27 s and moved the fast start by 0.001 T.

## Results

All figures are from the schematic. Each pair of columns comes from two `signoff sim` runs started side by
side on the same machine, before on main's 2467b57 and after on this branch (65c07ef for the PFD and
early/late benches and the faults, 5e3dc55 for the others, whose code did not change after it), with
`CAPVANE_JOBS=1` on a machine that ran five other bench sessions, at a load average of 7 to 8.6. CPU is
ngspice user plus system time of every run of the part, with the line runs in brackets.

| CPU by part (s) | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| PFD lock search | 20.0 (3) | 10.5 (2) | 22.8 (4) | 16.6 (3) |
| PFD zero-error run | 7.8 | 8.0 | 7.9 | 6.6 |
| PFD runs at ±5 ps | 9.5 | 8.5 | 11.6 | 9.4 |
| PFD sweep | 17.7 | 18.1 | 18.7 | 23.1 |
| early/late lock search | 20.9 (3) | 11.3 (2) | 22.7 (4) | 15.5 (3) |
| early/late flop runs | 14.7 | 15.4 | 13.4 | 13.2 |
| false-lock checks (12 runs) | 9.1 | 9.1 | 9.7 | 9.4 |
| false-lock search | 15.0 (20 runs) | 9.4 (13) | 16.0 (20) | 12.0 (15) |
| pairing restart runs | 32.9 | 26.2 | 30.8 | 22.6 |
| window DC sweep | 2.5 | 3.6 | 2.4 | 2.4 |
| window kick run | 7.9 | 4.2 | 7.2 | 3.5 |
| pump | 4.3 | 4.6 | 4.2 | 4.3 |

The PFD sweep and the window's DC sweep did not change, so their spread (16.4 to 23.1 s for the sweep) shows
the machine's load.

| `cpu_s` as printed (s) | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| PFD | 55.3 | 45.3 | 61.4 | 56.1 |
| early/late | 35.9 | 27.0 | 36.4 | 29.0 |
| false-lock | 24.9 | 19.1 | 26.4 | 22.0 |
| pairing | 33.4 | 26.7 | 31.3 | 23.2 |
| window | 10.5 | 7.9 | 9.6 | 6.0 |
| pump | 4.6 | 4.9 | 4.4 | 4.6 |
| `flop_route_d8_long` (early/late) | 49.0 | 33.9 | | 39.3 |
| `pump_source_without_replica` (pump) | 5.3 | 6.0 | | 4.0 |

The figures of the rows and those beside them:

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| PFD `vline_v` (V) | 0.5094 | 0.5097 | 0.5291 | 0.5294 |
| `pfd.overlap_ps` (at most 10) | 8.055 | 8.055 | 9.720 | 9.720 |
| PFD `offset_ps` | -0.831 | -0.831 | -1.357 | -1.356 |
| PFD UP / DN width at +5 ps | 13.598 / 7.601 | 13.596 / 7.601 | 15.188 / 9.160 | 15.189 / 9.161 |
| PFD UP / DN width at -5 ps | 6.749 / 14.552 | 6.747 / 14.551 | 7.619 / 16.610 | 7.618 / 16.611 |
| PFD dead zone, late / early fb (ps) | 0.300 / 0.199 | 0.300 / 0.200 | 0.309 / 0.189 | 0.309 / 0.189 |
| PFD `width_gain` | 1.384 | 1.385 | 1.515 | 1.515 |
| early/late `threshold_ps` / `zero_ps` | 0.331 / 1.132 | 0.332 / 1.131 | 0.403 / 1.124 | 0.404 / 1.123 |
| `earlylate.offset_ps` (at most 2) | 0.800 | 0.800 | 0.720 | 0.719 |
| `falselock.threshold_periods`, 40 / 50 / 60% | 1.3809 | 1.3809 | 1.3887 | 1.3887 |
| false-lock threshold at 3 GHz (T) | 1.3691 | 1.3691 | 1.3730 | 1.3730 |
| pairing start ratios, fast / slow (T) | 0.619 / 1.367 | 0.621 / 1.368 | 0.823 / 1.396 | 0.825 / 1.397 |
| pairing `vctrl` moves, fast / slow (mV) | -197.76 / 29.50 | -196.77 / 29.58 | -60.15 / 45.12 | -59.99 / 45.17 |
| `pairing.wrong_direction` | 0 | 0 | 0 | 0 |
| `window.offset_mv` (worst) | 0.050 | 0.050 | 0.251 | 0.251 |
| window `kick_uv` | 0.66 | 0.65 | 0.70 | 0.70 |
| `pump.mismatch_pct` | 0.140 | 0.140 | 0.585 | 0.585 |

The lock point moved by 0.3 mV of `vreg` at both corners, within the 0.5 mV that the note "Benches: PFD and
early/late run time" gives the second-edge delay, and it moved the PFD widths by 0.002 ps and the early/late
offset by 0.001 ps. The pairing starts moved by 0.002 T and the filter's moves by 0.5% at most, most of it
from the step limit.

At ff_cold after the change (65c07ef, load average about 2.5) the PFD overlap read 6.407 ps (6.406 ps on
main, from a run of 2467b57 earlier the same day) with `vline_v` 0.5037 V (0.5034), the early/late offset
0.879 ps (0.880), the false-lock threshold 1.3691 T, the pairing 0 wrong directions and the window offset
0.048 mV. No run of either version collapsed.

## Faults

Each fault was applied to a copy of the branch at 65c07ef and run with `signoff sim`:

| fault | tt | ss_hot | ff_cold |
|---|---|---|---|
| `pump_source_without_replica`, `pump.mismatch_pct` (at most 10) | 15.055 % | 15.039 % | 15.108 % |
| `flop_route_d8_long`, `earlylate.offset_ps` (at most 2) | 6.382 ps | 9.379 ps | 4.896 ps |

On main the same patches gave 15.055% and 6.381 ps at tt.

## What is left

Over the three corners, with both faults, the benches printed about 550 s after the change on this loaded
machine (ff_cold at a lighter load) against about 660 s before, where ff_cold before is taken from the PFD and
early/late runs of main and the ss_hot figures of the others. That is a sixth less, and scaled to the CI
runs' 831 to 881 s it is about 700 to 730 s, still above 600 s. The lock search (two to four line runs for each of the PFD bench, the early/late bench
and its fault) remains the largest part, at about a third, and the PFD sweep and the pairing bench's two
macro runs come next.
