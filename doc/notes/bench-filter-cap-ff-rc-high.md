# Benches: filter capacitance at ff_cold with R and C at 1.2

The line bench stopped at the crossing of ff_cold with every resistor and capacitor at 1.2 of nominal, after
all of its delay runs had finished. Its last deck, the filter capacitance from `pumpchar.filter_capacitance`
(four copies of regulator, bias and idle pump on one swept `vctrl`), found no operating point at the first
level, `vctrl` at 0.21 V. Gmin and source stepping left every node at NaN, the AC run at that level printed no
capacitance, and the bench exited with an error. The two other levels (0.341 and 0.4725 V) converged and gave
224 and 133 fF for every band. At this crossing the bias puts `vlo` at 0.21 V and `vhi` at 0.4725 V, against
0.19 and 0.4275 V at the sign-off corners.

The delays that the bench printed before the error all meet their rows (shortest 141.3 ps, longest 401.7 ps,
least band overlap 77.4%, floor 141.3 ps), but the run counts as failed because it did not finish. Raising the
DC iteration limit to 500 does not help this deck, unlike the bias levels at ss and -40 °C (note "Benches: bias
levels at ss and -40 °C"). The cause is not found yet, and the bench is unchanged.

The same deck, run by hand on this crossing's netlist with the later filter of four 240-fin gate devices and
96 fF (note "dll_cp: the larger filter had no operating point at ff_cold"), converges at every level. Six gate
devices had failed the same way in the model bench, so the solver seems sensitive to how the filter's gate
devices are split, and the crossing is run again with the later cell.
