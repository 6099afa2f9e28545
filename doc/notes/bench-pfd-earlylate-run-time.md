# Benches: PFD and early/late run time

Both benches first look for the restorer swing at the corner's lock point, which is `vreg` where the line
through the regulator delays one input period, and then run their own decks at that swing. The early/late
bench also carries the planted fault `flop_route_d8_long`, which reruns it at every corner. In the CI run of
865daf4 the three took 418 s (early/late), 500 s (its fault) and 386 s (PFD) of ngspice CPU, where the
architecture gives 850 s to these two and four other benches together.

We first ran both benches at tt on 078af6e (one `signoff sim` each). The early/late bench took 104 s, of which
54 s went to the lock-point search (five line runs of about 10 s) and the rest to twelve flop runs of 4 s. The
PFD bench took 117 s, of which 55 s went to the same search, 31 s to three runs at fixed error and 32 s to the
sweep.

## What changed

The lock-point search picks the band with band 1 first and runs only the neighbour that band 1 points to,
so tt and ss_hot need two band runs instead of three. From `vmid` it then steps toward one period, assuming a
delay that falls by 2.1 of itself per volt, and goes 1.3 times as far so that it usually lands past the
period. A bracket wider than 20 mV is narrowed by a run 5 mV past its crossing, on the side of its far end.
Each line run is the bench's own short one: one period of hold after the clamped start, three cycles, and the
second edge's delay. The search now takes three line runs at tt, four at ss_hot and five at ff_cold, about 4
to 5 s each, against five runs of about 10 s before.

The second edge is not the settled delay. We ran the ss_hot step point (band 0, 0.3738 V) for eleven edges,
and the delay crept from 250.99 to 252.14 ps, most of it by the second edge (251.91 ps). The old mean of edges
2 to 6 was 0.08 ps short of settled there and the second edge is 0.23 ps short. At tt the second edge sits
0.09 ps above settled. In `vreg` that is within 0.5 mV of the settled lock point at ss_hot. A first version of
the search that averaged the first four edges (0.42 ps short) put `vreg` at 0.5266 V at ss_hot, and against the
0.5273 V of the kept one the PFD's overlap and the early/late offset moved by 0.001 ps.

The early/late flop runs three cycles instead of four. The flop decided the same way after every d0 edge,
and the skew and the widths of the third cycle agree with those of the fourth to 0.001 ps. Its threshold is
searched outwards from the run at equal sources, 0.5 ps first and four times further each step, and the
bracket is then halved until it is at most 0.1 ps wide, the same limit as before. Where d8 lags d0 by more than 0.5 ps at equal sources (the route fault), the search starts from a run
where they meet. Near the threshold that is five runs instead of twelve. The PFD's zero takes a secant through
the runs nearest it, and each extra run lands 0.25 ps past the estimate, so one or two runs straddle the zero
within 1 ps. The deck's step limit is 1 ps instead of 0.5 ps. At tt that moved the zero by 0.004 ps and the
threshold by less than 0.001 ps.

The PFD bench runs its three fixed-error runs for six cycles instead of nine. It skips two opened cycles
instead of one, because the second still overlaps 0.02 ps less than the settled ones at tt, and measures the
cycles after that, which agree to 0.0001 ps. The zero-error run keeps its 0.5 ps step because the overlap is a
row and ss_hot sits 0.29 ps from the limit. The runs at ±5 ps and the sweep take 1 ps (250 steps a cycle),
which moved their widths by 0.04 ps at most, the gain by 0.004 and the longer pulse's peak by 0.3% of the
supply at tt. The sweep keeps its 0.25 ps steps over ±3 ps and still finds no dead zone.

## Results

All figures are from the schematic, one `signoff sim` per bench and corner, with `CAPVANE_JOBS=1` on a machine
that ran about seven other ngspice processes throughout. "Before" is 078af6e and "after" is this change. The
same PFD deck took 7.1 s of CPU in one run and 13.1 s in another, so the CPU figures carry about ±30%.

