# Model: step response against the transistor loop

The compare bench starts the transistor macro in lock at 4 GHz (band and `vctrl` from its own line runs),
enables the PFD ten cycles after the line, and lengthens the input period by 10 ps eight cycles later. The
same step is run on the model fitted at that corner. Both line delays are fitted with one exponential decay
from the second edge after the step, and the time constants are compared.

## Operating point and fit

At ss_hot band 0 reaches 250 ps only within about 4 ps of `vhi`, so the old points at `vmid` ± 50 mV never
bracketed one period and the bench stopped with "no band reaches 250 ps". The bench now runs its two extra
points on the side of `vmid` where the chosen band reaches one period (halfway to the window's end, and the
end itself). The step lengthens the line, so `vctrl` falls from the lock point and always has room. At tt
this moved the points from 0.275 and 0.375 V to 0.3875 and 0.45 V, and the model's figure from 1.852 to
1.711 cycles with nothing else changed, because the fitted curve's slope at the lock point changed.

At ff_cold (last whole sign-off run) the transistor response overshoots by about 7% of the step and rings
once, so one decay does not fit it. The fit still refuses it, and now prints the share of the variance it
leaves and each cycle's error.

The model starts the step in lock, so the transistor run must be settled too. The bench now fails unless the
last four line delays before the step lie within 1 ps of each other.

## What differs at tt

Cycle by cycle at tt (band 1, `vctrl` 0.362 V) the model and the transistors agree on the pump's first
correction within 3% (0.60 against 0.62 mV per ps of phase error) and on the first edge after the step
(1.33 against 1.26 ps). After that the transistor line moves further and overshoots by 0.3 ps, while the
model settles without overshoot.

Fitting the transistor run's line delay against its own `vctrl`, through a first-order regulator averaged
over each edge's transit, gives 525 ps/V and 140 ps, with 0.02 ps rms left over. The same fit on a line deck
(line, regulator and bias with `vctrl` stepped by 10 mV at the same point) gives 496 ps/V and 116 ps. The
line deck gives the same figures with the pump idle on `icp`, with the pump switching every cycle and at a
1 ps time step, so the difference comes from something in the macro that none of these decks has, and it
has not been found. With the macro's gain and time constant and the pump's 3% put into the model by hand,
the model matches the transistor response within 0.06 ps rms a cycle and gives 1.37 cycles, so the loop
equations themselves hold.

The line's start-up creep (`vreg` settles over about 3 ns from the operating point) also runs through the
transistor response. It is about 0.02 ps a cycle at the step and changes the fitted time constant by less
than 4%.

## Attempts

Each attempt is a whole compare bench run at tt on the same cells (the 150 fF filter), and each one keeps the
one before it. The transistor run is the same in all of them (1.381 cycles). The first row is the last whole
sign-off run, on older cells. In the bench-fix run the model source changed while it ran, so its model half
was rerun by hand from the run's own parameter file.

| attempt | change | model (cycles) | error (%) |
|---|---|---|---|
| before | points at `vmid` ± 50 mV, regulator pole scaled to a one-copy step | 1.852 | 34.2 |
| bench fix | points towards the window's end where one period lies | 1.711 | 23.9 |
| 1 | K at the lock point from the step run, step run against an unstepped copy | 1.776 | 28.6 |
| 2 | tap 0's share of the line's move measured (0.175, was 1/8), filter capacitance measured | 1.727 | 25.1 |
| 3 | regulator lag fitted beside its pole (25 ps and 94 ps, was 116 ps with no lag) | 1.708 | 23.7 |

Attempt 1 takes the line's slope at the lock point from the 10 mV step run instead of the curve through
three points, and runs that step beside an unstepped copy of the line so that their difference is free of the
start-up creep. The slope hardly changed (496 against about 500 ps/V from the curve), but without the creep
the regulator's pole moved from 1141 to 1369 MHz. A faster regulator lets the edge already in the line take
more of each correction, and the loop then decays more slowly, so the figure got worse.

