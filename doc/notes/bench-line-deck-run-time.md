# Benches: run time of the spacing, regulator and line benches

The spacing, regulator and line benches spend nearly all their CPU time in transients of the line at 4 GHz,
so we looked at where a line run's time goes before cutting anything. With `rusage all` added to a spacing
run of seed 1103 at tt (band 1, 2.5 ps step limit), ngspice took 657 time points and 2,498 Newton
iterations. 527 of the points sit at the step limit, and 186 come before the line's gate opens, but those
converge in few iterations. The switching line sets the cost, and a shorter hold saves little.

## Line bench

Every point now runs at 80 steps a cycle (3.125 ps) and is released after one period instead of two. In
single runs at tt, 80 steps a cycle took 13 to 15% fewer Newton iterations, moved the delay of band 3 at
`vlo` by -0.20 ps and of band 0 at `vhi` by +0.25 ps, and moved the line current by 0.1%.

We first tried 8 cycles a point with 2 edges left out instead of 10 cycles and 4. At tt every delay moved by
0.03 ps at most and the bench took 215.5 s instead of 372.8 s. At ss_hot, though, band 3 at `vlo` is still
settling: its delays were 596.7, 580.6, 563.3, 558.6 and 559.2 ps, so the longest delay read 560.35 ps
against 556.2 ps in the CI run, and the lines of band 3 at higher levels still crept up by 0.1 ps an edge.
Leaving out fewer edges would have read those lines before they settle, so the cycles and edges stay.

| figure | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| shortest delay, delay floor (ps) | 175.83 | 176.08 | 233.67 | 138.43 |
| longest delay (ps) | 472.69 | 472.48 | 556.50 | 352.40 |
| least band overlap (%) | 75.35 | 75.31 | 62.01 | 78.90 |
| lost points | 0 | 0 | 0 | 0 |
| largest move of a point's delay (ps) | | 0.27 | | |
| largest move of K | | -5.2 of 1377.5 ps/V (band 3 at `vlo`) | | |
| `cpu_s` | 372.8 | 232.2 | 201.1 | 300.7 |

The CI run of 865daf4 gave 233.4, 556.2 and 62.0 at ss_hot and 139.0, 352.3 and 79.7 at ff_cold. At
ff_cold one run of twenty, band 0 at `vhi`, collapsed at the clock driver 2.48 ns into the run and was
repeated at 1 ps, which took most of that corner's extra time. Its delay of 138.43 ps lies 0.57 ps below
the CI run's 2.5 ps value, which is how far the step moves the fastest line there, and the overlap fell
with it. The delay floor keeps 13 ps of margin.

## Regulator bench

The line runs take about nine tenths of the regulator bench. They now run at 80 steps a cycle (3.125 ps)
and are released after one period. In single runs at tt, 80 steps a cycle took 13 to 15% fewer Newton
iterations, moved the delay of band 3 at `vlo` by -0.20 ps and of band 0 at `vhi` by +0.25 ps, and moved the
line current by 0.1%. K comes from delay differences of about 18 ps over 20 mV, so a shift that changes
this little between neighbouring levels leaves it within a few tenths of a percent.

We kept all twelve cases and all twenty line runs. At tt the largest beta is at band 1 at `vlo` (beta at
`vlo` lies within 6% in every band), the narrowest bandwidth at band 0 at `vlo` and the least phase margin at
band 3 at `vmid`. At ss_hot the largest beta moves to band 1 at `vmid` and the least phase margin to band 0
at `vhi`, so no band and no level is clear of an extreme. Without the run at `vhi - STEP`, K at
`vhi` from the other four levels came out 16 to 28% high, and the bound that a convex curve gives (the
secant from `vmid`) lies above the largest beta in band 1. Fewer cycles do not help either, because band 3
at `vlo` gets only one delay more than the five that `linechar.delays` needs at tt.

| figure | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| `bandwidth_ratio` | 11.205 | 11.21 | 3.695 | 39.384 |
| narrowest bandwidth at | band 0, `vlo` | band 0, `vlo` | band 0, `vlo` | band 0, `vlo` |
| largest beta at | band 1, `vlo` | band 1, `vlo` | band 1, `vmid` | band 0, `vlo` |
| `phase_margin_deg` | 68.65 | 68.65 | 97.83 | 52.07 |
| least phase margin at | band 3, `vmid` | band 3, `vmid` | band 0, `vhi` | band 3, `vmid` |
| largest move of K | | -12.4 of 1655.5 ps/V (band 3 at `vlo`) | | |
| largest move of a bandwidth, a phase margin | | 0.4 MHz, 0.01 degrees | | |
| `cpu_s` | 277.5 | 262.4 | 226.3 | 257.0 |

