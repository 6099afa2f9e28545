# Loop: bandwidth spread over corners

The loop's bandwidth follows beta = K * I_CP / C. With the filter as one 150 fF capacitor, beta ran from
0.165 (ss_hot, vhi) to 0.502 (ff_cold, vlo) in the line bench, and the model's bandwidth from 0.039 of the
input (ss_hot, 4 GHz) to 0.171 (ff_cold, 3 GHz). The rows allow 0.025 to 0.1, a ratio of 4, so no single
scale of I_CP could meet both ends. Two things made the spread. K times I_CP moves only 1.3 to 1.5 times
from ss_hot to ff_cold, but the capacitor moves with `cap_scale` the other way (0.8 at ff_cold, 1.2 at
ss_hot), because the line's own loads are mostly gate capacitance and do not cancel it. Within a corner K
rises about 3.8 times from vhi to vlo while I_CP falls only 2.25 times, so beta peaks at vlo, and at ff_cold
a 3 GHz input locks in band 3 right there.

We made three attempts. Each was run through the model bench (fitted at the corner), and the kept one also
through the line and pump benches. Every figure below is from the schematic.

## Attempt 1: gate capacitor in the filter

The filter was 60 fF times `cap_scale` in parallel with 600 fins of `pmos_lvt` at l=100n, with the gate
on `vctrl` and source, drain and bulk on vdd. Its source-to-gate voltage is 0.5 V at vlo, where it is in
strong inversion, and about 0.25 V at vhi, near threshold, so it gives more capacitance where K is steepest.
It also does not follow `cap_scale`, and the FF model gives it nearly twice the capacitance of the SS model
at the same bias, which is the direction the corners need. The measured small-signal capacitance of the
filter node, pump idle, is:

| corner | vlo | vmid | vhi |
|---|---|---|---|
| tt | 190.5 fF | 172.3 fF | 126.7 fF |
| ss_hot | 171.9 fF | 161.6 fF | 140.9 fF |
| ff_cold | 230.9 fF | 199.8 fF | 109.1 fF |

The line bench now takes beta from this measured capacitance at vlo, vmid and vhi (an AC run at 10 MHz on
the pump's filter node at the corner), not from the drawn capacitor.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| beta, line bench, least to largest | 0.261 to 0.294 | 0.211 to 0.259 | 0.246 to 0.342 |
| bandwidth at 3 / 4 GHz, model bench | 0.0695 / 0.0723 | 0.0701 / 0.0535 | 0.0657 / 0.0514 |
| relock after standby (cycles) | 26 | 29 | 26 |
| filter leakage, worst (nA) | 1.03 | 4.05 | 0.60 |
| pump mismatch, worst (%) | 0.14 | 0.60 | 0.07 |

Band 3 at vlo still loses edges at ss_hot, so that point has no beta, as before. The gate capacitor leaks
about 1.5 nA at ss_hot, so the filter's hold time there falls from 430 ns to 240 ns (89 divided cycles of
the slowest input). The logic's preset after 128 divided cycles of standby no longer falls inside the hold,
so a standby of 89 to 128 divided cycles at ss_hot ends with more than 5 ps of drift. Relock after 1 us of
standby is still 29 cycles in the model, because the filter is preset to `vmid` long before that. Note that
about 60% of the filter is now referred to vdd, so supply ripple reaches `vctrl` in that share. The preset
also takes longer (4.9 ns against 2.4 ns at ss_hot).

The model bench used to read the filter as `Cfilt` times `cap_scale`, which now gives only 48 to 72 fF.
It must take the filter's measured capacitance against `vctrl` instead. The model figures above come from
runs that measured the filter at every pump level, kept `filter_ff` at its vmid value, and scaled the pump
and leakage currents at each level by C(vmid) / C(level), which moves `vctrl` exactly as the real filter
does.

## Attempt 2: reference offset on vctrl

With the 150 fF capacitor restored, a one-fin `pmos_lvt` (l=40n) from vdd into `icp`, gate on `vctrl`, takes
part of the replica current away from the reference diode. It carries about 15 uA at vlo and ff_cold against
a replica current of 22 uA, and almost nothing at vhi, so I_CP falls much faster towards vlo and at the fast
corner.

