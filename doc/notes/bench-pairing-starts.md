# Benches: restart points of the pairing bench

The pairing bench restarts the line from a delay well short of a period and from one well beyond it, and
checks that the filter moves the right way within two cycles. It used to find both starts from nine line runs
a corner, the nearest of three fast and six slow (band, `vctrl`) points to 0.6 T and 1.4 T. Those line runs
took about 120 s of the bench's 165 s at every corner, against 20 to 25 s for each of its two macro runs.

The fast start is now always band 0 at 0.65 V, the fastest point the line has. The slow start is predicted
from the fast start's own first delay, because the delay of every slow candidate stays close to a fixed
multiple of it over the corners. Each macro run checks its own first delay, and the slow start moves to
another candidate where it misses. These are the line delays in periods from the line runs of 078af6e
(schematic, 4 GHz, mean after four cycles), and each slow point's multiple of the fast start's first delay in
the macro run (0.629, 0.837 and 0.506 T).

| point | tt | ss_hot | ff_cold | multiple at tt / ss_hot / ff_cold |
|---|---|---|---|---|
| band 0 at 0.65 V (fast start) | 0.634 | 0.845 | 0.507 | |
| band 2 at 0.20 V | 1.645 | 2.004 | 1.288 | 2.62 / 2.39 / 2.55 |
| band 2 at 0.26 V | 1.359 | 1.751 | 1.044 | 2.16 / 2.09 / 2.06 |
| band 2 at 0.32 V | 1.164 | 1.541 | 0.891 | 1.85 / 1.84 / 1.76 |
| band 3 at 0.32 V | 1.330 | 1.771 | 1.004 | 2.11 / 2.12 / 1.98 |
| band 3 at 0.38 V | 1.169 | 1.587 | 0.883 | 1.86 / 1.90 / 1.75 |
| band 3 at 0.45 V | 1.041 | 1.431 | 0.790 | 1.66 / 1.71 / 1.56 |

With these multiples the first run lands on the same slow point as the nearest-point search did at all three
corners (band 2 at 0.26 V at tt, band 3 at 0.45 V at ss_hot, band 2 at 0.20 V at ff_cold), so the slow start
ratios and filter moves did not change. At ff_cold the fast start moved from band 0 at 0.45 V (0.573 T) to
0.65 V (0.506 T), further from a period.

A fast start must stay at least 0.1 T short of a period, more than twice the PFD's 10 ps overlap at 4 GHz.
A slow start must lie between 1.25 and 1.6 T, at least 0.25 T beyond a period and 0.4 T short of two, where
the first pair would no longer be reference edge n+1 with tap 8 edge n. Force-up is held off in these runs, so
the false-lock detector cannot move the filter at any slow start.

At two crossed corners the prediction was checked as well (`signoff sim`, schematic). At ss, 0.665 V and
-40 °C the fast start read 0.655 T and the first slow point, band 2 at 0.26 V, landed at 1.570 T. At ff,
0.665 V and 125 °C the fast start read 0.671 T. The first slow point there, band 3 at 0.32 V, landed at
1.220 T, so band 2 at 0.20 V was run next and landed at 1.382 T. Both corners had no wrong direction.