| early/late | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| `vline_v` (V) | 0.5060 | 0.5061 | 0.5284 | 0.5273 | 0.5005 | 0.4986 |
| `threshold_ps` | 0.403 | 0.405 | 0.528 | 0.539 | 0.341 | 0.333 |
| `zero_ps` | 1.143 | 1.134 | 1.135 | 1.134 | 1.168 | 1.148 |
| `offset_ps` (limit 2) | 0.739 | 0.729 | 0.607 | 0.594 | 0.827 | 0.814 |
| `cpu_s` | 104.4 | 37.3 | 127.2 | 47.6 | 99.0 | 35.7 |

| PFD | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| `vline_v` (V) | 0.5060 | 0.5061 | 0.5284 | 0.5273 | 0.5005 | 0.4986 |
| `overlap_ps` (limit 10) | 8.052 | 8.052 | 9.707 | 9.706 | 6.407 | 6.404 |
| `up_width_ps_0` / `dn_width_ps_0` | 8.049 / 8.866 | 8.051 / 8.871 | 9.701 / 11.052 | 9.706 / 11.059 | 6.406 / 7.006 | 6.404 / 7.009 |
| `offset_ps` | -0.817 | -0.820 | -1.351 | -1.353 | -0.600 | -0.605 |
| `error_ps_p5`, UP / DN width | 5.034, 13.582 / 7.567 | 5.039, 13.598 / 7.582 | 5.044, 15.166 / 9.131 | 5.045, 15.186 / 9.123 | 5.023, 12.100 / 6.097 | 5.027, 12.114 / 6.104 |
| `error_ps_m5`, UP / DN width | -4.891, 6.743 / 14.508 | -4.897, 6.732 / 14.542 | -4.900, 7.627 / 16.587 | -4.901, 7.606 / 16.606 | -4.891, 5.518 / 12.828 | -4.897, 5.501 / 12.870 |
| `dead_zone_ps` (late / early fb) | 0.312 / 0.184 | 0.309 / 0.182 | 0.321 / 0.175 | 0.319 / 0.175 | 0.301 / 0.192 | 0.308 / 0.201 |
| `width_gain` | 1.381 | 1.385 | 1.508 | 1.514 | 1.334 | 1.336 |
| `longer_swing_p2` / `_m2` | 0.969 / 0.966 | 0.966 / 0.964 | 0.917 / 0.928 | 0.915 / 0.926 | 0.982 / 0.972 | 0.977 / 0.971 |
| `cpu_s` | 116.6 | 56.5 | 127.8 | 54.9 | 115.9 | 62.8 |

The swing moved at ss_hot and ff_cold because the old search interpolated across wide brackets, 78 mV of
`vctrl` at ss_hot and 118 mV at ff_cold, and the delay is curved over that much. It put `vctrl` about 2 mV high
at both. The new brackets are 7 and 14 mV wide. At ss_hot the settled lock point lies between the two. The long
run's settled delay (252.14 ps at 0.3738 V) and the local slope of about 390 ps/V put it near 0.3792 V of
`vctrl`, against 0.3801 V before and 0.3787 V after. The early/late threshold is the middle of a bracket
about 0.06 ps wide either way, so two searches can differ by a few hundredths of a picosecond (0.528 and
0.539 ps at ss_hot, from brackets of 0.497 to 0.560 ps and 0.507 to 0.571 ps). The offset moved by 0.013 ps at
most, about 1% of its margin, and the overlap by 0.003 ps.

The dead zone is the smallest swept error on each side, because every swept error gets its answer, so it
moves with the errors the sweep happens to measure.

With the patch of `flop_route_d8_long` in a scratch copy, the row fails at every corner: 7.18 ps at tt
(threshold -7.82 ps, zero -0.64 ps, 41.2 s), 11.21 ps at ss_hot (49.2 s) and 5.24 ps at ff_cold (48.9 s).
The three benches together took 434 s over the three corners in these runs: early/late 121 s, its fault
139 s and PFD 174 s.
