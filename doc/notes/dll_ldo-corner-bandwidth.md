# dll_ldo: bandwidth spread over the corners

With 10 pF on `vreg`, the regulator bench gave 420 to 760 MHz from `vctrl` to `vreg` at tt but only 105 to 165 MHz at ss_hot, against loop bandwidths of 231 and 136 MHz, so the ratio was 1.8 at tt and 0.8 at ss_hot. With the loop broken at the feedback divider we found three causes. The error amplifier's gain is 7.5 at ss_hot and 35 at ff_cold, so the loop's crossover moves by about 5 over the corners. Cutting the capacitor to 3.3 pF gave 260 MHz at ss_hot but left 21 degrees of phase margin at tt and 5 at ff_cold, because the pole at the amplifier's output `x` falls to about 0.7 GHz at ff_cold. The 2 fF across the upper feedback resistor raised the feedback factor from 0.5 towards 0.8 above a few hundred MHz, so the closed-loop gain fell to 60% there while the loop itself still had gain. The 330k reference node also made a pole near 0.5 GHz in the `vctrl` path.

We now put 2.6 pF in series with 70 ohm on `vreg`. The resistor's zero cancels the pole at `x` (0.6 GHz at ss_hot, 1.4 GHz at ff_cold), the feedforward capacitor is 0.7 fF, and the reference divider has a capacitor across each leg at one time constant. The static transfer and the quiescent current are unchanged. The running line now leaves at most 13 mV of ripple on `vreg` (ff_cold), and the droop when it starts is 20 mV at most (ss_hot).

| corner | least bandwidth (MHz) | loop bandwidth (MHz) | ratio | least phase margin (deg) |
|---|---|---|---|---|
| tt | 1464 | 258 | 5.67 | 68.4 |
| ss_hot | 368 | 138 over 11 points | 2.66 over 11 points | 98.3 |
| ff_cold | 5331 | 410 | 13.0 | 51.8 |

At ss_hot band 3 loses edges at `vlo`, so its beta is not measured, and the bench prints no ratio there. The ff_cold figures come from the bench's AC steps rerun on the line runs of its sign-off run, whose capacitance step had failed.
