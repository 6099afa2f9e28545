# Model and compare benches: shorter runs

The model bench fits the loop model at one corner from its own block runs (four bands of line stairs, a
two-copy step run, seven PFD copies and a few small decks), and the compare bench repeats that fit around its
own lock point before it steps the whole transistor macro. Both spend almost all of their CPU in ngspice, and
the model bench runs twice a corner, because the planted fault `pump_reference_diode_oversized` reruns it.
This pass cut four things and measured the others that the plan names. The model bench's line stairs are
still most of its time, and neither bench is inside its allowance yet.

## What was cut

| change | bench | effect on the run |
|---|---|---|
| PFD copies measured on the second cycle after the enable instead of the third | both | the copies run 0.875 ns instead of 1.125 ns, a quarter less CPU |
| step run with a clock buffer for each copy, and 80 steps a cycle (3.125 ps) at ff_cold as at tt and ss_hot | both (the compare bench keeps its 2.5 ps) | the ff_cold collapse on `clk_in` is gone (note "Benches: the model's step run collapsed on clk_in at ff_cold"), and the ff_cold line runs write a fifth fewer time points |
| band runs at `vmid` one at a time, from band 1 towards the period | compare | two band runs instead of three at tt and ss_hot, three as before at ff_cold |
| transistor step released after one period, the PFD enabled 3 cycles later and the step 6 cycles after that (2, 7 and 8 before) | compare | 37 cycles instead of 44, 9830 time points instead of 11664 |

### PFD copies

At tt every cycle of a copy is alike from the second cycle after the enable. A PFD deck at the compare bench's
lock point (band 1, 0.3339 V) run both ways gave charges per cycle within 0.07% of the old ones (at 1, 3 and
8 ps), the same PFD delay and an overlap 0.02 ps wider, in 22.7 s of CPU against 30.1 s. In the whole benches
the overlap moved by 0.01 ps at tt, 0.04 ps at ff_cold and 0.12 to 0.13 ps at ss_hot (10.79 to 10.67 ps in
the model bench), and the gains by 0.001 at most. The overlap at ss_hot moved more than its 0.02 ps at tt,
because at ss_hot the overlap is now the mean of the first and second pulses after the enable, and the first
is about a quarter picosecond narrower. No figure built on it moved by more than its tolerance.

### Compare step

The transistor line is flat within 0.01 ps from the first edge after the release at tt, and after the enable
the loop pulls to its static error with the step response's own time constant, so a shorter wait before the
step does not bend the decay fit. The settling check (the last four delays before the step within 1 ps) is
unchanged, and so are the 24 cycles after the step, which the note "Model and compare benches: where the CPU
goes" showed the fit needs. The step limit stays at 1 ps. A 1.25 ps limit had moved the step error at tt by
0.9 points, and we did not rerun it.

## Figures

Every figure comes from `signoff sim signoff/capvane.toml BENCH --corner CORNER` on the schematic. The runs
before are of 2467b57, the runs after of the benches of dac3fb1. We hold the
bandwidths to 0.0005, the cycle counts to one cycle and the compare bench's step error to 0.3 points.

Model bench:

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| `bw_fraction_3g` | 0.0486 | 0.0487 | 0.0618 | 0.0619 | 0.0576 | 0.0575 |
| `bw_fraction_4g` | 0.0837 | 0.0840 | 0.0493 | 0.0493 | 0.0534 | 0.0533 |
| `relock_cycles` (3 GHz, 4 GHz) | 24, 28 | 24, 28 | 28, 28 | 28, 28 | 31, 26 | 31, 26 |
| `hold_margin_cycles` | 68 | 68 | 17 | 17 | 181 | 181 |
| `cold_start_ns`, `below_range_flagged` | 511.0, 1 | 511.0, 1 | 511.0, 1 | 511.0, 1 | 511.0, 1 | 511.0, 1 |
| `line_step_gain_ps_per_v` | 527.2 | 525.1 | 638.9 | 638.8 | 370.0 | 373.6 |
| `regulator_lag_ps` | 36.8 | 37.3 | 29.8 | 29.3 | 9.5 | 10.0 |
| `lead_share` | 0.329 | 0.332 | 0.324 | 0.325 | 0.340 | 0.331 |
| `pfd_overlap_ps` | 8.67 | 8.68 | 10.79 | 10.67 | 6.81 | 6.85 |
| `beta_vmid_b0` | 0.1554 | 0.1554 | 0.1449 | 0.1449 | 0.1426 | 0.1413 |
| `cpu_s` | 230.2 | 215.2 | 216.8 | 219.5 | 280.6 | 247.3 |

The ss_hot row after is of bc734dc, whose step run had one clock buffer with a 0.15 fF wire load, and
whose step run at ss_hot therefore ran the same deck but for that load. Every other figure of the model bench
(the pump, filter, leakage, preset, regulator pole, hold time and the betas of the other bands) stayed to
its last printed digit at tt and ss_hot, and moved by at most 0.4% at ff_cold. The gain and share move at
ff_cold comes from the coarser step (note "Benches: the model's step run collapsed on clk_in at ff_cold").

