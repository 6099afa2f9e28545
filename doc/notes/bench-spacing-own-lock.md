# Benches: spacing seeds started at their own lock

The spacing bench used to take about 2.25 line runs a seed to find its lock, 45 runs and 513 s of CPU at tt
(signoff sim of d79f50f). Most of that went on the regulator's offset, which moves a seed's lock by up to
0.2 V of `vctrl`. Each seed now first solves its own regulator. A few operating points of the regulator and
bias (a secant on `vreg`, at most four points) give the `vctrl` at which that seed's `vreg` equals the `vreg`
of the nominal lock, and the first line run goes there. What is left is the line's own mismatch. At tt the
first runs in the nominal band came 0.08 to 5.2 ps from one period, with a median of 1.6 ps.

A run within 1 ps of one period is moved onto lock along the nominal line's sensitivity of each spacing to
the detector delay, and any run further off gets a second run, with the spacings interpolated between the
two. The single run is trusted for 1 ps only. In runs at tt with a 5 ps step and a 2 ps allowance, the
moved spacings came within 0.17 ps of the interpolated ones on the six seeds that had both, and seed 1108's
error moved by 0.24 ps when the allowance went down to 1 ps.

We now see 1.65 runs a seed at tt, 1.50 at ss_hot and 1.70 at ff_cold. A seed moved to another band costs
three runs, because the other band's `vreg` target comes from the line bench's delay at `vmid` and lands
12 to 17 ps off.

## Time step

At 50 steps a cycle (5 ps) every transient at ff_cold collapsed on `clk_in` about 90 ps after its start and
was repeated at 1 ps, so the corner took 875 s. A run at 4 ps collapsed too, and one at 2.5 ps did not. At tt,
where nothing collapsed, the 5 ps runs moved single seeds' errors by up to 0.35 ps against 2.5 ps (seed 1117,
5.70 against 6.06 ps), so the bench keeps the 2.5 ps limit. Against a 1 ps limit on seeds 1103, 1108 and
1117 at tt (a development run of the same script), the 2.5 ps errors were within 0.06 ps and the nominal
error within 0.02 ps. At 2.5 ps, one ff_cold line run took 8.8 s of CPU with KLU and 9.4 s with the
default sparse solver.

The bench has since moved to 80 steps a cycle (3.125 ps), which ran at ff_cold without a collapse and moved
no seed's error by more than 0.09 ps at tt (note "Benches: run time of the spacing, regulator and line
benches").

## Deck cut from the macro

The deck is now the macro with the divider, pump, PFD, false-lock circuit, window comparator, interpolator
and output buffer cut out by `macrocut`, which leaves their input devices as loads (921 devices, against 749
in the hand-copied deck). At tt with 5 ps steps the worst error was 7.023 ps against 7.029, no spacing of any
seed moved by more than 0.040 ps, and the CPU time rose from 297 to 333 s. Note that the cut parks the
pump's switched reference fingers (`Nref0`, `Nref1`) off in every band, as the hand-copied deck did, so `icp`
carries the band 0 diode in every band.

## CPU

| corner | before (s) | now, first run (s) | now, second run (s) | line runs | regulator points |
|---|---|---|---|---|---|
| tt | 513.4 | 435.9 | 588.5 | 35 | 52 |
| ss_hot | not run | 417.1 | 496.7 | 32 | 48 |
| ff_cold | not run | 505.9 | 640.8 | 36 | 52 |

All are from `signoff sim` of the spacing bench, one corner at a time, on the shared 8-core machine. The
second run had one line bench run fewer at `vmid` a corner and gave exactly the same figures, so the spread
between the two runs is the machine's load (a load average near 8 during the second), not the bench.
