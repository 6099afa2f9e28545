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

The whole line bench with out1 (run by hand with the signoff header of the corner) gave at ss_hot 234.78 ps
at the fast end, overlap 60.42% (62.01% before) and beta from 0.096 to 0.157, and at ff_cold a floor of
132.06 ps, overlap 78.62% (78.90%), beta from 0.150 to 0.207 and 299.12 ps at the slow end. Every point ran at
both corners.

## Fast end

The fixed loads only scale band 0. Band 0 at `vhi` less the allowance at ss_hot stays 1.78 times the floor at
ff_cold in every trial, against the 2.0 that 250 ps and 125 ps allow, so the spare can be split. Out1 leaves
15.2 ps at the fast end and 7.1 ps on the floor, which keeps room for heavier restorer inputs and wires at the
fast end. It costs 8 ps at the slow end.

## Slow end

More band capacitance reaches 333 ps at ff_cold only at about +70% (with out1), and every trial that added
band 3 delay lost tap 8 edges in band 3 at `vlo` at ss_hot. That point is the longest line that still runs
(556.5 ps, tap 8 at 71% duty, note "dll_stage: band 3 at vlo at ss_hot"). The rows need band 3 at `vlo` at
ss_hot over band 3 at `vlo` plus the allowance at ff_cold to stay below 556.5 / 333 = 1.67, and it is 1.81
today (1.85 with out1). Ideal band capacitors move with `cap_scale` (1.2 against 0.8), and gate loads behind
the switches also lost edges. The slow end can be met only after the stage keeps its duty at ss_hot for a longer
line (the duty error grows about 1.27 times a stage there), or when the regulator offset and its allowance
shrink. Out1 is not applied alone, since it moves the missed row further off.

## Check levels inside the window

The note "dll_bias: check levels against the line's temperature drift" puts the check levels 141 mV below
`vhi` and 47.5 mV above `vlo` at tt. Scaled to each corner's window and added to the offset allowance, they
would ask for the following (estimated from the line bench curves above, not run):

- Fast end at ss_hot: band 0 at about 0.255 V gives about 314 ps, so band 0 would have to be 20% faster.
  That is 2.27 times the ff_cold floor (2.10 without the allowance), which no load sizing brings to 2.0.
- Slow end at ff_cold: band 3 at about 0.297 V gives about 268 ps and needs 24% more delay to reach 333 ps, with band 3 at
  ss_hot already at its longest running line.
- Overlap: at 125 °C bands 0 and 1 leave a gap of 16.8 ps and bands 2 and 3 touch with 0.7 ps. The band
  0 to 1 step at `vmid` must fall from 46.6 ps (18.8%) to at most 29.8 ps (12%), which at tt raises the
  overlap of bands 0 and 1 from 75% to about 88%. With every step at 12%, four bands span 1.40 where they
  span 1.58 now, and covering the slow end as well needs about seven bands, so a third band bit.

Fixed check levels therefore fail at both ends whatever the overlap. Since at 125 °C the line can only get
faster and at -40 °C only slower, a high check that moves towards `vhi` as the die heats and a low check that
moves towards `vlo` as it cools would leave the corners with the allowance alone. Such levels and the overlap
they need at 25 °C have not been run.