Attempt 2 measures how far tap 0 moves when the line moves. The first and leading stages both run on `vreg`,
and the step run gives 0.175 of the line's move where the model had 1/8. It also reads the filter
capacitance with an AC run of the filter node, because part of the filter may become gate capacitance. With
the 150 fF capacitor the AC run reads 150.7 fF.

Attempt 3 lets the regulator start to follow a `vctrl` step only after a lag. The step run fits a lag and a
pole far better than a bare pole (0.014 against 0.052 ps rms at 20 ps of lag), and the model's first edge after
the step then matches the transistors' (1.22 against 1.26 ps). The decay after it is still too slow.

The model is kept at attempt 3, and the row stays missed at tt. The same forced `vctrl` step on the whole macro
with the PFD disabled gives 487 ps/V and 108 ps with a 20 ps lag, close to the line deck. So the macro's
plant only looks steeper and slower while the loop is correcting, and the model's block runs cannot see it.
The detector restorer measures 23 ps in the line deck against the 30 ps design value in `charge_delay_ps`.
It has not been changed yet. Using it would move the charge 7 ps earlier and the model's time constant by
about 2% further from the transistors'.

## Runs on the filter with gate capacitance

The kept model was then run on the current cells, where most of the filter is PMOS gate capacitance (172 fF
at `vmid` by the model's AC run). With the gate capacitance the `.ic` preset no longer holds the filter. At tt
`vctrl` starts at 0.499 V instead of 0.362 V, the line starts at 203 ps, and the loop is still pulling in when
the step comes (its last four delays before it are 243.5, 245.5, 246.6 and 247.0 ps). Those runs gave 20.4% at
tt (1.728 against 2.081 cycles), 2.3% at ss_hot (3.672 against 3.587) and 33.4% at ff_cold (2.346 against
3.129), and none of them is a step response from lock. They came before the settling check, which now turns
all three into errors. The compare bench needs a preset that holds the filter with gate capacitance, or a
longer hold before the step, before it can give a figure on these cells.

For that reason the filter went back to its 150 fF capacitor for a while. The model bench's filter table,
which it measures with an AC run, read 150.7 fF there.

## The clamped start

The benches then moved from the `uic` start to an operating point with every node clamped (note "Benches: the
uic start kicks the OSDI devices"), which holds the preset on the gate capacitor and also starts the
regulator and the pump's own devices where their operating point puts them. The gate-capacitor filter went
back into the cell. The model is still the one of attempt 3, refitted at the corner from block runs that now
start the same way. The compare bench at tt (`signoff sim` of the compare bench, schematic) settles before its
step and gives 18.44% (model 2.082 against 1.758 cycles on transistors), inside the 20% of the row. At ss_hot
it gives 12.24% (3.766 against 3.356 cycles). At ff_cold the transistor response is now a single decay, and
the row is missed at 52.53% (3.403 against 2.231 cycles, band 3 at vmid, 0.341 V), where the step run fits no
regulator lag and no pole below 30 GHz. The model is slower than the transistors at all three corners, more
so where the regulator is fastest, and the cause is still not found.

The line stage then lost its input pair's cross-couple (note "dll_stage: band 3 at vlo at ss_hot"), and the
whole sign-off run on that cell gave 33.38% at tt (2.309 against 1.731 cycles), 5.80% at ss_hot (2.825
against 2.999) and 41.81% at ff_cold (3.168 against 2.234). The faster stage moved tt away from the
transistors again, so the row is missed at tt and ff_cold.

## Fit along the step's path

In the last clean-clone run of the present cells the row gave 9.5% at tt, 7.8% at ss_hot and 19.0% at ff_cold
(model 3.975 against 3.342 cycles), on a fit with three defects. Each was confirmed on a run of the compare or
model bench before it was mended.

The line slope came from the 10 mV step run at the lock point and was set as the curve's slope at the lock
point, while the chord of a falling 10 mV step belongs 5 mV below it, and the loop travels about 20 mV. The
compare bench now runs the step band in 5 mV stairs of `vctrl` from 30 mV under the lock point to 5 mV over
it, and those points go into the model's table as they are. At tt (band 1, 0.338 V) a 10 mV step run's chord
gave 547.5 ps/V, while the stairs give 527.6 ps/V at the lock point and 558.9 ps/V over the 20 mV below it, and
the slope rises 0.59% per mV down that path. At ss_hot the same figures are 396.9, 385.6 and 407.1 ps/V (0.56%
per mV), and at ff_cold 618.7, 587.7 and 627.0 ps/V (0.67% per mV). The chords come from the compare runs with
one step, and the stairs gave the same slopes in every run.

At ff_cold the regulator's step fit sat on its 5 ps bound. Refitting the ff_cold step run of a compare run
with the old code lands on the bound (5.0 ps, lag 0) with the 3300 ohm stand-in's fall rate (89.7 mV/ns), and
still lands there (lag 10 ps) with the running line's own 194.7 µA (115.1 mV/ns). Two things hid the
regulator. Every edge after the step already sees the whole move, so only the edge in flight at the step
carries the response, and one edge cannot tell a pole from a lag. And the output capacitor sits behind its
56 ohm series resistor, so once the pass device is off, `vreg` drops at once by the line's current times that
resistor (about 10 mV at every corner) before it falls at the current over the capacitor. The pole now comes
from an AC run of the regulator loaded as the running line loads it (6699 MHz at the lock point at ff_cold),
the fall limit carries the drop, and the step run fits only the lag beside them. The run steps `vctrl` twice,
on a clock edge and half a period later, because in band 0 at ff_cold the line is so short that no edge is in
flight at the first step. The lag fit fails when it lands on either end of its range (0 to 50 ps). It did so in
the model bench at ff_cold (band 0 at `vmid`) while the fall limit still lacked the drop. The AC pole agrees
with a free fit of the step run at ss_hot (571 against 571 MHz) and is faster at tt (1966 against 1639 MHz).

The PFD's gain was one figure at ±8 ps in band 0. It is now measured at 1, 3 and 8 ps in the step's own band and
level, and the charge is divided by that band's pump current there. The gains are 1.444, 1.496 and 1.325 at
tt, 1.591, 1.595 and 1.462 at ss_hot and 1.420, 1.473 and 1.272 at ff_cold, so near lock the loop's gain is
about 9 to 16% above the ±8 ps figure at 3 ps.

The compare bench also prints the time constant from the area under each response over its first corrected
cycle (`area_tau_error_pct`, model against transistors) and the cycle-by-cycle rms difference of the two moves
(`rms_difference_ps`). All runs below are `signoff sim` of the compare bench on the schematic.

| corner | model (cycles) | transistors (cycles) | step_error_pct | area, model against transistors (cycles) | area_tau_error_pct | rms_difference_ps |
|---|---|---|---|---|---|---|
| tt | 2.537 | 2.651 | 4.31 | 2.498 against 2.569 | 2.77 | 0.184 |
| ss_hot | 3.057 | 3.272 | 6.56 | 2.776 against 2.794 | 0.67 | 0.184 |
| ff_cold | 3.315 | 3.332 | 0.53 | 3.295 against 3.195 | 3.12 | 0.127 |

The runs on the way there gave, at tt, ss_hot and ff_cold: 3.86%, 5.85% and a stop on the time constant's bound
with pole and lag both fitted to one step, and 3.17%, 5.95% and 1.68% with the AC pole and one step but no drop
in the fall limit. The row is now met at every corner. At ff_cold the transistors give 3.332 cycles against
3.342 in the clean-clone run, so the move there comes from the model's fit. Both time constants of the model lie
within 7% of the transistors' at every corner, and the two responses differ by 0.13 to 0.18 ps rms a cycle on a
10 ps step. The compare bench took 703, 596 and 730 s of CPU at tt, ss_hot and ff_cold in the final runs, with
other benches sharing the machine.

With the detector restorers' own routes to the early/late flop in the cells and the parameter files refitted
to them, `signoff sim` of the compare bench on 67a1fc9 gave 2.77%, 5.54% and 1.93% at tt, ss_hot and ff_cold
(area time constants 1.11%, 1.51% and 5.26% apart, rms differences 0.186, 0.199 and 0.127 ps), in 570, 535 and
576 s of CPU.