| figure | ss_hot | ff_cold |
|---|---|---|
| I_CP in band 0 at vlo / vhi (uA) | 28.2 / 81.7 | 29.7 / 204.3 |
| beta, least to largest | 0.115 to 0.200 | 0.158 to 0.392 |
| bandwidth at 3 / 4 GHz, model bench | 0.0410 / 0.0370 | 0.0638 / 0.0919 |
| relock after standby (cycles) | 32 | 32 |

The beta figures take K from the line runs of attempt 1 (the line does not contain the pump) with the pump
currents of these model runs. Both rows are met at both corners, but 4 GHz at ff_cold sits 8% under its
limit, and beta spans 3.4 times over the two corners, against 1.6 times with attempt 1. At vlo and ff_cold
the reference diode carries only a third of the replica current, so I_CP there is the difference of two
similar currents and follows the threshold of one fin. We did not keep it. Its tt corner was not run.

## Attempt 3: pump current scaled down

With the 150 fF capacitor restored, the reference diode was drawn with 15 fins and the band fingers with 4
and 7, so I_CP falls to about 0.8 of its value in every band and the highest beta at ff_cold to about 0.40.

| figure | ss_hot | ff_cold |
|---|---|---|
| beta, least to largest | not run | 0.245 to 0.403 |
| bandwidth at 3 / 4 GHz, model bench | not run | 0.1275 / 0.0808 |

The beta figures are formed as in attempt 2. At ff_cold and 3 GHz the bandwidth is still above a tenth of
the input. Scaling further does not help. Rerun with scaled pump currents, the fitted ff_cold model meets the
row only below about 0.7 of the original current, and there the fitted ss_hot model gives 0.024 at 4 GHz. The ss_hot model bench was not run for this attempt. The fitted ss_hot model,
rerun with 0.8 of the pump current, gives 0.046 and 0.028. We did not keep it.

## Outcome

Attempt 1 met both bandwidth rows at every corner in the model, with the bandwidth between 0.051 and 0.072
of the input, but at first it could not go into the cell. The transistor benches that start the loop from a
preset (loop, compare and pairing) placed `vctrl` with an initial condition and ngspice's `uic` start, which
leaves the gate capacitor's internal nodes at 0 V, so they stepped to vdd in the first time point and kicked
the filter (0.362 V became 0.499 V in the compare bench at tt). The benches now start from an operating point
with every node clamped (note "Benches: the uic start kicks the OSDI devices"), the preset holds, and the
gate capacitor is in the cell. The loop bench at tt and 4 GHz, run from the same preset with both filters,
gave a static error of 1.840 ps with the 150 fF capacitor and 1.839 ps with the gate capacitor.

With the gate capacitor in the cell, the model bench (`signoff sim` at each corner, model fitted on the
schematic) gives these bandwidths as fractions of the input:

| corner | 3 GHz | 4 GHz | filter at vmid | relock (cycles) |
|---|---|---|---|---|
| tt | 0.0729 | 0.0751 | 172.3 fF | 26 |
| ss_hot | 0.0739 | 0.0552 | 161.6 fF | 29 |
| ff_cold | 0.0644 | 0.0497 | 199.8 fF | 25 |

Both bandwidth rows are met at every corner. The filter leaks 3.5 nA at ss_hot and holds for 233 ns (87
divided cycles of a 3 GHz input), so the logic now presets it after 64 divided cycles of standby.

After the line stage lost its input pair's cross-couple, the whole sign-off run gave 0.062 / 0.099 at tt,
0.062 / 0.049 at ss_hot and 0.054 / 0.059 at ff_cold (3 / 4 GHz), and a hold of 213 ns (79 divided cycles)
at ss_hot. The tt figure at 4 GHz now sits 1.5% under its limit.

The planted fault with the reference diode drawn at 48 fins applies to either filter. Rerunning the fitted
models of attempt 1 with the pump currents scaled by the fault's mirror ratio (a quarter to three eighths)
gave a bandwidth at 4 GHz of 0.009 to 0.015 at the three corners.
