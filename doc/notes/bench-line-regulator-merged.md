# Benches: the regulator's figures from the line bench's runs

The line bench and the regulator bench both ran the receiver, the line, the regulator and the bias on the
4 GHz clock in every band at five window levels, from the same `linechar` deck at 80 steps a cycle, released
one period in. The regulator's runs only added a 0 V ammeter between the regulator and the line, and ran 8
cycles instead of 10. At tt its run of band 3 at `vlo` gave tap 8 delays of 479.92, 480.81, 481.52, 481.60
and 481.67 ps, and the line bench's run of the same point gave the same five to 0.01 ps before running two
cycles more. Both benches therefore asked one physical question, and the line bench now answers both. Its
metered runs give the delay rows, the offset rows and, through `regulator.report()`, the regulator's K,
beta, load, bandwidth ratio and phase margin. The regulator rows read `line.bandwidth_ratio` and
`line.phase_margin_deg`, and the regulator bench is gone from the configuration. `tools/sweep.py` maps blocks to
benches by those figures, so `dll_ldo` keeps `regoffset` as its shortest bench and `dll_stage` keeps `model`.

## What each run measures now

| quantity | before | now |
|---|---|---|
| levels a band | line: `vlo`, halfway to `vmid`, `vmid`, halfway to `vhi`, `vhi`; regulator: `vlo`, `vlo` + 20 mV, `vmid`, `vhi` - 20 mV, `vhi` | `vlo`, `vlo` + 20 mV, `vmid`, `vhi` - 20 mV, `vhi` |
| line runs a corner | 22 + 20 | 22 |
| delay | mean after 4 edges of 10 cycles | the same |
| K for beta | polynomial through five delays after 2 edges of 8 cycles | polynomial through five delays after 4 edges of 10 cycles |
| drift test (at most 2%) | delays after 2 edges of 8 cycles | delays after 2 edges of 10 cycles |
| line load for the AC deck | mean current over cycles 2 to 8 | mean current over cycles 4 to 10 |
| regulator gain for the offset rows | secant over 62.5 mV at tt | secant over 20 mV |
| pump current for beta | DC pump deck (line) and AC deck's operating point (regulator) | AC deck's operating point under the line's load |
| filter capacitance | run twice | run once |

The delay rows read the ends of the window, which both level sets hold, so they did not move. The
regulator needs `vlo + 20 mV` and `vhi - 20 mV`, because without the run at `vhi - STEP` K at `vhi` came out 16
to 28% high, so the line bench moved to the regulator's levels rather than the other way round.

## Moves of the figures

The offset rows take the gain over the 20 mV next to the window end instead of over a quarter of the window.
It is the regulator's gain at the end itself, and the allowance now moves `vreg` by at least the 30 mV limit
(30.16 and 30.49 mV at tt, 30.24 and 30.20 mV at ff_cold) where the secant fell short of it (29.83 and 29.50
mV at tt, 29.74 and 29.92 mV at ff_cold). At ss_hot band 3 flattens towards `vlo`, so its gain there is
0.51 and the allowance 59.1 mV, which moves `vreg` by 36.3 mV. Averaging `vreg` over the settled cycles 4 to 10
instead of over the whole run moved that gain by 0.001. `line_delay_max_offset` at ff_cold, which misses its
limit, moved from 312.15 to 311.78 ps with its gain (0.8251 to 0.8178).

At ss_hot `bandwidth_ratio` fell from 2.369 to 2.266. The narrowest bandwidth is band 3 at `vlo`, and its line
current rises from 55 to 135 uA over the first four cycles after the release. The old window from cycle 2
took in part of that rise (122.1 uA), and the new one reads the running line (132.8 uA), so the load is
heavier and the bandwidth 226.8 MHz instead of 235.6 MHz. The loop's bandwidth moved from 99.4 to 100.1 MHz
(K of band 1 at `vmid` from 829.0 to 835.0 ps/V).

| figure (schematic) | tt before | tt after | other corner before | other corner after |
|---|---|---|---|---|
| `delay_min_ps`, `delay_floor_ps` | 172.83 | 172.83 | 138.03 (ff_cold) | 138.03 |
| `delay_max_ps` | 481.69 | 481.69 | 359.09 (ff_cold) | 359.09 |
| `band_overlap_pct` | 77.82 | 77.82 | 81.84 (ff_cold) | 81.84 |
| `delay_min_offset_ps` | 181.99 | 182.10 | 144.34 (ff_cold) | 144.45 |
| `delay_max_offset_ps` | 421.70 | 419.94 | 312.15 (ff_cold) | 311.78 |
| `bandwidth_ratio` | 24.362 | 24.373 | 2.369 (ss_hot) | 2.266 |
| `phase_margin_deg` | 63.44 | 63.44 | 89.39 (ss_hot) | 89.39 |