Compare bench:

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| `compare_band`, `compare_vctrl_v` | 1, 0.3339 | 1, 0.3339 | 0, 0.3728 | 0, 0.3728 |
| `tau_cycles_transistor`, `tau_cycles_model` | 2.944, 2.882 | 2.944, 2.881 | 2.919, 3.008 | 2.919, 3.004 |
| `area_tau_cycles_transistor`, `area_tau_cycles_model` | 2.971, 2.854 | 2.970, 2.853 | 2.765, 2.921 | 2.764, 2.918 |
| `transistor_static_before_ps` | -0.352 | -0.330 | -0.072 | -0.039 |
| `step_error_pct` | 2.11 | 2.12 | 3.02 | 2.92 |
| `area_tau_error_pct` | 3.95 | 2.970, 2.853ERR | 5.65 | 5.55 |
| `rms_difference_ps` | 0.058 | 0.046 | 0.159 | 0.151 |
| `cpu_s` | 404.0 | 380.3 | 386.8 | 344.0 |

The fitted line figures of the compare bench (`line_path_gain_ps_per_v` and its mean and rise, the regulator
pole, fall rate and drop) are unchanged to their last digit, because its stair runs did not change.

With the fault `pump_reference_diode_oversized` applied, the model bench of dac3fb1 at tt gave 0.0133 at
4 GHz and 0.0142 at 3 GHz (at least 0.025 needed), so the fault is still caught, in 214.6 s of CPU.

## CPU by part

The table lists each part's ngspice CPU, summed over its runs, for the runs above. The runs before had the
machine to themselves or nearly (load average 0 to 5, `CAPVANE_JOBS=2`), the runs after shared it with five
other benches (load average 7 to 8, `CAPVANE_JOBS=1`), so a part that did not change reads up to 10% higher
after. The time points are the fairer measure: the compare step writes 16% fewer, a PFD deck 22% fewer.

| part | model tt before | model tt after | compare tt before | compare tt after | compare ss_hot before | compare ss_hot after |
|---|---|---|---|---|---|---|
| line stairs (model: 4 bands of 5 levels) | 148.4 | 142.1 | | | | |
| band runs at `vmid` | | | 38.5 | 26.4 | 37.0 | 24.8 |
| wide curve of the lock band | | | 27.8 | 29.4 | 25.8 | 24.9 |
| path stairs | | | 56.0 | 56.4 | 52.9 | 51.5 |
| step run | 40.0 | 37.5 | 44.3 | 48.4 | 44.2 | 42.9 |
| PFD copies | 30.7 | 25.0 | 29.7 | 24.8 | 32.6 | 25.8 |
| pump, filter, leakage, preset, levels, regulator AC | 9.1 | 8.5 | 8.8 | 8.9 | 7.5 | 7.3 |
| transistor step | | | 198.2 | 185.4 | 186.1 | 166.0 |
| total | 228.3 | 213.1 | 403.3 | 379.6 | 386.1 | 343.2 |

The longest single ngspice run is the compare bench's transistor step, 166.0 s at ss_hot after the change.

## What was measured and left

- Fewer stair levels in the model bench. Leaving out the level between `vlo` and `vmid` or between `vmid` and
  `vhi` and reading the monotone cubic through the other four at its place misses the measured delay by 2.3 to
  10.2 ps at tt (band 3 between `vlo` and `vmid`: 396.3 against 386.1 ps), and the steepest chord, which sets
  the hold margin, would get shallower, so every band keeps its five levels.
- Fewer stair cycles. At ss_hot the later stairs still close about half of their remaining gap each cycle at
  their counted edges, and the first stair creeps up by about 0.2 ps a cycle to its end (band 0 at `vlo`:
  366.38, 366.77, 367.05 and 367.24 ps). Taking the settling one cycle earlier moved band 0 at `vmid` from
  282.82 to 282.53 ps, and a stair one cycle shorter leaves the lines longer than 1.3 periods (band 3 at
  `vmid`, 453 ps) with two counted edges. The stairs keep their cycles.
- The compare bench's fit at 3.125 ps and the transistor step at a coarser limit were not rerun, since the
  earlier runs moved the step error by 0.39 and 0.9 points.

With these cuts a model bench pass costs about 213 s at tt and 247 s at ff_cold, so the bench and its fault
at three corners still take about 1,400 s against the 1,100 s allowed. The compare bench costs about 345 to
400 s a corner against about 270 s. The transistor step alone (166 to 197 s) and the fit's line runs (about
150 s) are each about half of it.

## A test fix

`pytest.approx` allows 1e-12 absolutely unless told otherwise, which is more than every delay and capacitance
in `tests/test_model.py`. The line step test passed with 3.125 ps where it asked for 2.5 ps, and a filter of
180 fF would have passed at any value below 1 pF. Every comparison of a small quantity there now sets `abs=0`.
