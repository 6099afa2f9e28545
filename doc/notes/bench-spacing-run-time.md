# Benches: where the spacing bench spends its CPU

The spacing bench locks the nominal line and each of the 20 mismatch seeds by held-`vctrl` runs of the cut
macro, 35 line runs a corner (1.65 a seed at tt and at ss_hot), and nearly all of its CPU goes on those runs.
We timed each part of the bench from its run folders (the file times give each run's span) and each change on
the bench's own decks before cutting anything. The seeds' searches, bands, run counts and interpolation are
unchanged. What changed is how long each run is, where it starts from and how many devices it carries.

## Before

Spans of the parts of `signoff sim` at tt and ss_hot on 2467b57 (wall time of each ngspice run,
`CAPVANE_JOBS=1`):

| part | runs | tt (s) | ss_hot (s) |
|---|---|---|---|
| seeds' line runs, transient | 33 | 363.6 | 355.5 |
| seeds' listing runs (30 ps uic start of each transient) | 33 | 32.1 | 30.6 |
| seeds' regulator points | 52 / 55 | 7.0 | 9.5 |
| nominal line runs, unmerged netlist, with their listing runs | 2 | 22.0 | 22.9 |
| line deck runs for the band and the nominal `vctrl` | 4 | 33.9 | 34.3 |
| `cpu_s` as printed | | 457.5 | 452.2 |

A seed's run of 1.35 ns held the line for 290 ps, ran two settling cycles, the measured one and a tail of 1.25
periods. In the run of seed 1103 at tt (band 1, `vctrl` 0.3229 V) ngspice took 518 time points and 2,000
Newton iterations for 11.39 s. The held part alone took 124 points, 453 iterations and 2.56 s (22%), with
about as many iterations a point as the running line. The last 92 ps, after every edge the bench reads, took
35 points and 1.1 s.

The held part is also where the run drifts. The regulator's point carries the running line's load as a
resistor, and the held line draws less, so `vreg` creeps up by 3 mV (503.4 mV against 500.5 mV at the
running point) before the gate opens and then has to come back. In a 3.5 ns run of the same deck every
cycle from the third on gave the same spacings to 0.01 ps, while the second was still 0.39 ps off on the wrap.
That 0.39 ps did not shrink with a shorter hold (below), because it comes from the line's own first edges, so
the bench keeps its two settling cycles.

## What changed

| change | seed 1103's run at tt (s) | spacings moved |
|---|---|---|
| before, with its own listing run | 11.39 + 0.85 | |
| gate opened at 165 ps instead of 290 ps | 10.00 | below 1 fs |
| and the idle loads left out of the cut | 8.94 | below 1 fs |
| and started from the nominal's listing, no listing run | 8.64 | below 1 fs |
| the stop moved from 1,352 ps to 1,260 ps, in the old deck | 10.28 against 11.39 | none (the data up to the stop are the same) |

These were single runs of the bench's deck of that seed, each with one thing changed, run two at a time on the
shared machine (load average 4 to 7).

**Gate opening.** The deck's clock now begins with one 40 ps pulse at 40 ps, right after the 30 ps listing
run, and the regular clock starts at 165 ps. The enable rises at 35 ps, the pulse's falling edge takes it, and
the gate opens on the regular clock's first rising edge. The line sees no clock edge before it, and the
measured cycle is still the third after the opening.

**Idle loads.** The cut keeps every device of a removed block that touches one of its ports. Of the 182 kept
that way, 102 touch only rails, nets the deck holds (`vctrl`, the band pins, the enable and the tied-low
controls) and nets that nothing but such loads and wire capacitors touch (`up`, `dn`, `fu`, `iout`,
`fl_active`, `vc_low`, `vc_high`, `clk_out`, `clk_div`). Among them are the five 240-fin filter capacitor
devices on the held `vctrl`. They are now left out of the spacing deck (1,220 devices instead of 1,322). Every
load on a tap, a restorer output, `clk`, `d0`, `d8`, `nbias`, `icp`, `vpre`, `vlo` or `vhi` stays, and the
early/late flop stays whole. The regulator's point keeps all of the pump's loads, so the regulator offset
bench reads the same point as before.

**Listing run.** Every seed's run in the nominal band now takes its start clamps from the listing run of the
nominal's first run, through the new `listing` parameter of `spicerun.run`. The clamps of a 30 ps listing
are taken mid-swing, so the nominal's values differed from seed 1103's own by up to 0.28 V (on `f1b`,
`ip1b` and `r1`), and still the spacings moved by less than 1 fs. The seed's regulator point still sets its
own `.ic` cards, which override the listing's. Runs in another band run their own listing as before.

**Early stop.** A seed's run in the nominal band now stops 20 ps after the later of two edges of the
nominal's first run: the ph0 edge that closes its measured cycle, and the d8 edge that a line 20 ps longer
than a period would give. That is 1,118 ps at tt and 1,150 ps at ss_hot, against 1,228 ps. A run stopped
early that misses an edge is run again to the full stop, which none did at tt or ss_hot. Runs in other bands
keep the full stop, which holds the d8 edge of a line 92 ps longer than a period.

**Nominal runs.** The nominal's line runs and regulator points now use the flattened netlists with their
parallel instances merged, as every run without mismatch does. The known-answer runs and the regulator
offset bench keep the netlists as written.

## Figures

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| `error_ps` | 2.443 | 2.443 | 2.949 | 2.949 |
| worst seed, interval | 1118, 5 | 1118, 5 | 1114, 3 | 1114, 3 |
| `sigma_ps` | 0.928 | 0.928 | 1.236 | 1.237 |
| `seeds_unlocked` | 0 | 0 | 0 | 0 |
| `nominal_error_ps` | 0.072 | 0.072 | 0.103 | 0.102 |
| largest move of a seed's error (ps) | | 0.002 (1120) | | 0.009 (1120) |
| runs, runs a seed | 35, 1.65 | 35, 1.65 | 35, 1.65 | 35, 1.65 |
| `cpu_s` | 457.5 | 377.8 | 452.2 | 368.5 |
| `cpu_s`, second tt pair | 484.0 | 355.8 | | |

Every seed kept its band, its run count and its worst interval. Seed 1120 at ss_hot, which locks from one run
moved along the nominal sensitivity, moved most, because that sensitivity now comes from the merged nominal.

The spans after the change, in the same form as above:

| part | runs | tt (s) | ss_hot (s) |
|---|---|---|---|
| seeds' line runs, transient | 33 | 318.9 | 312.0 |
| seeds' listing runs | 0 | 0 | 0 |
| seeds' regulator points | 52 / 55 | 6.4 | 9.0 |
| nominal line runs, merged, with their listing runs | 2 | 16.4 | 16.6 |
| line deck runs for the band and the nominal `vctrl` | 4 | 37.3 | 38.4 |

The machine was busier during the first runs after the change (load average 7 to 8.5 against 3.5 to 7),
which hides part of the saving. A second pair of tt runs, one right after the other at a load average of 1.5
to 4, printed 484.0 s before and 355.8 s after (26% less) with the same figures, the seeds' line runs taking
415.0 s (listing runs included) against 303.7 s. Run side by side at a load average near 8, three seeds'
decks from the first tt runs (1101, 1103 and 1118) took 12.6, 12.5 and 14.7 s before (listing run included)
and 9.2, 9.0 and 9.5 s after, 30% less.

## How the figures were made

All bench figures come from `signoff sim signoff/capvane.toml spacing` of the schematic with
`CAPVANE_JOBS=1`, one corner at a time, on the shared 8-core machine with five other bench runs: before on
2467b57, after on 5946d24, and the second tt pair on 2467b57 and 76a1b79 (whose changes against 5946d24 are
comments and tests, and whose figures are the same). The
regulator offset bench at tt on 5946d24 printed 20.47 mV (seed 1107) and a sigma of 9.76 mV, as on the
regulator's unchanged point. The single-run timings are the bench's own decks of seed 1103 at tt from the
run on 2467b57, rerun by hand with the one change each.

## Not done

The seeds still take 1.65 runs each, because a seed whose first run misses lock by more than 1 ps needs its
second run to keep its interpolated spacings, and the first run's miss is the line's own mismatch (0.5 to
4.4 ps at tt). ff_cold ran only after the change, on 6e4f5d6: `error_ps` 2.215 (seed 1106, interval 0),
`sigma_ps` 0.800, no seed unlocked, 37 runs (1.75 a seed), no early-stopped run repeated, no collapse,
`cpu_s` 396.9. The CI run of f35fc88 gave 2.22 there. The operating point's four line deck runs were left as they are, since
they place the nominal's first run and every seed's first estimate.
