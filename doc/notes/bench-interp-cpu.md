# Benches: where the interpolator bench spends its CPU

The interpolator bench took 1275 s of ngspice CPU in one `signoff sim` at tt on a shared machine (schematic,
same code as the CI run of 865daf4, whose figures it repeated). The split below comes from the start and end
times of each run's files, so it is wall time with one process a core, 1411 s in all.

| part | runs | simulated per run | time (s) | share |
|---|---|---|---|---|
| bias levels and line points | one operating point, six line runs | 3.0 ns | 104 | 7% |
| lock search, 4 GHz | three full-deck runs | 3.1 ns | 112 | 8% |
| lock search, 3 GHz | three full-deck runs | 4.0 ns | 141 | 10% |
| measurement, 3 GHz | one | 47.3 ns | 502 | 36% |
| measurement, 4 GHz | one | 52.0 ns, 16.5 ns of it the named cases | 550 | 39% |

A timepoint of the full deck costs about 21 ms of CPU. The steps sit at the 2.5 ps limit for 78 to 84% of the
points, so the CPU follows the simulated time closely.

## What was tried and dropped

We reran the 3 GHz measurement deck of that run at tt with the same held vctrl and only the step limit
changed (ngspice alone, CPU from `time`). The codes' held delays moved unequally, so the DNL moved by a good
part of its margin.

| step limit | CPU (s) | DNL at 3 GHz (LSB) | tap skew at 3 GHz (ps) | first edge, sweep (LSB) | spread of the delay shifts (ps) |
|---|---|---|---|---|---|
| 2.5 ps | 502 (wall time in the bench run) | 0.154 | 0.118 | 0.148 | |
| 3.33 ps | 383 | 0.272 | 0.135 | 0.172 | 0.9 |
| 5 ps | 317 | 0.313 | 0.210 | 0.223 | 1.6 |

With four named offsets a direction instead of eight, the worst change of a case would be missed. In the same
run at tt, 32 to 31 read 5.23 LSB at one offset and at most 0.96 LSB at the other seven, and 63 to 0 read
4.83 LSB at one offset and at most 1.81 LSB at the other seven. Those two worst offsets fall in different
halves of the eight, so no choice of four keeps both.

Lock runs that stop six cycles after the release, averaging the third to fifth edges, read the same d8 - d0
as the ten-cycle runs within 0.005 ps at tt, for about a third less lock CPU. At ss_hot, though, d8 - d0 was
still rising by 0.05 to 0.2 ps a cycle over those edges at both frequencies (3 GHz, held at 0.3246 V:
-0.18, +0.01 and +0.10 ps off one period). The search then settled on lines that the measurement runs found
0.19 ps (3 GHz) and 0.16 ps (4 GHz) long, and the tap skew read 0.498 ps against 0.496 ps in the CI run.
The lock runs keep their ten cycles.

The cut macro keeps an input load for every block that the bench does not need, and 56 of those load devices
touch only rails and nets that hold still here (the held vctrl, the control pins, the bias levels and the
outputs of the idle PFD and of the cut blocks). Without them, every figure of the bench read the same at tt
and at ss_hot except the 3 GHz DNL at tt (0.1541 against 0.1542 LSB), and no held delay moved by more than
0.001 ps. The 4 GHz lock deck at tt took 39.3 and 37.8 s of CPU without them against 37.6 and 38.0 s with
them, run side by side, so they stay. Dropping the six loads on nbias as well moved the held delays by 0.13 ps
on average.

The macro cut keeps the PFD and the early/late flop whole (see the comment on `CUT`), and the steps of the
4 GHz run stay as they are, because the tap skew at ss_hot is 0.496 ps against a limit of 0.5 ps.

## What it leaves

Scaled from the wall times to the run's CPU, the two measurement runs alone take about 950 s at tt (500 s at
4 GHz and 450 s at 3 GHz), and their step limit, named offsets and deck are held by the figures above. Within
the present plan the bench cannot come down to 650 s a corner. It needs either a larger share of the run
time or a change of the plan itself, and any such change would need its own check of the tap skew at ss_hot.

## Integration method and a 1 ps reference

The same 3 GHz measurement deck at tt was run once more with ngspice alone, CPU from `time`, to see whether
another integration method would let the step grow. Gear took more CPU than trap at the same limit and moved
the held delay by 0.7 ps. A 1 ps limit with trap shows that 2.5 ps is already close to the finer answer, and
that the DNL drift at 3.33 ps is error, not noise.

| method, step limit | CPU (s) | held d8 - d0 (ps) | DNL at 3 GHz (LSB) | tap skew at 3 GHz (ps) | first edge, sweep (LSB) |
|---|---|---|---|---|---|
| trap, 1 ps | 1147 | 333.120 | 0.148 | 0.104 | 0.105 |
| trap, 2.5 ps (the bench) | about 500 | 333.357 | 0.154 | 0.118 | 0.148 |
| trap, 3.33 ps | 383 | 333.574 | 0.272 | 0.135 | 0.172 |
| gear, 2.5 ps | 619 | 334.032 | 0.227 | 0.156 | 0.179 |
| gear, 3.33 ps | 544 | 334.686 | 0.256 | 0.212 | 0.224 |

The bench keeps trap at 2.5 ps.
