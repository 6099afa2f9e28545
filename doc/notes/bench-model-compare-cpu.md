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

## Line runs at 80 steps a cycle

The model bench's line runs (stairs and step run) now take 80 steps a cycle (3.125 ps) at tt and ss_hot, as
the line, regulator and spacing benches do. A stair run at tt then writes 3606 time points instead of 4386
and the step run 1760 instead of 2140, 18% fewer, and these two take about four fifths of the bench.

At ff_cold the band 0 stair run and the step run both collapsed at 3.125 ps and were repeated at 1 ps, so
that corner took 626.8 s. The fast corners keep 2.5 ps, and the ff_cold run below wrote the same parameter
file as before, digit for digit.

The compare bench keeps 2.5 ps at every corner. At 3.125 ps its step error at tt went from 2.76 to 2.82%, but
at ss_hot from 5.53 to 5.14%, more than the 0.3 points we allow it to move. The fitted line gain there came
out at 406.1 ps/V against 407.9.

| model bench figure | tt at 2.5 ps | tt at 3.125 ps | ss_hot at 3.125 ps | ff_cold at 2.5 ps |
|---|---|---|---|---|
| `line_step_gain_ps_per_v` | 476.4 | 474.7 | 551.5 | 336.0 |
| `regulator_lag_ps` | 44.5 | 43.6 | 35.0 | 37.5 |
| `regulator_pole_mhz` | 1874.1 | 1874.5 | 513.3 | 6139.7 |
| `bw_fraction_3g`, `bw_fraction_4g` | 0.0568, 0.0897 | 0.0567, 0.0895 | 0.0673, 0.0550 | 0.0630, 0.0608 |
| `relock_cycles` | 27 | 27 | 28 | 30 |
| `hold_margin_cycles` | 95 | 95 | 29 | 221 |
| `cold_start_ns`, `below_range_flagged` | 511.0, 1 | 511.0, 1 | 511.0, 1 | 511.0, 1 |
| `cpu_s` | 343.8 | 288.0 | 292.2 | 395.4 |

The sign-off runs before the change gave 0.0673 and 0.0550, 28 cycles and 29 cycles of hold margin at
ss_hot. With the refitted parameter files the logic bench at tt still reports no failure. The planted fault
`pump_reference_diode_oversized` at tt, at 3.125 ps, gave a bandwidth of 0.0136 at 4 GHz (at least 0.025
needed) and took 315.0 s.

## Shorter hold before the compare step

The compare bench enables the PFD 7 cycles after the line's release instead of 10. In the transistor run the
line delay is flat from the third edge after the release at tt (250.17 ps) and lies within 0.01 ps of its
level from the sixth edge at ss_hot, so the loop starts from the same state and the step comes three cycles
earlier. The transistor run writes 11661 time points instead of 12447.

| compare bench figure | tt, hold 10 | tt, hold 7 | ss_hot, hold 7 | ss_hot, hold 10, lines at 3.125 ps |
|---|---|---|---|---|
| `compare_band`, `compare_vctrl_v` | 1, 0.3378 | 1, 0.3378 | 0, 0.3789 | 0, 0.3795 |
| `line_step_gain_ps_per_v` | 557.5 | 557.5 | 407.9 | 406.1 |
| `transistor_static_before_ps` | -0.795 | -0.795 | -0.347 | -0.367 |
| `tau_cycles_transistor`, `tau_cycles_model` | 2.609, 2.537 | 2.609, 2.537 | 3.238, 3.058 | 3.235, 3.069 |
| `area_tau_cycles_transistor`, `area_tau_cycles_model` | 2.526, 2.498 | 2.526, 2.498 | 2.735, 2.776 | 2.734, 2.788 |
| `step_error_pct` | 2.76 | 2.77 | 5.55 | 5.14 |
| `area_tau_error_pct` | 1.11 | 1.10 | 1.50 | 1.98 |
| `rms_difference_ps` | 0.186 | 0.186 | 0.200 | 0.189 |
| `cpu_s` | 596.1 | 589.4 | 561.2 | 585.7 |

The sign-off run before the change gave 5.53% at ss_hot. At ff_cold, with a hold of 7, the delay was flat
from the second edge after the release, and the step error came out at 1.89% against 1.92% before (band 3,
`vctrl` 0.3216 V, area figure 5.21%, 0.127 ps rms, 433.0 s). The machine's load changed a good deal between these
runs, so the CPU times move more than the time points do.

## What was tried and left in the second pass

- Ending the compare bench's transistor run earlier. We cut the waveform of the tt run with a hold of 10
  after 20, 18 and 16 cycles instead of 24 and ran the model as far. The step error came out at 3.57, 4.35
  and 5.62% instead of 2.76%. The ss_hot run with its lines at 3.125 ps gave 8.56 and 11.67% at 20 and 18
  cycles instead of 5.14%. The transistor delay still creeps by about 0.01 ps a cycle at the end, and the
  decay fit follows it.
- A 1.25 ps limit (200 steps a cycle) on the transistor step. At tt the transistor's time constant came out
  at 2.586 cycles against 2.610 at 1 ps with the same lock point, 0.9% shorter, and its area figure 1.9%
  shorter (2.479 against 2.527), so the step error moved from 2.82 to 1.93%.
- Fewer stair cycles in the model bench. At tt every first stair is flat from its third edge, but at ss_hot
  the later stairs still close only about half of their remaining gap each cycle at their last counted
  edges (band 0 at its second level: 323.41, 320.62, 319.07 and 318.19 ps), so neither the settle nor the
  edge count can drop without moving the curves.

With the stairs, step run and PFD copies kept as they are, a model bench corner cannot drop much below
280 s, and the bands would have to be fitted from fewer levels to reach 220 s. The compare bench spends
about 240 s of CPU in its transistor step and 130 s in its line runs at tt, and every other cut we tried on
either moved the step error by more than 0.3 points.

## How the figures were made

Every figure in the last three sections comes from `signoff sim` of the schematic, one bench and one corner
at a time with `CAPVANE_JOBS=1`, on the shared 8-core machine with a load average of 2 to 7. The two model
runs at tt ran side by side, so their CPU times compare fairly.
