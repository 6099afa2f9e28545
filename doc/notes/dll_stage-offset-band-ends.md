# dll_stage: band ends for the regulator offset allowance

The line bench reads band 0 at `vhi` less an allowance and band 3 at `vlo` plus it, where the allowance is the
30 mV limit of `regulator_offset` divided by the regulator gain (d `vreg` / d `vctrl`) of that band over the
sweep's outermost interval under the running line. The gain is 0.78 to 0.81, except band 3 near `vlo` at
ss_hot (0.675), so the allowance is 37.4 to 38.6 mV and 44.4 mV there. Each offset point moves `vreg` by 29.3
to 30.1 mV, so the chord gain holds over the allowance.

| figure (line bench, schematic, f2248fe) | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band 0 at `vhi` (ps) | | 176.08 | 233.67 | 138.43 |
| band 0 at `vhi` less the allowance (ps) | at most 250 | 185.18 | 246.58 | 145.42 |
| band 3 at `vlo` (ps) | | 472.48 | 556.50 | 352.40 |
| band 3 at `vlo` plus the allowance (ps) | at least 333 | 416.04 | 526.35 | 307.07 |

The fast end meets its row by 3.4 ps at ss_hot. The slow end misses by 25.9 ps at ff_cold, where band 3 falls
at about 1200 ps/V just above `vlo`.

## Trials

Each trial swapped a copy of `dll_stage` into the netlist of the signoff run at the corner and ran the line
deck through `linechar.characterise` at the points in the table (f2248fe, schematic, 80 steps a cycle, runs in
`build/range-try`, not kept). The unchanged cell repeats the signoff figures to 0.01 ps. "out1" has the output
fixed load (`Nfp`, `Nfn`, `Ngp`, `Ngn`) at one fin instead of two, and "caps +N%" scales all four band
capacitors by that much.

| stage | band 0 at `vhi` less 38.59 mV, ss_hot (ps) | floor, band 0 at `vhi`, ff_cold (ps) | band 3 at `vlo` plus 37.47 mV, ff_cold (ps) | band 3 at `vlo`, ss_hot |
|---|---|---|---|---|
| unchanged | 246.58 | 138.43 | 307.06 | 556.50 ps |
| out1 | 234.85 | 132.06 | 299.11 | 554.38 ps |
| mid-node load (`Nfm*`, `Ngm*`) at 2 fins | 231.11 | 129.38 | 293.26 | |
| caps +30% | 246.58 | 138.43 | 322.49 | tap 8 lost |
| out1, caps +30% | 234.85 | 131.21 | 314.11 | tap 8 lost |
| out1, caps +50% | | | 324.50 | tap 8 lost |
| out1, caps +60% | | | 329.58 | |
| out1, caps +80% | | | 339.43 | tap 8 lost, also at `vlo` plus 44.42 mV |
| out1, caps +100% | | | 378.60 | |
| out1, caps +50%, band switches doubled | 241.66 | 135.44 | 354.30 | tap 8 lost |
| out1, extra lvt gate loads behind the switches (2 and 4 fins a node) | | | 343.29 | tap 8 lost |
| out1, band capacitors replaced by lvt gate loads, 4 + 4 fins on the unit nodes and 8 + 8 on the double ones (out1gate8) | | | 337.19 | 550.81 ps |
| out1, as out1gate8 with 5 + 5 and 10 + 10 fins | | | 358.26 | tap 8 lost |

The whole line bench with out1 and with out1gate8 (run by hand with the signoff header of the corner, all
points running) gave:

| figure | limit | ss_hot, unchanged | ss_hot, out1 | ss_hot, out1gate8 | ff_cold, unchanged | ff_cold, out1 | ff_cold, out1gate8 |
|---|---|---|---|---|---|---|---|
| band 0 at `vhi` less the allowance (ps) | at most 250 | 246.58 | 234.78 | 234.79 | 145.42 | 138.00 | 138.05 |
| band 3 at `vlo` plus the allowance (ps) | at least 333 | 526.35 | 517.68 | 517.51 | 307.07 | 299.12 | 337.52 |
| delay floor (ps) | at least 125 | 233.67 | 222.33 | 222.35 | 138.43 | 132.06 | 131.20 |
| band 3 at `vlo` (ps) | | 556.50 | 554.38 | 550.81 | 352.40 | 344.00 | 378.98 |
| band overlap (%) | at least 10 | 62.01 | 60.42 | 56.31 | 78.90 | 78.62 | 65.74 |
| beta, least to largest | | 0.082 to 0.160 | 0.096 to 0.157 | 0.086 to 0.151 | 0.152 to 0.224 | 0.150 to 0.207 | 0.146 to 0.221 |

## Fast end

The fixed loads slow band 0 by the same share at every corner. Band 0 at `vhi` less the allowance at ss_hot stays 1.78 times the floor at
ff_cold in every trial, against the 2.0 that 250 ps and 125 ps allow, so the spare can be split. Out1 leaves
15.2 ps at the fast end and 7.1 ps on the floor, which keeps room for heavier restorer inputs and wires at the
fast end. It costs 8 ps at the slow end.

## Slow end