The CI run of 865daf4 gave 3.70 and 97.8 degrees at ss_hot and 39.5 and 52.1 degrees at ff_cold. No line
run collapsed at any of the three corners.

The AC sweep stays at 40 points a decade. At 20 a decade the bandwidth moved by 0.15% at most and the phase
margin by 0.03 degrees, but an AC deck's time is its operating point (2.3 s at 40 a decade, 2.5 s at 20 in
one run of band 1 at `vlo`).

## Spacing bench

Every spacing run and every line run of its operating point now runs at 80 steps a cycle (3.125 ps), which
took 15% fewer Newton iterations in the run of seed 1103. With this and the changes below, against the bench
before them, every seed at tt, ss_hot and ff_cold took the same runs and bands and kept its worst interval.
Its spacings at lock moved by 0.10 ps at most at tt, 0.05 ps at ss_hot and 0.21 ps at ff_cold, and its
error by 0.09, 0.04 and 0.17 ps (seeds 1108, 1103 and 1109). The fast lines of ff_cold feel the step most,
as in the line bench. In single runs of seeds 1101, 1103 and 1117 at tt, 70 steps a cycle took 23% fewer
iterations but moved an interval at lock by up to 0.14 ps, so the bench stops at 80. No run collapsed at
ff_cold, where 4 ps had collapsed every run.

The deck's clock now starts 40 ps after the start and the line's enable 35 ps after it, just past the
clamped start's 30 ps listing run, so the gate opens at the second rising clock edge, 85 ps earlier. In the
run of seed 1103 this cut the iterations by 4%, and the spacings moved by 0.002 ps. The run still stops 4.25
periods after the gate opens. At ss_hot the d8 edge of seed 1107 in band 0 at `vhi`, 92 ps longer than a
period, comes 23 ps before the stop, so the tail cannot be shortened.

Phase edges are now counted from the gate's opening rather than from the release. At ss_hot ph0 crosses
`vdd/2` about 36 ps after the start as it leaves its clamped level, which with the release at 35 ps made
that rise the line's first edge in 8 of 31 runs. Those runs measured the first cycle after the gate opened,
and the nominal error came out 0.90 ps instead of 0.46 ps. The old release at one period had hidden it.

The operating point used to run the chosen band at both window ends. The lock lies between `vmid` and the
end on the side of one period, and both `measure.interpolate_crossing` and the curve that places the other
bands' targets use only that pair, so the other end runs only where the first one loses edges. The line runs
of the operating point are released after one period.

A seed whose first run misses lock by more than 1 ps still gets a second run. Over the seeds at tt that had
two runs, moving a single run onto lock along the nominal sensitivity was off by about 0.07 ps for every ps
of miss (0.20 ps at 2.95 ps), and a sensitivity scaled by the seed's own spacings did only 30% better. A
wider tolerance would have weakened the figure.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| `error_ps` | 6.983 | 6.997 | 5.247 (14 seeds) | 5.218 (14 seeds) | 8.873 | 8.798 |
| worst seed and interval | 1103, 3 | 1103, 3 | 1105, 6 | 1105, 6 | 1103, 3 | 1103, 3 |
| `sigma_ps` | 2.250 | 2.242 | 1.939 | 1.937 | 2.780 | 2.760 |
| `seeds_unlocked` | 0 | 0 | 6 | 6 | 0 | 0 |
| `nominal_error_ps` | 0.469 | 0.454 | 0.460 | 0.476 | 0.602 | 0.722 |
| largest move of a seed's spacing (ps) | | 0.10 | | 0.05 | | 0.21 |
| runs (per seed) | 35 (1.65) | 35 (1.65) | 32 (1.50) | 32 (1.50) | 36 (1.70) | 36 (1.70) |
| `cpu_s` | 502.2 | 444.4 | 495.9 | 356.0 | 613.5 | 408.0 |

The ff_cold run after the changes counted edges from the release, before phase edges were counted from the
gate's opening. None of its runs, and none at tt, has a ph0 edge between the two, so its figures stand.

## How the figures were made

All bench figures come from `signoff sim` of the schematic, one bench and one corner at a time with
`CAPVANE_JOBS=2`, on the shared 8-core machine with a load average of 6 to 9. CPU times under that load
move by 10 to 20% from run to run, so the iteration counts above are the firmer measure of a change. The
single runs were the bench's own decks from those runs, rerun with one constant changed.
