# Benches: the false-lock threshold depends on the step limit

The false-lock bench runs at a 1 ps step limit, and its threshold lies about 30 ps inside the row's limits, so
we tried 50 steps of the 4 GHz cycle (5 ps) and then 2.5 ps to save run time. Each was one `signoff sim` of the
whole grid and bisection.

| step limit | tt (T, 4 / 3 GHz) | ss_hot | ff_cold | CPU at tt (s) |
|---|---|---|---|---|
| 1 ps | 1.3809 / 1.3691 | | | 141.6 |
| 2.5 ps | stops: fl changed between its two reads in the last bisection step | 1.3887 / 1.3770 | 1.3691 / 1.3613 | |
| 5 ps | 1.3730 / 1.3652 | 1.3887 / 1.3770 | 1.3652 / 1.3613 | 66.5 |

With 5 ps the threshold at tt moved by 2 ps at 4 GHz, twice the bisection's last interval, and with 2.5 ps the
detector gave two answers at one line delay near its threshold. The detector decides on the timing of its
toggle flops against each other, and near the threshold that timing is finer than a coarse step resolves.
The bench therefore keeps 1 ps, and its grid's five runs now go side by side, which saves wall time only.

## One detector a deck

The four cases used to share one deck, so every edge of one detector cut the time step for all four. With
one detector a deck, a run at the 5 ps limit takes under a second of CPU, against 5 to 8 s for the shared
deck at 5 ps and 12 to 13 s at 1 ps. The threshold then no longer depends on the step at the 4 GHz cases.
We ran the new bench (`signoff sim`, schematic, 4 GHz and 3 GHz at 50% duty) at both limits.

| corner | 5 ps, 4 / 3 GHz (T) | 1 ps, 4 / 3 GHz (T) |
|---|---|---|
| tt | 1.3809 / 1.3691 | 1.3809 / 1.3691 (shared deck, the run before the change) |
| ss_hot | 1.3887 / 1.3730 | 1.3887 / 1.3770 |
| ff_cold | 1.3691 / 1.3613 | 1.3691 / 1.3613 |
| ss, 0.665 V, -40 °C | 1.3848 / 1.3730 | 1.3887 / 1.3770 |
| ff, 0.665 V, 125 °C | 1.3770 / 1.3652 | 1.377 at 4 GHz (crossings sweep, shared deck) |

The 40% and 60% cases read the same as 50% at every corner. At the slow corners the 5 ps runs read one last
interval of the bisection lower than the 1 ps runs (1 ps of line delay at 4 GHz, 1.2 ps at 3 GHz). That is
small against the row's margin of about 27 ps, so the bench runs at 5 ps. No run of the new bench stopped on
two different reads of fl.
