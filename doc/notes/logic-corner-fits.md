# Logic testbench: cases against the ss_hot and ff_cold fits

The logic bench used to close its 30 cases around the typical fit only. We ran them against the ss_hot and
ff_cold fits of the model bench (`signoff sim` of the model bench at each corner, schematic, cells of d79f50f),
and 26 and 29 of them passed. The logic was right in every failure. One case expected the wrong thing, and three
expected a lock that only the model's extrapolation of the band curves promised.

## Frequency step

`frequency_step` locks at 4 GHz, steps the input to 3 GHz and back, and expected a loss of lock on the first
step every time. That holds at tt, where band 0 covers 175.8 to 298.5 ps. At ss_hot the band found at 4 GHz
(band 0) covers 233.4 to 361.2 ps, and at ff_cold band 3 covers 191.8 to 352.3 ps, so both steps stay inside
the band. The loop tracked them without dropping lock, which is what it should do.

The case now derives what each step must do from the parameter file. A step loses lock when the locked band
cannot reach the new period at the check levels, or when the old delay is above the false-lock threshold at
the new period. It keeps lock when the band's fitted points cover the new period and the old delay is more than
5 ps under that threshold, and within 5 ps either outcome is accepted. The way back from 3 to 4 GHz falls in
that last group, because the fits carry the design value of 4/3 for the threshold and 333.3 ps is exactly 4/3
of 250 ps. The false-lock bench gives 1.37 to 1.39 periods on the schematic, so the transistor loop would track
that step.

## Band edge cases beyond the fitted points

At ss_hot the model bench's 4 GHz line runs lost edges in band 2 below 0.269 V and in band 3 below 0.348 V, so
the fit has three points for band 2 and two for band 3. Beyond its points the model carries the end slope on
for 50 mV and then holds the delay. Band 3 then gives 451.3 ps at `vlo` and band 2 gives 471.1 ps, so the
slowest band is faster than the one below it, which no line does (the line bench puts band 3 at `vlo` at about
556 ps at ss_hot).

Three cold starts failed on this. At 459.6 ps (`edge_b1_slow_plus`), 461.7 ps (`edge_b2_slow_minus`) and
460.3 ps (`edge_b3_slow_plus`) the binary search picked band 3, whose held delay at the low check level is
shorter than the period, so the logic set `search_fail` as designed. The cases expected a lock because band 2's
extrapolated end reached the period.

We kept the model as it is, because the search must preset the filter to `vlo` and `vhi` in every band, and
stopping at an unfitted point would stop most ss_hot searches. The cases now stay inside the fitted points:

- A band edge beyond the band's fitted points is taken at its last fitted point, and the case says so.
- A period is expected to lock only when some band's fitted points cover it, and to end in `search_fail` only
  when no band reaches it even with its extrapolated ends.
- Any other period depends on the extrapolation, so the case prints `not run` with its reason and never
  counts as a pass. The bench prints these as `not_run` beside `failures`.

A lock whose `vctrl` lies beyond its band's fitted points passes, but its case line says so.

## Results

Logic bench cases around the model in Icarus. The ss_hot and ff_cold fits and the second tt fit come from the
model bench on d79f50f's cells (schematic). The older tt file was fitted before the filter grew 1.6 times and
carries no cells fingerprint, so the bench now refuses it, and its row was run case by case.

| fit | before: passed, failed checks | after: passed, not run, failed checks |
|---|---|---|
| tt, older file | 30, 0 | 30, 0, 0 |
| tt, fit of d79f50f's cells | not run | 30, 0, 0 |
| ss_hot | 26, 9 | 28, 2, 0 |
| ff_cold | 29, 3 | 30, 0, 0 |

At ss_hot `edge_b1_slow_plus` (459.6 ps) and `below_range` are not run. `below_range` passed before only because
the held band 3 made 541.5 ps look out of reach. Both cases need band 2 and band 3 fitted at the bottom of the
window at ss_hot. Every period inside the specification's 250 to 333 ps runs at every corner's fit.
