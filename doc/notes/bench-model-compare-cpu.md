# Model and compare benches: where the CPU goes

The model bench fits the loop model from block runs at one corner and then runs the model, and the compare
bench repeats the fit around its own lock point before it steps the whole transistor macro. Almost all of
their CPU is ngspice. The Icarus runs of the model take about a second each.

## Runs at tt

The table lists the ngspice runs of one model bench (c26157f) and one compare bench (82c7850) at tt, each
run's wall time on a shared 8-core machine with `CAPVANE_JOBS=1`. The sums (317 and 467 s) match the benches'
own `cpu_s` (316.7 and 467.1).

| run | model (s) | compare (s) | what it is |
|---|---|---|---|
| line stairs, 4 bands of 5 levels | 197 | | one transient a band, 39 cycles at a 2.5 ps step |
| band runs at `vmid` | | 38 | one stair each in bands 1 and 2, and a third band only when both lie on one side of 250 ps |
| wide curve of the lock band | | 33 | 3 stairs from `vmid` towards the window's end |
| path stairs | | 57 | 8 stairs 5 mV apart, 30 mV under the lock point to 5 mV over it |
| step run (regulator lag, line gain, lead share) | 57 | 46 | two line copies, 19 cycles |
| PFD copies | 44 | 40 | seven copies of PFD, pump, regulator and bias, 1.125 ns at a 1 ps step |
| pump, filter, leakage, preset, levels, regulator AC | 18 | 17 | |
| transistor step | | 236 | the whole macro, 46 cycles at a 1 ps step |

Every line run spends about 112 time points a cycle, 100 of them set by the 2.5 ps step limit, so its cost
goes with its cycles.

## What was cut

The PFD copies were measured over the third and fourth cycles after the enable. The third cycle alone gives
every gain within 0.01% of that mean at tt, so the run now ends half a cycle after it, and the overlap takes
the pulses of the second and third cycles (0.001 ps from the old figure). A run of the old and the new deck
side by side took 45.8 and 36.2 s.

The compare bench chose its band from line runs of 13 cycles at `vmid` in all four bands. It now runs one
stair of 9 cycles (the stair runs' own settling) in bands 1 and 2 and adds band 0 or band 3 only when both
lie on the same side of one period, since the delay rises with the band. At tt the delays at `vmid` agree
with the old runs within 0.003 ps, and a pair of old and new runs took 16.7 and 11.9 s.

## What was tried and left

- A 5 ps step limit on the line runs. The stair run collapsed at the clock driver after 8.7 ns, and the step
  run's gain moved by 1% and its lag by 1.5 ps at tt.
- A 2 ps step limit on the PFD copies. The gains at 1, 3 and 8 ps moved by 3 to 6%.
- Ending the step run one to four cycles earlier. The lag moved from 44.5 ps to 44.3, 43.7, 42.4 and 40.1 ps.
- Taking the wide curve's `vmid` point from the band run. Each stair's mean `vreg` and line current feed the
  regulator's AC run, and they depend on how the stair was reached, so at ss_hot the fitted line gain moved
  from 407.9 to 405.3 ps/V and the step error from 5.53 to 5.80%.

With the line runs at their present step, a corner of the model bench cannot drop much below 300 s unless
the bands are fitted from fewer levels, which moves the curves that the bandwidth, relock and hold figures
are read from.
