# Benches: time step collapse at the dummy's restorer outputs

The dummy stage after tap 8 is loaded by two whole restorers, `xldum` and `xlbum`, whose outputs `dld` and
`dlb` go nowhere. Every other restorer output in the line carries a wire load, but these two had no capacitor
at all. The kit's FinFET models set no drain fringe capacitance (`cfd` is 0) and no junction parameters, so
such a node holds only the output devices' own charge, most of it coupled to their gate `mid`. An AC run of
one bare restorer at ff_cold with its output at VDD reads 0.12 fF there, against 0.27 fF with 0.15 fF of wire
added. At an edge of `dld` and `dlb`, ngspice cut its step until it gave up with "Timestep too small", naming
`clk_in`, `xclkbuf.an` or a band bit as the trouble node, after a few "singular matrix" warnings on an
unrelated device's inner node. `spicerun.run` then repeated the whole run at 1 ps.

The wire loads section of `dll_line` now gives both nodes 0.15 fF, the stub that the other unloaded restorer
outputs (`z1` to `z7`, `zpre`) carry.

## How we found it

The CI run of 668552e collapsed in about 110 transients, almost all at ff_cold, some in the spacing bench at
tt, and none at ss_hot. We copied 30 of its decks (the saved 1 ps reruns) into a folder of our own, put back
each bench's step limit (3.125 ps in the line, regulator, spacing and regulator offset runs, 2.5 ps in the
others), and pointed their `.include` of `dll_line` at a copy. The spacing decks are flattened, so the two
capacitors went straight into them after `xline.dlon`'s. All runs used ngspice with one thread, the CI's
`.spiceinit` and its clamps.

Every copy that we ran bare (29 of the 30) collapsed at the same time as in CI. We then saved `dld` and `dlb` in five of them (line point 0,
regulator band 2 at 0.472 V and compare band 2 at ff_cold, the PFD's band 1 lock run at ff_cold, the nominal
spacing run at tt). In all five, the run stopped within one step of an edge of `dld` and `dlb`, rising in
three and falling in two. In the PFD run, for example, the last accepted point is at 966.2 ps, where both
nodes have fallen from 0.752 to 0.288 V in one 2.5 ps step. The clock input sat high and quiet there.

The same PFD deck still collapsed with other solver settings.

| PFD band 1 lock run, ff_cold, 2.5 ps | result |
|---|---|
| as in CI (KLU, trap, `rshunt` 1e12) | stops at 966.25 ps |
| `method=gear` | stops at 718.75 ps |
| Sparse solver | stops at 966.25 ps |
| `rshunt=1e9` | stops at 966.25 ps |
| 0.03 fF on `dld` and `dlb` | runs through, 8.1 s |
| 0.15 fF on `dld` and `dlb` | runs through, 11.6 s |

## Decks with and without the wire load

With the wire load, none of the 30 decks collapsed at its own step limit, and none of their logs shows a
singular matrix, where every bare log did. The table gives CPU seconds (user and system) of one ngspice run.
The bare run stops at its collapse, and CI then paid for the 1 ps rerun as well, which we ran again from its
saved deck.

| deck (corner) | bare, until it stops | 1 ps rerun | with wire load |
|---|---|---|---|
| PFD band 1 lock (ff_cold) | 9.2 | 19.8 | 11.6 |
| PFD step 1 lock (ff_cold) | 6.6 | 16.8 | 13.3 |
| early/late band 2 lock (ff_cold) | 10.4 | 24.1 | 13.9 |
| line point 0 (ff_cold) | 2.5 | 54.6 | 27.3 |
| line point 5 (ff_cold) | 8.3 | 51.5 | 27.5 |
| line point 9 (ff_cold) | 10.2 | 63.7 | 26.6 |
| line point 13 (ff_cold) | 6.4 | 46.1 | 27.3 |
| line point 18 (ff_cold) | 7.1 | 43.4 | 24.5 |
| regulator band 3 at 0.450 V (tt) | 8.0 | 37.1 | 18.3 |
| regulator band 0 at 0.210 V (ff_cold) | 1.9 | 43.0 | 19.5 |
| regulator band 1 at 0.341 V (ff_cold) | 8.6 | 44.0 | 18.2 |
| regulator band 2 at 0.472 V (ff_cold) | 9.4 | 47.3 | 21.0 |
| regulator band 3 at 0.341 V (ff_cold) | 7.1 | 39.2 | 23.9 |
| regulator offset bands 1 and 2, point 1 (ff_cold) | 6.2 | 32.0 | 23.0 |
| compare band 2 (ff_cold) | 21.4 | 69.2 | 31.9 |
| compare wide run (ff_cold) | 31.8 | 108.8 | 65.3 |
| compare step (ff_cold) | 44.0 | 168.4 | 106.9 |
| interpolator band point 2 (ff_cold) | 13.5 | 58.9 | 31.4 |
| interpolator lock at 4 GHz (ff_cold) | 25.0 | not run | 49.3 |
| loop preset band 1, 4 GHz (ff_cold) | 2.3 | 56.6 | 31.3 |
| loop preset band 2, 3 GHz (ff_cold) | 27.1 | 87.1 | 36.3 |
| loop, 4 GHz (ff_cold) | not run, CI stopped at 1.44 ns | not run | 181.4 |
| model stairs 2 (tt) | 33.3 | 137.8 | 80.1 |
| model stairs 0 (ff_cold) | 25.8 | 180.4 | 110.4 |
| spacing seed 1103, band 3 (ff_cold) | 9.1 | 28.3 | 16.1 |
| spacing seed 1116, band 3 (ff_cold) | 13.0 | 31.0 | 15.1 |
| spacing nominal, band 3 (ff_cold) | 7.6 | 35.5 | 15.0 |
| spacing seed 1104, band 1 (tt) | 9.8 | 34.2 | 14.6 |
| spacing nominal, band 1 (tt) | 11.5 | 30.2 | 14.8 |
| spacing seed 1117, band 1 (tt) | 17.4 | 33.5 | 20.0 |

