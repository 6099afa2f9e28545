# dll_stage: band 3 at vlo at ss_hot

At ss_hot band 3 at `vlo` (0.19 V, `vreg` 0.39 V, a line of about 555 ps) lost tap 8 edges after five or six cycles, so the line and regulator benches had no delay, K or beta there and the regulator bench printed no bandwidth ratio. The stage had an NMOS cross-couple on both its inverter pairs. We now keep only the output pair's cross-couple (`Nxp`, `Nxn`). Tap 8 then settles at 71% duty after about ten cycles and holds it over 22 cycles, and every line point runs at ss_hot, tt and ff_cold.

## What grows along the line

Taps p and n were measured at half of `vreg` with every tap saved. The common part of the duty error stays near +3.5% on every tap. The differential part (half of the p high time minus the n high time, in periods) changes sign from stage to stage and grows. It starts at about 0.01 on the gate's outputs and 0.03 on tap 0, from the first stage's VDD edges, and each stage multiplies it by about 1.35 with both cross-couples and 1.27 with the output one only. Without the input cross-couple, a deck with the band capacitors tied straight to the outputs (a diagnosis only, not a design) gave 1.16 at the same delay, and band 2 at `vlo` (511 ps) gave 1.10, so both the length of the line and the band switches add to it.

## Attempts

Scratch runs used the line bench's own deck (receiver, line, regulator, bias, 2.5 ps step) for one point at a time. Duty is the last cycle's tap 8 high time. The line bench figures are from `signoff sim` of the line bench at the corner, schematic.

| variant | band 3 at `vlo`, ss_hot | other points |
|---|---|---|
| unchanged cell | tap 8 lost after 2 cycles, growth 1.35 a stage | ss_hot band 0 at `vhi` 246.3 ps, ff_cold band 3 at `vlo` 361.5 ps (last whole run) |
| input cross-couple rvt | lost after 6 cycles | |
| input cross-couple at l = 80 nm | lost after 2 cycles | |
| input cross-couple made of PMOS to `vreg` | tap 8p runs (553 ps, 75%), but tap 6n falls to 20% and tap 8n loses edges | ff_cold 359.7 ps, ss_hot band 0 at `vhi` 242.5 ps |
| no output cross-couple | no tap 8 edge, tap 0 at 72% | |
| no input cross-couple, output cross-couple 2 fins | lost after 7 cycles | |
| no input cross-couple, output cross-couple lvt | no tap 8 edge, tap 0 at 61% | |
| no input cross-couple, output NMOS 3 fins | no tap 8 edge | |
| no input cross-couple, output PMOS 2 fins | no tap 8 edge | |
| no input cross-couple, PMOS cross-couple added on the output | lost after 5 cycles | |
| no input cross-couple, PMOS band switches doubled | runs at 539 ps, tap 8 at 86% and climbing | |
| with the input cross-couple, PMOS band switches doubled | lost after 1 cycle | |
| no input cross-couple (kept) | runs, 553 ps, tap 8 71%, tap 8n 25%, growth 1.27 a stage | see below |

Without the input cross-couple the stage is faster at every point, by 5% in band 0 at `vhi` at ss_hot, 4.6% in band 0 at `vhi` at tt and 2.5% in band 3 at `vlo` at ff_cold. At tt six of the twenty line runs had their step collapse at `clk_in` 3 ps after the start and ran again with a 1 ps limit, so the bench took 1679 s of CPU time against 1295 s for the unchanged cell.

| line bench | unchanged cell | no input cross-couple |
|---|---|---|
| ss_hot shortest delay (ps) | 246.3 | 233.44 |
| ss_hot longest delay (ps) | 535.0, band 3 at `vlo` lost | 556.57, no point lost |
| ss_hot least band overlap (%) | 60.2 | 61.92 |
| ss_hot beta, least to largest | 0.164 to 0.232, band 3 at `vlo` missing | 0.132 to 0.256 |
| tt shortest delay (ps) | 184.23 | 175.83 |
| tt longest delay (ps) | 486.18 | 472.70 |
| tt least band overlap (%) | 74.58 | 75.68 |
| tt beta, least to largest | 0.261 to 0.294 | 0.260 to 0.296 |
| ff_cold longest delay (ps) | 361.5 | 352.29 |
| ff_cold delay floor (ps) | 145.7 | 139.03 |
| ff_cold least band overlap (%) | 79.7 | 79.68 |
| ff_cold beta, least to largest | 0.297 to 0.499 | 0.243 to 0.341 |

The unchanged cell's tt figures are from a line bench run with the present filter. Its ss_hot and ff_cold figures are from the last whole run, before the filter became mostly PMOS gate capacitance, so their beta does not compare directly. Beta at band 3 and `vlo` at ss_hot is the least of all points, because the delay bends there (K of 766 ps/V in the line bench against 1056 ps/V in band 2).

With the kept cell the regulator bench at ss_hot gave a least bandwidth of 358.2 MHz (band 0 at `vlo`) against a loop bandwidth of 154.6 MHz, a ratio of 2.32, and a least phase margin of 97.8 degrees. The loop bandwidth comes from the largest beta, 0.243 at band 1 and `vmid`. The unchanged cell gave 2.61 over eleven points with the earlier filter, and the regulator bench has not been run on it with the present filter, so we do not know how much of the drop comes from the faster stage. At ff_cold it gave 5216 MHz (band 0 at `vlo`) against 210.9 MHz, a ratio of 24.7, and 52.1 degrees (band 3 at `vmid`), against 13.0 and 51.8 degrees for the unchanged cell with the earlier filter.

The tap skew bench at ss_hot (band 0, 247.5 ps) gave 0.377 ps over the 64 codes against 0.184 ps for the unchanged cell. The skew is the same for every code (0.374 to 0.377 ps), so it is an offset between the two detector restorers and not an interpolator effect. It still meets the specification's 0.5 ps, with less margin. We have not yet looked at which edge of tap 0 or tap 8 moved.

The loop bench at ss_hot and 4 GHz (preset band 0 at 0.3326 V, start 17.7 ps slow, code 12) locked with a static phase error of 2.17 ps on the stage outputs and 2.55 ps between the detector restorers, and 0.709 mW of analog power, against 2.08 ps, 2.20 ps and 0.729 mW for the unchanged cell in the last whole run.
