# dll_ldo: bandwidth spread over the corners

With 10 pF on `vreg`, the regulator bench gave 420 to 760 MHz from `vctrl` to `vreg` at tt but only 105 to 165 MHz at ss_hot, against loop bandwidths of 231 and 136 MHz, so the ratio was 1.8 at tt and 0.8 at ss_hot. With the loop broken at the feedback divider we found three causes. The error amplifier's gain is 7.5 at ss_hot and 35 at ff_cold, so the loop's crossover moves by about 5 over the corners. Cutting the capacitor to 3.3 pF gave 260 MHz at ss_hot but left 21 degrees of phase margin at tt and 5 at ff_cold, because the pole at the amplifier's output `x` falls to about 0.7 GHz at ff_cold. The 2 fF across the upper feedback resistor raised the feedback factor from 0.5 towards 0.8 above a few hundred MHz, so the closed-loop gain fell to 60% there while the loop itself still had gain. The 330k reference node also made a pole near 0.5 GHz in the `vctrl` path.

We now put 2.6 pF in series with 70 ohm on `vreg`. The resistor's zero cancels the pole at `x` (0.6 GHz at ss_hot, 1.4 GHz at ff_cold), the feedforward capacitor is 0.7 fF, and the reference divider has a capacitor across each leg at one time constant. The static transfer and the quiescent current are unchanged. The running line now leaves at most 13 mV of ripple on `vreg` (ff_cold), and the droop when it starts is 20 mV at most (ss_hot).

## Figures

From `signoff sim` of the regulator bench at each corner, schematic, with five line runs a band:

| corner | least bandwidth (MHz) | loop bandwidth (MHz) | ratio | least phase margin (deg) | CPU (s) |
|---|---|---|---|---|---|
| tt | 1464 | 259 | 5.66 | 68.4 | 1084 to 1262 |
| ss_hot | 366 | 140 over 11 points | no figure (2.61 over 11 points) | 98.3 | 826 |
| ff_cold | 5332 | 410 | 13.0 | 51.8 | 813 to 941 |

The bench with eight line runs a band gave 5.67 and 68.4 at tt, so the figures there moved by less than 0.3%.

## Band 3 at vlo at ss_hot

At ss_hot band 3 at `vlo` (0.19 V, `vreg` 0.39 V) the line is about 600 ps long, 2.4 periods at 4 GHz, and loses edges, so K and beta are not measured there and the bench prints no ratio. The line bench loses the same point. The regulator is not the cause: `vreg` sits at 0.390 V within about 1 mV once the line runs, with no ringing, only 10 mV below tt's at `vlo`. A higher floor would cost ff_cold's longest delay, which is 360 ps against the specification's 333 ps at about 1.7 ps per mV of `vreg`.

The cause is the stage at this slow point. The first stage turns the gate's VDD edges into a tap 0 with 57% duty, and from there each stage multiplies the duty error by about 1.4, so tap 8's short phase vanishes after five or six cycles. Trimming the input clock so that tap 0 sits at 52% or 46% only changed which phase vanished. At 0.21 V (`vreg` 0.403 V, 570 ps) the error levels off and the line runs. Doubling the load-bank switches made it worse, because their capacitance slows the line.

In a trial netlist, removing the input pair's cross-couple (`Nxmp`, `Nxmn` in `dll_stage`) kept band 3 running at `vlo` (555 ps, delays within 0.6%) and gave a ratio of 2.69 and a phase margin of 97.8 degrees at ss_hot, and 13.5 and 52.1 degrees at ff_cold. It shortens ff_cold's band 3 at `vlo` from 360 to 346 ps. Its beta at band 3 and `vlo` is only 0.094, because the delay bends there, so that point still runs close to its limit. That change is now in the cell (note "dll_stage: band 3 at vlo at ss_hot"), and with it and the gate-capacitor filter the regulator bench at ss_hot gives 2.32 and 97.8 degrees, so the row is met at ss_hot.

| attempt at ss_hot | ratio | phase margin (deg) |
|---|---|---|
| bench on linechar's deck, five runs a band, 8 cycles | none: band 3 at `vlo` drifted without losing an edge and gave a negative K | none |
| a point whose delays spread by more than 2% counts as lost | none (2.61 over 11 points) | 98.3 |
| trial `dll_stage` without the input pair's cross-couple | 2.69 | 97.8 |
| the same stage in the cell, with the gate-capacitor filter | 2.32 | 97.8 |