Over the 28 decks with all three runs, CI spent 369.5 s on the runs that collapsed and 1,622.5 s on their 1 ps
reruns, 1,992.0 s in all, where the runs with the wire load took 885.1 s. A 1 ps rerun costs about 1.8 times
the same run at its own limit.

The wire load alone moves nothing we can see. Run at 1 ps with and without it, eight of these decks (PFD
band 1, line points 0, 5 and 9, regulator band 1 at 0.341 V, regulator offset point 1, both nominal spacing
runs) put every tap or phase edge within 0.015 ps of the other. What does move is the step. A run that
collapsed had all its edges at 1 ps while its neighbours in the same bench stayed at 3.125 or 2.5 ps, and
between the two limits an edge moves by up to 1.7 ps in absolute time on these decks.

## Bench figures

We ran the line and regulator benches at ff_cold on ab8a20b (`signoff sim signoff/capvane.toml line --corner
ff_cold --out build/cl-line` and the same for `regulator` into `build/cl-reg`, schematic, CAPVANE_JOBS=2),
and the spacing bench at ff_cold and tt into `build/cl-spacing` and `build/cl-spacing-tt`. None of their runs
collapsed.

| bench | CI run of 668552e, `cpu_s` | ab8a20b, `cpu_s` | runs collapsed in CI |
|---|---|---|---|
| line, ff_cold | 1,010.9 | 570.3 | 14 of 20 |
| regulator, ff_cold | 836.2 | 421.8 | 12 of 20 |
| spacing, ff_cold | 1,738.4 | 631.3 | 31 of 35 lock runs, 3 of 3 band runs |
| spacing, tt | 1,074.6 | 615.7 | 13 of 37 lock runs |

In the line bench, the six points that had not collapsed in CI read the same delay and `vreg` to the last
printed digit, which again shows that the wire load moves nothing. The 14 points that had run at 1 ps now
read 0.37 to 0.89 ps longer, the step's own offset. The rows moved as follows.

| row at ff_cold | CI run of 668552e | ab8a20b | limit |
|---|---|---|---|
| `line_delay_min`, `line_delay_floor` (ps) | 137.99 | 137.99 | at most 250, at least 125 |
| `line_delay_max` (ps) | 359.03 | 359.03 | at least 333 |
| `line_band_overlap` (%) | 82.6 | 81.84 | at least 10 |
| `line_delay_min_offset` (ps) | 144.28 | 144.29 | at most 250 |
| `line_delay_max_offset` (ps) | 312.08 | 312.08 | at least 333, missed in both |
| `regulator_bandwidth` | 67.983 | 71.192 | at least 2 |
| `regulator_phase_margin` (deg) | 47.31 | 47.30 | at least 45 |

The mixed steps had bent the line gain that the regulator bench fits through its five levels, as the
clamped-start collapse did before (note "Benches: time step collapse at 3.2 ps after the clamped start"). At
`vhi` the CI run read K of 145.2, 238.0, 199.6 and 285.2 ps/V in bands 0 to 3, and now reads 146.1, 175.5,
193.6 and 232.9 ps/V, rising band by band as the load does. The loop bandwidth that the ratio divides by fell
from 129.8 to 124.0 MHz with it. In the line bench, K at `vhi` moved from 164.8 to 178.3 ps/V in band 0 and
from 237.4 to 224.1 ps/V in band 1.

At ff_cold the CI spacing bench had run 31 of its 35 lock runs at 1 ps, so it now runs at its own step for the
first time there. Its worst interval error went from 2.087 to 2.228 ps (`phase_spacing`, at most 4 ps), still
on seed 1106 and interval 0, the sigma from 0.779 to 0.801 ps and the nominal line's error from 0.070 to 0.251
ps. Single seeds moved by -0.24 to +0.24 ps, and all 20 seeds locked in band 3 as before. Since the wire
load put the nominal run's phase edges within 0.001 ps of its bare run at 1 ps, these moves are the 3.125 ps
step's, not the load's. At tt, where 13 of 37 runs had collapsed, the worst error went from 2.471 to 2.440 ps
(seed 1118, interval 5, as before), the sigma from 0.925 to 0.928 ps, and no seed moved by more than 0.09 ps.

The PFD and early/late benches at ff_cold (`build/cl-pfd`, `build/cl-el`, same commit) ran without a
collapse in 89.1 s and 61.3 s and read `pfd_overlap` 6.406 ps (at most 10) and `earlylate_offset` 0.881 ps (at
most 2). In the CI run both had stopped with an error from their lock-point search after three collapsed line
runs each. This branch also carries the longer search runs of 95de21c, so that error is not cured by the wire
load alone.

## Keeping it away

A node that carries no capacitor at all can bring the collapse back. Each restorer output and every other net
of a cell needs its wire load, including outputs of stand-ins that drive nothing. The collapse showed up only
at ff_cold and in a few tt runs, so a new cell tried at tt alone can hide it.

The dummy's two restorers then became load-only cells (`dll_tapload`, note "dll_line: load-only restorer
stand-ins"), which have no output, so `dld` and `dlb` and their wire loads are gone again. The load-only cell
keeps a wire load on every node it has.
