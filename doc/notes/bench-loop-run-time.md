# Benches: loop bench run time

The loop bench's six runs took 2,416 s of ngspice CPU in the CI run of 865daf4, 1,212 s in the presets and
1,204 s in the closed loops. The architecture allows 1,800 s for them together with a supply-step run still
to come, so we cut both halves without changing what either of them measures.

## Where the time went

At tt and 4 GHz (schematic, `signoff sim` of 078af6e) the preset made ten line runs, every band at `vlo` and
`vhi` and a pair 10 mV either side of the first estimate. Each is 3 ns long (a 0.5 ns hold and 10 cycles) and
took 13.9 s of CPU on average, of which its operating point and its uic listing run take about 1 s. The closed
loop took 141.7 s for 12.4 ns. Of its 5548 time points, 82% sit at the 2.5 ps step limit, so its run time
grows almost linearly with the cycles it runs. The preset and the closed loop each took about half.

## Preset

The preset now leaves out every band that cannot beat the best one found so far, and makes one line run at the
estimate of the level instead of two around it. The note "Loop: preset search at ff_cold and 3 GHz" describes
the search. It chooses the same band and start side as the full scan, and at tt and 4 GHz the level came out
0.1 mV away from the old one. A preset now makes four to six line runs instead of ten.

## Cycles

The lock verdict compares the last two 16-cycle windows and needs them less than 0.5 ps apart. From the 20 ps
start it needs more cycles than the settle check, which passed from 35 cycles on at every corner. The table
gives how far apart the two windows lie in the runs of 27ec5f9 (schematic, 42 cycles, the earlier counts cut
from the same runs).

| corner, frequency | 39 cycles (ps) | 40 cycles (ps) | 41 cycles (ps) | 42 cycles (ps) |
|---|---|---|---|---|
| tt, 4 GHz | 0.187 | 0.085 | 0.044 | 0.035 |
| tt, 3 GHz | 0.241 | 0.134 | 0.077 | 0.043 |
| ss_hot, 4 GHz | 0.532 | 0.222 | 0.026 | 0.082 |
| ss_hot, 3 GHz | 0.111 | 0.070 | 0.150 | 0.163 |
| ff_cold, 4 GHz | 0.423 | 0.257 | 0.152 | 0.089 |
| ff_cold, 3 GHz | 0.185 | 0.117 | 0.093 | 0.081 |

ss_hot rings back by 0.8 to 1.1 ps after its first correction, and at 4 GHz it is the last corner to lock. The bench
runs 41 cycles, one more than the fewest at which every corner locks. The earlier count of 46 came from an
ff_cold run at 4 GHz whose windows were still 0.38 ps apart at 46 cycles. In the run of 078af6e they were
0.03 ps apart there.

## Step limit

We reran the closed loop at tt and 4 GHz from the same preset (0.2326 V, 46 cycles) with only the step limit
changed, ngspice run by hand on the bench's own deck.

| step limit | static phase error (ps) | between d0 and d8 (ps) | analog power (mW) | CPU (s) |
|---|---|---|---|---|
| 1 ps | 0.209 | 0.749 | 0.8667 | 249.0 |
| 2.5 ps | 0.248 | 0.742 | 0.8674 | 141.7 |
| 3.3 ps | 0.347 | 0.626 | 0.8678 | 117.6 |
| 5 ps | 1.009 | 0.081 | 0.8677 | 109.1 |

Against 1 ps, the 2.5 ps limit moves the static phase error by 0.04 ps and 3.3 ps by 0.14 ps, three times as
much for a sixth of the run's CPU, and 3.3 ps moves the figure between d0 and d8 by 0.12 ps. Tightening the
truncation error tolerance does not buy the accuracy back. With `trtol` at 1 and a 5 ps limit, or at 3 and 3.3
ps, the runs gave the same time points and figures as with the default, so away from the source edges the
limit alone sets the step. The closed loop and the preset keep 2.5 ps. The 2.5 ps row is the bench's own run,
and the CPU times were taken under different loads of the shared machine.

## Results

Each row is one `signoff sim signoff/capvane.toml loop --corner C --at fin_ghz=F` (schematic), of 078af6e
before and b91ae33 after. The machine was shared with other runs, and its load moves CPU time a good deal. The
closed loop at tt and 3 GHz, 46 cycles from nearly the same preset, took 161 s in one run and 222 s in
another. At tt the two versions therefore ran side by side, so that both saw the same load. ss_hot and ff_cold
at 3 GHz were not run before the change, and their before figures are those of the CI run of 865daf4.

| corner, frequency | band, level (V) | first edge (ps) | static phase error (ps) | at the detector (ps) | analog power (mW) |
|---|---|---|---|---|---|
| tt, 4 GHz, before | 0, 0.2326 | +20.14 | 0.248 | 0.742 | 0.8674 |
| tt, 4 GHz, after | 0, 0.2325 | +20.16 | 0.259 | 0.732 | 0.8674 |
| tt, 3 GHz, before | 2, 0.2456 | +19.80 | 0.402 | 0.633 | 0.7539 |
| tt, 3 GHz, after | 2, 0.2457 | +19.71 | 0.399 | 0.629 | 0.7539 |
| ss_hot, 4 GHz, before | 0, 0.3325 | +18.53 | 0.315 | 0.778 | 0.7240 |
| ss_hot, 4 GHz, after | 0, 0.3326 | +18.53 | 0.296 | 0.759 | 0.7240 |
| ss_hot, 3 GHz, before (CI) | | | 0.48 | | |
| ss_hot, 3 GHz, after | 1, 0.2956 | +16.96 | 0.464 | 0.783 | 0.6085 |
| ff_cold, 4 GHz, before | 2, 0.2490 | +20.67 | 0.046 | 0.363 | 1.1724 |
| ff_cold, 4 GHz, after | 2, 0.2494 | +20.36 | 0.041 | 0.359 | 1.1724 |
| ff_cold, 3 GHz, before (CI) | | | 0.06 | | |
| ff_cold, 3 GHz, after | 3, 0.2412 | -19.44 | 0.065 | 0.069 | 1.0232 |

Every run locked and passed the settle check. The static phase error moved by 0.02 ps at most, the cycles cut
off being the larger part of that. The row's limit is 5 ps.

| corner, frequency | line runs before / after | preset CPU before / after (s) | closed loop CPU before / after (s) |
|---|---|---|---|
| tt, 4 GHz, side by side | 10 / 5 | 145.9 / 73.8 | 136.5 / 123.9 |
| tt, 3 GHz, side by side | 10 / 4 | 175.5 / 66.4 | 198.2 / 176.0 |
| ss_hot, 4 GHz | 10 / 5 | 128.2 / 76.8 | 161.1 / 120.9 |
| ss_hot, 3 GHz | / 6 | / 109.6 | / 151.7 |
| ff_cold, 4 GHz | 10 / 6 | 147.9 / 82.9 | 183.8 / 130.3 |
| ff_cold, 3 GHz | / 5 | / 89.6 | / 157.5 |

One run of b91ae33 at each corner and frequency (tt from the runs before the side-by-side ones, 83.4 and
147.6 s at 4 GHz, 77.4 and 187.0 s at 3 GHz) adds up to 520 s of presets and 895 s of closed loops, 1,415 s in
all. The side-by-side runs at tt took 0.70 and 0.65 times the CPU of the old bench. Applied to the CI run's
2,416 s, the presets' half and the closed loops' nine tenths give about 1,700 s, so the bench is not yet
clearly within 1,400 s under CI's load.
