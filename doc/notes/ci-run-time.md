# CI: run time before the whole run was held to three CPU-hours

The last whole `.ci/run` that finished (clean clone of 0013636, empty HOME, 8 cores, `time bash .ci/run`)
took 73 minutes of wall time and 7.3 hours of CPU time (435 minutes user, 2 minutes system). Its spec runs took
50 minutes and its fault runs 22 minutes, most of them the model bench at three corners for the planted pump
fault. Both figures are above the 40 minutes and 3 CPU-hours that the architecture allows, and a machine with 2 cores would need
about 3.7 hours. The benches that print their CPU time added up to 5.8 hours then: the loop bench 5800 s over
its six runs, the compare and model benches 3540 and 3040 s, the tap skew 2660 s, the line bench 2290 s, the
regulator 2270 s and the false-lock bench 1360 s.

The benches added since then put more on top. The spacing bench takes 1370 to 1440 s of CPU a corner (about 45
line runs over 20 seeds), the interpolator bench 1500 to 1760 s a corner (two decks of 65 cycles and six line
runs), the PFD bench about 190 s and the early/late bench about 150 s, and the layout fault runs the
interpolator bench once more at tt. The loop's closed-loop runs got shorter with the new PFD (400 to 550 s
each in the run of c353201). The whole run of 6dadbb6 had not finished when this was written, so its time is
not recorded here.

Every line run now holds the line for 0.5 ns before its release instead of 1.5 ns, because the clamped start
leaves the regulator settled. Against the 1.5 ns hold, the delays of band 0 at `vhi`, band 1 at `vmid` and
band 3 at `vlo` moved by 0.03 ps at most at each corner. Against the whole run before it (81 minutes), the
loop bench went from 7260 to 5800 s, the model bench from 3840 to 3040 s, the compare bench from 3930 to
3540 s, the line bench from 3340 to 2290 s and the regulator from 2930 to 2270 s. The filter and the line
stage changed between the two runs as well, so not all of that is the shorter hold. The sign-off lists the
benches longest first, and the compare bench keeps its transistor loop at a 1 ps step.

A bench now starts a second ngspice process only where it has independent runs and the machine has a core to
spare beyond its present load (`spicerun.workers`), so eight benches on eight cores no longer start sixteen
processes, and a bench alone on two cores still uses both. `CAPVANE_JOBS` sets the count by hand. Every
transient solves with KLU, and decks with a noise or pole-zero analysis keep the Sparse solver. On a 3 ns
slice of the loop deck at tt and 4 GHz, KLU took 38.4 and 40.1 s of CPU against 41.2 and 43.0 s for Sparse.
On a line deck it made no difference we could measure (16.5 s against 16.2 s, the mean of five runs each).

The loop bench runs 46 cycles after the release instead of 64, and it fails a run whose line delay still
moves by 0.05 ps or more over its last 8 cycles. The slowest corner is ff_cold at 4 GHz, where that move fell
below 0.05 ps after 42 cycles, and where the lock verdict's two 16-cycle windows lay 0.38 ps apart at 46
cycles (0.5 ps allowed). Coarser steps than 2.5 ps were tried and dropped (notes "Benches: 50 steps a cycle
collapse at ff_cold" and "Benches: the false-lock threshold depends on the step limit").

## Bench changes against d79f50f

The table compares each bench's CPU time at tt in one `signoff sim` of d79f50f with one of the changed benches
(schematic). The machine was shared with other runs, and its load moves CPU time a good deal. The loop's preset
at ff_cold and 4 GHz, the same line runs both times, took 134 s of CPU in one run and 186 s in another. Every
figure of the window, pump, pairing, regulator and false-lock benches came out the same. In the line bench two
`vreg` readings moved by 0.1 mV and one K times I_CP by 0.01 fF.

| bench at tt | CPU before (s) | CPU after (s) | figures before | figures after |
|---|---|---|---|---|
| loop at 4 GHz, preset and closed loop | 147 and 189 | 130 and 125 | 0.284 ps static error, 0.668 ps at the detector, 0.8626 mW | 0.290 ps, 0.662 ps, 0.8626 mW |
| loop at 3 GHz, preset and closed loop | 179 and 253 | 163 and 162 | 0.099 ps static error, 0.328 ps at the detector | 0.094 ps, 0.323 ps |
| line | 307 | 338 | delays 175.83 to 472.69 ps | the same |
| regulator | 314 | 321 | bandwidth ratio 11.205, 68.65 deg phase margin | the same |
| false-lock | 142 | 152 | 1.3809 T | the same |
| pairing | 165 (user time of the run) | 166 | 0 wrong directions | the same |
| pump | 7 (user time of the run) | 6 | 0.139% | the same |
| window | 9.9 | 10.1 | 0.05 mV | the same |

With the changed loop bench its six runs took 1763 s of CPU, against the architecture's 1800 s (tt as above,
ss_hot and ff_cold with 48 cycles at a lighter load, 581 and 602 s). At 46 cycles, ss_hot and ff_cold took 834
and 838 s under a heavier load, so the loop's share cannot yet be called met. The line bench (338 s) and the
regulator (321 s) stay above their thirds of 1000 and 750 s. The false-lock, pump, pairing and window benches
together take 334 s a corner at tt, more than the 283 s that the allowance gives them together with the PFD
and early/late benches. A line deck's run time is set by its edges, not by the step limit, KLU does not speed
it up, and we found no cut for these benches that keeps every measurement. Other benches (interpolator,
spacing, tap skew and the model bench) still choose their own process counts.
