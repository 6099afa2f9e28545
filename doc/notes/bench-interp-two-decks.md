# Benches: the interpolator bench on two decks

The interpolator bench now simulates each of its questions on the smallest deck that holds it. The 64-code
sweep at 3 and 4 GHz stays on the full line (the macro cut as before), because a code reaches the line through
`nbias` and `vreg` as well as through the restorers. The first edges after the named code changes (31 to 32,
32 to 31, 63 to 0 and 0 to 63, each at the same eight offsets across the cycle as before) run at 4 GHz on a
small deck: the nine output restorers, the interpolator and the output buffer, with both halves of every tap
and `vreg` replayed from the held full line of the same bench and corner.

## What each run covers

| run | deck | simulated | gives |
|---|---|---|---|
| bias levels and line points | analog core, line | one operating point, six line runs | band, starting vctrl |
| lock runs, 3 and 4 GHz | full line | two a frequency, 10.5 cycles after the release | first two points of the secant search, ip0 lag |
| measurement, 3 GHz | full line | sweep, 47.3 ns | `dnl_3g_lsb`, reversals, tap skew, sweep first edges, third lock point |
| measurement, 4 GHz | full line | sweep and three periods at code 0, 36.3 ns | `dnl_4g_lsb`, reversals, tap skew, sweep first edges, third lock point, the replay |
| named pairs, 4 GHz | small | one run a pair, 45.5 cycles (11.4 ns) | named first edges |
| worst changes, 4 GHz, tt only | full line and small | one run each, 33 cycles | `deck_difference_lsb` |

The small deck is cut from the macro and the line netlist by removing named instances, as `macrocut` does.
The line keeps only `xb0` to `xb8` and its wire loads. The macro loses the regulator, pump, PFD, early/late
flop, divider, false-lock circuit and window, whose input devices stay as loads, so `nbias`, `clk` and the
false-lock taps see what they see in the macro. Every phase buffer, interpolator input buffer and false-lock
input buffer stays on `r0` to `r8`. The replay is one behavioural source a node that repeats the last whole
period of the 4 GHz measurement run, taken after three periods at code 0. At tt its two ends differ by
0.003 mV.

Each small-deck run holds the pair's two codes for four cycles each before the eight changes a direction,
and judges every first edge against those held edges of its own deck. The held edges of the small deck came
within 0.10 ps of the full line's sweep (codes 0, 31, 32 and 63 at tt). At tt the bench picks the worst change
going up (31 to 32 or 63 to 0) and the worst going down (32 to 31 or 0 to 63), runs both on the two decks with
the same schedule, and prints the larger difference of their first-edge errors.

## The lock search

The two lock runs give the first two points, and the measurement run at the secant step is the third. The
measurement run reads the same d8 - d0 as the third short run did at the same vctrl (333.51 against 333.52 ps
at 3 GHz and tt, 333.33 against 333.30 ps at 3 GHz and ss_hot, 250.03 against 250.00 ps at 4 GHz and ss_hot),
so the held vctrl is the one the third lock run used to confirm (0.313568 V at 3 GHz and tt, against
0.313568 V before). Where the measurement run misses 0.2 ps, it is run again at the next secant step, up to
four points in all.

## Figures before and after

All runs are `signoff sim signoff/capvane.toml interp` with CAPVANE_JOBS=2, schematic, on a machine shared
with five other bench runs (load average 3 to 9 on 8 cores). Before is main at 2467b57. After is h-interp's
9b74574, which also carries the new wire loads on `xl` and `xr` of `dll_interp`.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| `dnl_3g_lsb` | 0.1581 | 0.1598 | 0.4871 | 0.4901 |
| `dnl_4g_lsb` | 0.4285 | 0.4054 | 0.7357 | 0.7382 |
| `reversals` | 0 | 0 | 0 | 0 |
| `tap_skew_ps` | 0.198 | 0.197 | 0.245 | 0.245 |
| `first_edge_lsb` | 5.342 (32 to 31) | 5.328 (32 to 31) | 6.146 (32 to 31) | 6.053 (32 to 31) |
| first edge, sweep, 4 GHz (LSB) | 0.459 | 0.461 | 1.943 | 1.948 |
| 31 to 32 / 32 to 31 (LSB) | 1.442 / 5.342 | 1.447 / 5.328 | 2.737 / 6.146 | 2.732 / 6.053 |
| 63 to 0 / 0 to 63 (LSB) | 4.878 / 4.499 | 4.890 / 4.501 | 5.326 / 5.442 | 5.335 / 5.368 |
| `deck_difference_lsb` | | 0.0069 | | |
| `cpu_s` | 1,056.9 | 1,252.0 | 999.7 | 1,078.6 |

The two wire loads add 0.3 fF to the 18 fF summing nodes and moved every held delay later by 0.19 to 0.33 ps
(tt, 3 and 4 GHz, on dd3f17f, the same bench without the lock change), which the DNL hardly sees (0.1581 to
0.1598 LSB at 3 GHz). The 4 GHz DNL moved from 0.4341 to 0.4054 LSB between dd3f17f and 9b74574 at tt, with the
same held line. Only the run's end (three periods later) and the held vctrl (by 13 nV) differed, and code 37
moved by 0.24 ps and code 39 by 0.10 ps while no other code moved by more than 0.04 ps. That is the spread of
the 2.5 ps trap steps themselves, so a 4 GHz DNL read to better than about 0.03 LSB is not meaningful.

At tt the worst change going up was 63 to 0 (4.889 LSB on the full line, 4.890 on the small deck) and going
down 32 to 31 (5.335 and 5.328 LSB), so `deck_difference_lsb` read 0.0069 LSB.

## Where the CPU goes now

ngspice's own analysis time of each transient, at tt on 9b74574 (load average 6 to 9) and, for the first
version of the split, dd3f17f (load average 3 to 5). The rest of `cpu_s` is the bias and line points, the
operating point of each deck and the 30 ps listing runs.

| part | tt, dd3f17f (s) | tt, 9b74574 (s) | ss_hot, 9b74574 (s) |
|---|---|---|---|
| lock runs, 3 GHz | 92 (three) | 88 (two) | 78 (two) |
| lock runs, 4 GHz | 72 (three) | 65 (two) | 63 (two) |
| measurement, 3 GHz | 406 | 436 | 426 |
| measurement, 4 GHz | 315 | 366 | 340 |
| named pairs, small deck | 97 | 91 | 84 |
| worst changes, both decks | 120 | 97 | |
| everything else | 90 | 109 | 88 |
| `cpu_s` | 1,192.8 | 1,252.0 | 1,078.6 |

The present bench printed no CPU by run. By the shares in the note "Benches: where the interpolator bench
spends its CPU", its 1,056.9 s at tt were about 110 s of lock runs at 3 GHz, 85 s at 4 GHz, 380 s for the 3 GHz
measurement and 410 s for the 4 GHz one. The small deck costs about 4 s of CPU a simulated ns against 8.7 to
10 s for the full line, so the named cases take 91 to 97 s where their 16.5 ns took about 145 s inside the
4 GHz run, and the measurement run as the third lock point saves one short run a frequency (about 55 s). At tt the comparison of the two
decks adds about 100 s, so tt is no cheaper than before. The longest single run is the 3 GHz measurement,
436 s at most, below 900 s.

## What was not done

The ff_cold corner was not run on the new bench. The measurement runs keep the 2.5 ps limit and trap, and the lock runs keep
their ten cycles.
