# Benches: a PWL replay of the held line quartered the small deck's step

The interpolator bench's small deck first replayed the held line's taps and `vreg` as PWL sources that repeat
one period (`r=0`), 109 points a period on the grid of the full-line run. A named-pair run of 11.5 ns at
ss_hot took 21,348 time points and 134 s of CPU, an average step of 0.54 ps against the 2.5 ps limit. ngspice
cuts the step to a tenth of the breakpoint spacing at every PWL breakpoint, and the tile put one every 2.5 ps
or less. The same tile as behavioural sources (`pwl()` of the time folded into one period) sets no
breakpoints, and the same run took 5,008 points and 38 s. The held delays of codes 31 and 32 moved by 0.31 and
0.32 ps with the coarser steps, which is the step's own error that the full line has too, and the named first
edges by 0.05 LSB at most. The bench writes behavioural sources.

The small deck also would not find its operating point with the taps at their replayed start values: gmin and
source stepping failed, with singular-matrix warnings on the drains of cut blocks' load devices (`nxdiv_b1`,
`nxfl_acp`, `nxwin_l2`). It now starts as the full-line deck does, from the bias operating point with every
other node clamped by the 30 ps uic listing run (note "Benches: the uic start kicks the OSDI devices").

Both figures come from the schematic, through the bench's own functions on the working tree that became
h-interp's dd3f17f, at ss_hot, 4 GHz, band 0 and a held vctrl of 0.3716 V, with the replay taken from a lock
run at that vctrl. They were not run at another corner.