More band capacitance reaches 333 ps at ff_cold only at about +70% (with out1), and every trial that added
band 3 delay through capacitors or stronger switches lost tap 8 edges in band 3 at `vlo` at ss_hot. That point
is the longest line that still runs (556.5 ps, tap 8 at 71% duty, note "dll_stage: band 3 at vlo at ss_hot").
The rows need band 3 at `vlo` at ss_hot over band 3 at `vlo` plus the allowance at ff_cold to stay below about
556.5 / 333 = 1.67, and it is 1.81 today (1.85 with out1). Ideal band capacitors move with `cap_scale`, 1.2 at
ss_hot against 0.8 at ff_cold, which is most of that spread.

Gate loads in place of the band capacitors do not follow `cap_scale`. With out1gate8 the spread falls to 1.63,
and both ends and every point of the line bench hold at ss_hot and ff_cold, with 4.5 ps at the slow end and
15.2 ps at the fast end. At tt it gives 176.28 ps at the fast end, 427.41 ps at the slow end, a floor of
167.59 ps, 66.90% overlap and beta from 0.145 to 0.181. The margin is thin both ways, since 25% more gate fins
lost tap 8 at ss_hot again.

Out1gate8 is not in the cell yet, for three reasons:

- It has 8 more transistors and 4 fewer capacitors in each stage, so 88 more transistors in the line's 11
  stages, and their threshold mismatch adds to the spacing error of the slower bands. The spacing and model
  benches have not run with it.
- K no longer follows `cap_scale` as the filter does, so beta falls by about 10% in the slower bands at
  ss_hot (0.1332 against 0.1487 in band 3 at `vmid`).
- The gate loads are slow to simulate. The band 3 line run at `vlo` at tt took 19.9 and 24.6 s of CPU against
  12.0 and 15.0 s for the unchanged cell (two runs each, one after the other), and band 0 at `vhi` took 18.0
  and 18.9 s against 17.4 and 16.2 s. The line bench by hand took 489 s at tt against 252 s from signoff,
  under other load, so every bench that carries the line would grow by a third or more.

A stage that keeps its duty for a longer line at ss_hot (the duty error grows about 1.27 times a stage there),
or a smaller regulator offset, would give this end more room without these costs. Out1 alone is not applied,
since it moves the missed row further off.

## Check levels inside the window

We repeated the drift runs of the note "dll_bias: check levels against the line's temperature drift" on the
present cell (tt process, 0.7 V, the same trial deck with `.temp` set, f2248fe, schematic). From -40 to 125 °C
the line slows by 40.9, 46.4, 49.8 and 55.4 ps at `vmid` in bands 0 to 3, by 41.5 to 59.9 ps at `vhi` and by
-1.7 to 8.9 ps at `vlo`. Band 0 sets both check levels. The high one is where band 0 at -40 °C is as slow as
at `vhi` and 125 °C (0.315 V, 135 mV below `vhi`), and the low one is where band 0 at 125 °C is as fast as at
`vlo` and -40 °C (0.216 V, 16 mV above `vlo`). With both checks there, each band accepts these delays:

| search at | band 0 (ps) | band 1 (ps) | band 2 (ps) | band 3 (ps) | gap 0/1, 1/2, 2/3 (ps) |
|---|---|---|---|---|---|
| -40 °C | 199.4 to 269.1 | 239.7 to 330.2 | 269.4 to 373.8 | 308.2 to 431.9 | 29.4, 60.9, 65.6 |
| 25 °C | 219.9 to 283.8 | 263.1 to 345.6 | 294.4 to 389.6 | 336.6 to 447.5 | 20.7, 51.2, 53.0 |
| 125 °C | 239.7 to 286.9 | 285.0 to 345.9 | 318.2 to 388.2 | 362.1 to 442.8 | 1.9, 27.7, 26.1 |

A positive gap is an overlap. At tt the present bands just cover the drift, with 1.9 ps between bands 0 and 1
at 125 °C, so the overlap of bands 0 and 1 must grow by the margin wanted at the other processes. The range
ends fail first. With the checks at the same fraction of each corner's window, band 0 at the high check at
ss_hot runs at 287.02 ps, and 310.01 ps with the offset allowance taken off as well, which is 2.07 and 2.24
times the ff_cold floor against the 2.0 that 250 ps and 125 ps allow. Band 3 at the low check at ff_cold runs
at 330.77 ps, and 291.23 ps with the allowance, which needs 14% more delay at the slow end that already loses
edges at ss_hot. No overlap or load size makes fixed check levels work at both ends.

A lock found at 125 °C can only get faster as the die cools, and one found at -40 °C only slower. A high check
that moves inside in proportion to 125 °C less the temperature, and a low check that moves inside in proportion
to the temperature above -40 °C, leave `vhi` at ss_hot and `vlo` at ff_cold to the offset allowance alone. At
25 °C such checks sit at 0.368 V and 0.206 V, and the gaps at tt become 47.1, 83.5 and 91.2 ps at -40 °C,
57.0, 93.7 and 103.5 ps at 25 °C and 53.5, 86.5 and 95.0 ps at 125 °C with the present bands. The bias would
need a temperature-dependent check level for this, which has not been designed.