At ss_hot the line bench after the change gave 229.41, 573.11 and 65.81% for the shortest delay, the longest
delay and the overlap, 242.54 and 523.37 ps for the offset rows. At ff_cold the regulator gave 71.261 and
47.30 degrees (band 3 at `vmid`).

## The AC deck on the merged netlist

The AC deck now includes the merged netlist and solves with KLU (`.options klu` in `regulator.sp`). Each
deck of the runs below was run again with the written netlist and Sparse, the merged netlist and Sparse, and
the merged netlist and KLU, on exactly the same loads.

| corner, point | written, Sparse | merged, Sparse | merged, KLU |
|---|---|---|---|
| ss_hot, band 1 at `vhi` | 1312.26 MHz, 93.95 deg | 1312.26 MHz, garbled (reads 0.00 deg) | 1312.26 MHz, 93.95 deg |
| ss_hot, the other 11 | | same as written | within 0.2% and 0.04 deg of written |
| tt, all 12 | | same as written | within 0.03% and 0.01 deg of written |
| ff_cold, all 12 | | same as written | same as written |
| CPU a deck (typical) | 2 to 3 s | 2 to 3 s | 1 to 2 s |

The largest differences with KLU were band 3 at `vhi` at ss_hot (988.09 against 989.88 MHz, 104.32 against
104.28 degrees) and band 2 at `vmid` at tt (6126.13 against 6124.65 MHz), both in decks that took 8 to 9 s
instead of about 1.5 s. Neither is an extreme of its corner.

## Why the runs keep their length

Each line run costs about 1,000 time points and 3,800 Newton iterations over its 11 periods (band 3 at
`vlo` at tt, 10.7 s). The 0.6 ns before the first tap 0 edge take 21% of the iterations, so an earlier release
saves little. The cycles cannot be cut. At tt and ff_cold every point is within 0.05 ps of its end value by
its third edge, apart from band 3 at `vlo` at tt, which still creeps by 0.07 ps an edge. At ss_hot the slow
bands at `vlo` are still settling when the run ends. In runs of band 1 and band 3 at `vlo` at ss_hot stretched
to 15 cycles, the delays kept moving by 0.1 to 0.5 ps an edge after the tenth cycle and came to rest near
459.5 and 569.2 ps, against 458.0 and 573.1 ps read by the bench. `vreg` falls by about 6 mV after the release,
because the held line draws about 20 uA where the starting point assumed 3,300 ohm (119 uA) and the running
line draws 106 to 135 uA, and the regulator recovers at its own bandwidth there (about 250 MHz). Starting the
clock at 40 ps and releasing at 35 ps, as the spacing bench does, settled no faster. The longest delay at
ss_hot is therefore read about 4 ps high. It keeps 240 ps of margin, and the ff_cold figures, where the offset
row misses, are settled.

## Time step collapse

No line run collapsed at any corner, before or after the change, in 22 runs a corner and the 20 runs of the
regulator bench at tt and ss_hot. At ff_cold the starting operating point of band 0 at `vhi` failed and was
solved again with the 10 Gohm shunt, as was the AC deck's operating point of band 0 at `vhi`. The collapse
at the clock driver 2.48 ns into the run of band 0 at `vhi` at ff_cold came from the netlist before the
present restorers and stages, and it did not recur.

## Regulator offset bench

The offset bench was not changed. Its nominal lock comes from the spacing bench's own search, four line runs
of 7 cycles at tt (bands 1 and 2 at `vmid`, band 0 at `vmid`, one window end), which take most of its 36 s.
Its DC points take about 0.3 s each. A shorter search in this bench alone would no longer judge the point
that the spacing bench judges.

## CPU

| bench, `cpu_s` | tt | ss_hot | ff_cold |
|---|---|---|---|
| line before | 240.6 | | 270.2 |
| regulator before | 225.0 | 202.4 | |
| line with the regulator, after | 254.1 | 253.5 | 338.1 |
| regulator offset (unchanged) | 36.3 | 33.2 | |

At tt the two benches took 465.6 s and the merged one 254.1 s, of which the 12 AC decks take about 20 s. The
longest single ngspice run is one line run, about 11 s. The CI runs of c20d062 and f35fc88 printed 912 and
938 s for the line bench and 1,066 and 1,286 s for the regulator and its offset bench over three corners.

## How the figures were made

All figures are from the schematic, by `signoff sim` of one bench at one corner with `CAPVANE_JOBS=1`, on
the 8-core machine shared with five other benches' runs (load average 4.5 to 6.5). The "before" runs are of
main at 2467b57, the "after" runs of 18dd0d3 on this branch, all in one session. The regulator bench was not
run at ff_cold before the change. The solver comparison and the stretched runs were the benches' own decks,
run again by hand with one setting changed.
