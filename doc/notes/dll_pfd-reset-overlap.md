# dll_pfd reset overlap above the limit

The first reset loop (set node, OAI reset, disarm, pull-up fighting the still-armed stack) gave 25 to 27 ps of overlap at tt. The pull-up fought the evaluate stack until the disarm arrived, and the series PMOS of the OAI was slow on the set node's slow edge. We then disarmed with a two-high NMOS stack driven by the inverted set nodes and pulled the set node up through a PMOS gated by the armed node itself, which removed the fight. That gave 14.6 ps at tt and 16.4 ps at ss_hot in the dev testbench (1.2 fF per output, kit buffers on ref and fb). Output stages of 2 fins gave 9.9 ps at tt but let the pulses collapse below vdd/2 at ss_hot for errors of 5 ps and more, and a separate light loop inverter with the outputs buffered from it swung between collapsed and 20 ps wide pulses at ss_hot, so neither was kept.

## Behind the detector restorers

The pfd bench drives the cell from `dll_tapbuf` copies and loads it with the pump's switch gates. There the same cell gave 15.4 ps at tt and 19.8 ps at ss_hot. The restorer's edge into the PFD takes about 34 ps from 10 to 90% at ss_hot, so the set node fell slowly and the loop (set node, `xu`, armed node, set node, about 7.8 ps a step) started late. The up output is also slower than dn by about 2 ps, because the pump hangs its 16-fin PMOS idle switch on up and a 12-fin NMOS on dn.

Each attempt below was one zero-error run of the pfd bench's deck at ss_hot. The peak is that of up, the slower output, against a 0.665 V supply.

| attempt | overlap (ps) | up peak (V) | outcome |
|---|---|---|---|
| committed cell | 19.8 | 0.659 | full swing, too long |
| disarm stack 5 fins, set pull-up 7 fins | 15.9 | 0.644 | the `xu` step is now the slowest |
| and `xu` inverter 6 fins | 12.9 | 0.588 | up no longer reaches the rail |
| and set stack 3 fins | 11.1 | 0.542 | worse swing |
| slvt on the loop and the outputs, committed sizes | 15.7 | 0.639 | about 4 ps faster than lvt |
| slvt with the sized loop | 9.3 | 0.535 | the width difference grows 1.4 times as fast as the error, up reaches 0.584 V at 2 ps |
| separate slvt loop inverters (`lu`, `ld`) on the disarm stacks | 8.0 | 0.494 | the loop no longer waits for the outputs, but up rises 10.7 ps after the set node |
| set stacks clocked by the flop's own `refp` | 7.0 | 0.461 | up 5 ps behind dn, because `refp` also clocks the enable flop |
| own two-inverter stack clocks on ref and fb | 8.6 | 0.514 | the set node falls in 7 ps instead of 12, balanced |
| and output stages 6/5 fins with a 3-fin pass gate | 14.0 | 0.645 | full swing, the outputs load the set node again |
| and 5-fin falling output edges | 11.0 | 0.608 | |
| and 6-fin disarm, 4-fin loop inverter, 6-fin pull-up | 9.4 | 0.560 | kept, with the arming device moved to the stack clock |

The kept cell has 9.7 ps at ss_hot, 8.1 ps at tt and 6.4 ps at ff_cold in these runs. Its arming PMOS takes the buffered clock as well, because on the raw ref it could re-arm the flop while the delayed stack clock was still high. The reset is now shorter than the output stage needs at ss_hot, so at zero error up peaks near 86% of the supply and the widths grow with the error faster than the error itself. The pfd bench prints the dead zone and the longer pulse's peak at 2 ps of error for each corner.

## What the shorter reset costs

With the kept cell the pulses near zero error no longer reach the rail at ss_hot, and the shorter pulse narrows as the error grows, because the reset starts sooner once one flop is fully set. UP minus DN width therefore grows 1.3 to 1.5 times as fast as the error (1.33 at ff_cold, 1.38 at tt, 1.50 at ss_hot over a sweep of ±3 ps), where the committed cell gave 1.0 at tt. There is no dead zone (0.34 ps at most, which is the sweep's own step), and a 2 ps error gives a longer pulse that peaks at 92 to 93% of the supply at ss_hot. The pump sees the larger gain as a higher loop gain near lock, which the model's fit of the PFD does not yet hold. The dev testbench still shows the enable, refen retiming, force-up and disable working at tt and ss_hot.
