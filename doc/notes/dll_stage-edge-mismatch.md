# dll_stage: edge devices under mismatch

The threshold offset is drawn once per device instance, so a wide device carries one offset for all its fins.
The eight edge devices of the stage (the input pairs `Npp`, `Nnp`, `Npn`, `Nnn` and the crossed output pairs
`Nop`, `Non`, `Nopn`, `Nonn`) are therefore built from one-fin instances with the same total fins, type and
length as before, and each stage's delay error averages over 18 offsets instead of 8. `Npp1` and `Npp2` are
each an exact copy of the regulator's replica pull-up `Nrp` (pmos_slvt, l=40n, one fin), so the replica needs
no change. The cross-couple `Nxp`/`Nxn`, the fixed loads and the band switches are unchanged.

The stage grew from 30 to 40 transistors. The line holds eleven stages (the first, lead, eight line stages
and the dummy), so it went from 330 to 440 stage transistors, and the whole macro from 1176 to 1376
transistors together with the phase buffers (note "capvane: phase buffers under mismatch").

## Delay range

The split leaves the line where it was. The line bench (schematic) ran on bd3d212 before, and after on
4474283 at tt and on 53cd135 at ss_hot and ff_cold, which have the same stage:

| figure | limit | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|---|
| shortest delay, band 0 at `vhi` (ps) | at most 250 | 176.08 / 176.08 | 233.67 / 233.67 | 138.43 / 138.43 |
| longest delay, band 3 at `vlo` (ps) | at least 333 | 472.48 / 472.48 | 556.50 / 556.50 | 352.40 / 352.05 |
| least band overlap (%) | at least 10 | 75.31 / 75.31 | 62.01 / 62.01 | 78.90 / 78.90 |
| beta, least to largest | | 0.1629 to 0.1812, both | 0.0822 to 0.1603, both | 0.1520 to 0.2241, both |

The only figures that moved are at ff_cold in band 3 at `vlo`, where the delay fell by 0.35 ps and beta from
0.1552 to 0.1544, still 19 ps above the limit. The model evidently does not treat two one-fin instances
exactly as one 2-fin device, and the slowest point shows it most.

## Share of the phase spacing

To see each group's share, the spacing deck was run with the offsets of one group of devices only, drawn from
the bench's own seeds 1101 to 1110 and device names, at the nominal lock of tt (band 1, `vctrl` 0.343 V), and
each run was moved onto lock along the nominal line's sensitivity as the bench does for a single run. This
check uses a development script outside the repository. Sigma of one interval, schematic, tt:

| devices | before (bd3d212) | after (4474283) |
|---|---|---|
| every line stage device | 1.11 ps | 0.74 ps |
| edge devices | | 0.71 ps |
| cross-couple `Nxp`, `Nxn` | | 0.24 ps |
| fixed loads `Nf*`, `Ng*` | | 0.10 ps |
| band switches and code inverters | | 0.03 ps |
| output restorers `xb0` to `xb8`, for scale | 1.81 ps | 1.82 ps |

The loads and switches do not matter, so they stay single instances. The cross-couple carries about a tenth of
the stage's variance. It cannot be split, because one fin is its smallest size and a larger one lets the taps
drift apart at ss_hot (note in the cell), so it stays as it is.

## Spacing bench

With the stage split and the phase buffers rebuilt (53cd135), against bd3d212, schematic, 20 seeds:

| corner | error before / after (ps) | sigma of one interval before / after (ps) | seeds locked after |
|---|---|---|---|
| tt | 7.00 / 6.15 | 2.24 / 2.18 | 20 |
| ss_hot | 5.22 / 4.58 | 1.94 / 1.88 | 14 |
| ff_cold | 8.80 / 6.45 | 2.76 / 2.69 | 20 |

At ss_hot the same six seeds (1101, 1102, 1107, 1115, 1119 and 1120) are held by no band before and after,
which is the regulator's offset. The restorers still carry most of the variance (1.81 ps of it at
tt), so the limit of 4 ps is still missed at every corner.

## Budget missed

The stage's share of one interval is 0.74 ps against a budget of 0.6 ps. With the fins held, the split can
only divide each device's variance by its fin count (2 or 3), which took the stage's variance from 1.23 to
0.55 ps², and the edge devices alone still give 0.71 ps.

The fix is more instances, which means more fins. Doubling every edge device, load and band capacitor of the
stage should keep its delay and halve its variance, to about 0.52 ps by the table above (not run). It doubles
the stage current, so the regulator's replica (now half of `Npp`) and the pump current mirrored from it must be
rescaled with it, and it adds another 200 transistors to every whole-macro transient.

## Run time

The flattened macro went from 1176 to 1376 transistors, but from 3014 to 1972 elements, because the rebuilt
phase buffers drop the kit cells' extraction networks. The nominal tt run of the spacing deck takes the same
2031 to 2036 Newton iterations over 518 time points on both commits. The benches' own CPU seconds, taken while
other work shared the machine, moved both ways and say little:

| bench, corner | bd3d212 (s) | 53cd135 (s) |
|---|---|---|
| spacing, tt | 426.5 | 681.8 (521.0 on 4474283) |
| spacing, ss_hot | 625.7 | 452.6 |
| spacing, ff_cold | 591.2 | 658.5 |
| line, tt | 248.0 | 306.8 on 4474283 |
| line, ss_hot | 335.5 | 251.0 |
| line, ff_cold | 413.5 | 358.8 |

A quiet machine is needed to put a figure on the cost. The transistor count, which sets most of it, grew by 17%.
