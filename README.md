# Capvane

Capvane is an eight-phase delay-locked loop for the mesochronous router links of a network-on-chip. It takes
the 3.0 to 4.0 GHz fabric clock, locks one input period across eight differential delay stages, and gives a
port one of 64 phases per cycle through a current-mode interpolator. It is a pre-layout design on the ASAP7
predictive FinFET PDK at 0.7 V ±5% from -40 to 125 °C. The circuits are hand-written SPICE simulated in
ngspice, the logic is synthesisable SystemVerilog, and the loop model is real-number SystemVerilog.

The loop's distinguishing part is its charge pump. Its source and sink run continuously and are steered
either into the filter or into an idle node, and a folded OTA connected as a unity-gain follower holds the
idle node at the filter voltage, so no charge is shared at a switching edge.

## Block diagram

```
             +-----------+  gp/gn  +---------------------------------------------------+
 clk_in ---->| dll_inbuf |-------->| first | lead | stage 1 ... stage 8 | dummy        |  dll_line (on vreg)
             | rx, gate  |         +---------+--+------+-----------+---------------------+
             +--+-----+--+                   | tap0 | tap1..7   | tap8
                |     | refen      detector restorers d0, d8      output restorers r0..r8 (equal fan-out)
          clk   |     |                 |              |          | ph buffers, interpolator and
                |     |                 v              v          | false-lock input buffers on each
                |     +-----------> +---------------------------+    up/dn    +--------+
                |                   | dll_pfd  (ref d0, fb d8)  |----------->| dll_cp |--+-- vctrl
                |                   +---------------------------+  fu        +--------+  |
                |                   dll_falselock (f0, f6) ------------------^           |
                |                   dll_earlylate (d8 on d0) -> early_late               |
                |                   dll_vwin (vctrl against vlo, vhi) -> vc_low, vc_high |
                |                                                              +---------v--+
                |                                                              |  dll_ldo   |--> vreg
                |                                                              | (replica)  |--> icp
                |                   dll_interp (ip0..ip7, icode) -+            +------------+
                |                                                 v
                +--> dll_div8 --> clk_div          clk ----> dll_outbuf --> clk_out (10 fF)
                                                   dll_bias: nbias, vlo/vmid/vhi, preset level
```

The receiver squares `clk_in`. Its gate opens the line in the input's low phase. A first stage restores the
gate's full-swing edge to the line's own swing, so tap 0 (the leading stage's output) and tap 8 are both made
from `vreg` edges and rise alike. Taps 0 and 8 each have a detector restorer (`d0`, `d8`), which feeds only
the PFD and the early/late flop. Every tap also has an output restorer (`r0` to `r8`) that drives the same
three loads, its phase buffer, an interpolator input buffer and a false-lock input buffer, so no interpolator
code and no false-lock input reaches the detector taps, and every stage output carries the same load. The PFD
compares `d0` with `d8` and drives the pump, which integrates on the filter. The filter is 96 fF of capacitor
beside 960 fins of PMOS gate tied to vdd, whose capacitance is largest at `vlo`, where the line's gain is
steepest, and does not follow the capacitor corner, so the loop factor spreads far less over the window and
the corners than with a plain capacitor. The replica
regulator turns the filter voltage into the line supply `vreg`, and its replica sets the pump current, which
the pump scales by band. A higher `vctrl` gives a higher `vreg` and a shorter delay, so UP shortens the line.

The false-lock detector decides on rising edges only. Toggle flops on buffered taps 0 and 6, cleared while
the line gate is shut, are compared once every two cycles, so it flags a line delay between 4T/3 and 8T/3
whatever the input's duty cycle. A window comparator tells the logic when `vctrl` has left the pump window.

The logic (`rtl/`) runs on `clk_div` and holds the start-up sequencer, the lock detector and the register
block. It is described in `rtl/README.md`. It is closed around the loop model (`model/`, described in
`model/README.md`) in its own testbench. Inside the transistor macro its controls are still pins.

## Results

Every figure below names its bench and says whether it comes from the schematic (transistors, pre-layout,
wire loads estimated) or the model (real-number, fitted at that corner by the model bench's own block runs).
Nothing is extracted, because ASAP7 has no analog layout here. Each figure names its run. "CI run of X" is a
whole `.ci/run` in a clean clone of commit X (8 cores). The run of c353201 was stopped after 30 minutes, once
its loop runs had finished, because its interpolator bench could not read its line runs, and the run of 6dadbb6
was still going when this table was written. The PFD and the filter changed after 0013636, so the rows from
that run predate them. The loop bench runs at interpolator code 12. Every transient starts from an operating point with every node clamped, so a preset
filter voltage holds on the gate capacitor (note "Benches: the uic start kicks the OSDI devices"). The line,
loop, pairing and tap skew transients take a 2.5 ps step limit, and the compare bench's transistor loop and
the false-lock bench keep 1 ps.

| row | limit | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| locked at 4 / 3 GHz | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, schematic, CI run of c353201 |
| static phase error at 4 / 3 GHz (ps), stage outputs | at most 5 | 0.28 / 0.10 | 0.27 / 0.54 | 0.77 / 0.27 | loop, schematic, CI run of c353201 |
| the same between the detector restorers (ps) |  | 0.67 / 0.33 | 0.72 / 0.81 | 1.07 / 0.29 | loop, schematic, CI run of c353201 |
| analog power at 4 GHz (mW) | at most 3 | 0.863 | 0.719 | 1.168 | loop, schematic, CI run of c353201 |
| shortest line delay (ps) | at most 250 | 175.8 | 233.4 | 139.0 | line, schematic, CI run of 6dadbb6 |
| longest line delay (ps) | at least 333 | 472.7 | 556.2 | 352.3 | line, schematic, CI run of 6dadbb6 |
| least band overlap (%) | at least 10 | 75.3 | 62.0 | 79.7 | line, schematic, CI run of 6dadbb6 |
| delay floor, band 0 at vhi (ps) | at least 125 | 175.8 | 233.4 | 139.0 | line, schematic, CI run of 6dadbb6 |
| loop factor beta, least to largest |  | 0.163 to 0.181 | 0.082 to 0.160 | 0.152 to 0.214 | line, schematic, CI run of 6dadbb6 |
| adjacent-phase spacing error at 4 GHz, worst of 20 seeds (ps) | at most 4 | 8.95 | stops: seed 1110 does not lock | 11.03 | spacing, schematic, CI run of 6dadbb6 |
| interpolator DNL at 3 / 4 GHz (LSB) | at most 0.5, tt | 0.30 / 0.31 | 0.36 / 1.22 | 0.88 / 0.60 | interp, schematic, `signoff sim` (tt before the PFD change, ss_hot and ff_cold before the last bench fix) |
| interpolator reversals, 3 and 4 GHz | 0 | 0 | 1 | 0 | interp, schematic, the same runs |
| PFD reset overlap at zero error (ps) | at most 10 | 8.08 | 9.74 | 6.42 | pfd, schematic, `signoff sim` of 027db64 |
| early/late threshold against the PFD's zero (ps) | at most 2 | 0.84 | 0.70 | 0.89 | earlylate, schematic, `signoff sim` of 027db64 |
| pump up/down mismatch, worst (%) | at most 10 | 0.14 | 0.60 | 0.07 | pump, schematic, CI run of 0013636 |
| restart pairing, filter moved the wrong way | 0 | 0 | 0 | 0 | pairing, schematic, CI run of 0013636 |
| regulator bandwidth over the loop's | at least 2 | 7.01 | 2.32 | 24.73 | regulator, schematic, CI run of 0013636 |
| regulator phase margin (deg) | at least 45 | 68.7 | 97.8 | 52.1 | regulator, schematic, CI run of 0013636 |
| detector tap skew over 64 codes (ps) | at most 0.5 | 0.237 | 0.377 | 0.050 | tapskew, schematic, CI run of 0013636 |
| false-lock threshold at 40 / 50 / 60% duty (T) | 1.25 to 1.5 | 1.381 | 1.389 | 1.369 | falselock, schematic, CI run of 0013636 |
| window comparator offset, worst (mV) | at most 20 | 0.05 | 0.25 | 0.05 | window, schematic, CI run of 0013636 |
| loop bandwidth at 3 / 4 GHz (share of f_in) | 0.025 to 0.1 | 0.050 / 0.080 | 0.059 / 0.046 | 0.043 / 0.047 | model, `signoff sim` with the 1.6 times filter |
| relock after 1 us of standby (cycles) | at most 64 | 27 | 29 | 30 | model, the same runs |
| filter hold beyond the logic's preset after 64 cycles (divided cycles) | at least 1 | 108 | 44 | 248 | model, the same runs |
| cold start, band search included (ns) | at most 2000, stretch | 511 | 511 | 511 | model, the same runs |
| below-range input flagged | 1 | 1 | 1 | 1 | model, the same runs |
| model against transistors, step time constant (%) | at most 20 | 33.4 | 5.8 | 41.8 | compare, CI run of 0013636, before the PFD and filter change |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic (Icarus, model at tt) |

The PFD's reset loop now runs through light inverters of its own, so its outputs no longer slow the reset, and
UP and DN overlap for 8.1, 9.7 and 6.4 ps at zero error at tt, ss_hot and ff_cold (it was 15.4 ps at tt). With
the new output stages the static phase error fell to 0.3 ps or less at tt and ss_hot, and the early/late flop's
threshold sits within 0.9 ps of the PFD's zero at every corner. Near lock the shorter pulses make the PFD and
pump deliver about 1.3 times the charge per picosecond of error that the pump current gives (model bench's
PFD run), so the filter grew 1.6 times to keep the loop's bandwidth below a tenth of the input. It is now
96 fF beside 960 fins of PMOS gate. The loop factor in the line bench fell to 0.08 to 0.21 with it, and the
model's bandwidth lies between 0.043 and 0.080 of the input.

The loop settles from a start about 20 ps off one period within 46 cycles at every corner, so that its line
delay moves by less than 0.05 ps over the last 8 (loop, schematic, `signoff sim` of the 46-cycle bench at tt,
ss_hot and ff_cold). The filter leaks 4.2 nA at ss_hot, so it holds for 288 ns, and the logic's preset after 64 divided cycles leaves 44 cycles of
margin there. The model's step response was slower than the transistors' at tt and ff_cold before the PFD
change (note "Model: step response against the transistor loop"), and the compare bench has not been run since.

Adjacent phases at the `ph` pins miss their spacing under mismatch. Over 20 fixed seeds of 10 mV threshold
offset on every device, the worst spacing error at 4 GHz is 8.9 ps at tt and 11.0 ps at ff_cold (limit 4 ps),
against 0.5 ps without mismatch, and at ss_hot one seed's regulator is so far off that its line cannot reach one
period in the fastest band. The loop holds only the delay between the detector restorers, so each phase keeps
the offset of its own output restorer and buffer (notes "dll_line: phase spacing under mismatch" and
"dll_line: regulator offset moves the lock point").

The interpolator's DNL at tt is 0.30 LSB at 3 GHz and 0.31 LSB at 4 GHz, with no code stepping backwards. At
ss_hot and 4 GHz the first edge after the top code bit changes comes about 1 LSB early, which counts as one
reversal (note "dll_interp: first edge after an icode5 change comes early at ss_hot").

![Interpolator delay against code](doc/interp.png)

The line's delay at a fixed band and `vctrl` moves by 45 to 61 ps (18 to 20%) from -40 to 125 °C at tt (line
runs at 4 GHz through the regulator, schematic, before the stage change). Check levels moved inside the window
by that drift left a gap between bands 0 and 1, so the band search still checks at the window's ends, and the
drift rule stays open.

![Tuning curves](doc/tuning_tt.png)
![Lock transient](doc/lock_tt_4g.png)

The tuning curves and the lock transient are drawn by `tools/plot_tuning.py` and `tools/plot_lock.py` from the
line and loop runs at tt of the whole run of 0013636 (schematic), before the PFD and filter change. The
interpolator plot is drawn by `tools/plot_interp.py` from the interpolator bench's run at tt (schematic).

## Crossings and doubled wires

The sign-off corners pair slow transistors with heat and fast ones with cold. Outside CI, `make crossings` runs
each block's shortest bench once at the crossings that the specification's ranges allow: ss at 0.665 V and
-40 °C, ff at 0.665 V and 125 °C, and the passives turned against the transistors (ss_hot with every resistor
and capacitor at 0.8 of nominal, ff_cold at 1.2). Each run is one `signoff sim` with `--at`, and a run whose
header does not carry the conditions asked for counts as failed. A row is judged by its worst value in each
run, and a bench that the sign-off configuration does not hold yet is listed as not run.

A block's shortest bench is the one with the fewest `minutes` in `signoff/capvane.toml` among the benches that
hold a row of that block (the row's `cell`, with the bench named by its figure's prefix). A block credits only
its own rows there, so the pump bench speaks for `dll_cp` and not for `dll_ldo`, whose rows are the
regulator bench's. A block that no row names is listed as such.

`make wires` runs every bench at every corner with `--at wire_scale=2`. Each row is shown at the corner where
its margin under doubled wires is least, beside that corner's value from the whole sign-off run
(`build/signoff/capvane/spec/values.csv`, since `report.json` keeps only the worst value of a row and not its
corner). The margin is the distance inside the nearer limit, in the row's unit. "Moved" is the margin at
wire_scale 2 less the margin at 1, so a negative figure is margin lost, and the share is that change over the
nearer limit.

The whole run is compared only when it comes from the same clean commit as the doubled runs. The commit is
taken from the work tree that holds its `values.csv`, which must be newer than that commit and have no
changes in `cells/`, `benches/` or `signoff/`, and `make wires` refuses to start otherwise. Every row and
corner (and every `at` value) that either run did not print is written as an error line, so a corner that
did not finish is never left out of the worst.

Both studies keep their results, failures included, in `doc/crossings.csv` and `doc/wires.csv`, one line for
each printed value with its run folder, commit, and the run's wall and CPU seconds. The tables below are drawn
from those files, so `make crossings SWEEP=--draw` redraws them without running, and `SWEEP="--only window"`
runs some benches only. A commit marked `-dirty` had local changes in `cells/`, `benches/` or `signoff/` when
it ran.

### Crossings

<!-- crossings -->
| block | shortest bench | its rows there | state |
|---|---|---|---|
| dll_inbuf | none | | not run: no row of the specification names this block |
| dll_stage | model | jitter, below_range | not run yet |
| dll_tapbuf | tapskew | detector_tap_skew | not run yet |
| dll_ldo | regulator | regulator_bandwidth, regulator_phase_margin | not run yet |
| dll_cp | pump | pump_mismatch | 4 of 4 crossings run |
| dll_pfd | pfd | pfd_overlap | 4 of 4 crossings run |
| dll_falselock | falselock | falselock_threshold | 4 of 4 crossings run |
| dll_div8 | none | | not run: no row of the specification names this block |
| dll_earlylate | earlylate | earlylate_offset | 4 of 4 crossings run |
| dll_interp | interp | interp_dnl_3g, interp_dnl_4g, interp_monotonic | not run yet |
| dll_outbuf | none | | not run: no row of the specification names this block |
| dll_bias | none | | not run: no row of the specification names this block |
| dll_vwin | window | window_threshold | 4 of 4 crossings run |

| bench | crossing | figure | value | limit | result | run | commit |
|---|---|---|---|---|---|---|---|
| pump | ss, 0.665 V, -40 °C | pump.mismatch_pct | 0.056 % | at most 10 | pass | build/sweeps/crossings/pump.ss_cold | a5bc548-dirty |
| pump | ff, 0.665 V, 125 °C | pump.mismatch_pct | 0.661 % | at most 10 | pass | build/sweeps/crossings/pump.ff_hot | a5bc548-dirty |
| pump | ss_hot with R and C at 0.8 | pump.mismatch_pct | 0.782 % | at most 10 | pass | build/sweeps/crossings/pump.ss_rc_low | a5bc548-dirty |
| pump | ff_cold with R and C at 1.2 | pump.mismatch_pct | 0.047 % | at most 10 | pass | build/sweeps/crossings/pump.ff_rc_high | a5bc548-dirty |
| pfd | ss, 0.665 V, -40 °C | pfd.overlap_ps | 9.89 ps | at most 10 | pass | build/sweeps/crossings/pfd.ss_cold | 899abf9-dirty |
| pfd | ff, 0.665 V, 125 °C | pfd.overlap_ps | 6.684 ps | at most 10 | pass | build/sweeps/crossings/pfd.ff_hot | 899abf9-dirty |
| pfd | ss_hot with R and C at 0.8 | pfd.overlap_ps | 9.743 ps | at most 10 | pass | build/sweeps/crossings/pfd.ss_rc_low | 899abf9-dirty |
| pfd | ff_cold with R and C at 1.2 | pfd.overlap_ps | 6.422 ps | at most 10 | pass | build/sweeps/crossings/pfd.ff_rc_high | 899abf9-dirty |
| falselock | ss, 0.665 V, -40 °C | falselock.threshold_periods | 1.389 T | 1.25 to 1.5 | pass | build/sweeps/crossings/falselock.ss_cold | 899abf9-dirty |
| falselock | ff, 0.665 V, 125 °C | falselock.threshold_periods | 1.377 T | 1.25 to 1.5 | pass | build/sweeps/crossings/falselock.ff_hot | 899abf9-dirty |
| falselock | ss_hot with R and C at 0.8 | falselock.threshold_periods | 1.389 T | 1.25 to 1.5 | pass | build/sweeps/crossings/falselock.ss_rc_low | 899abf9-dirty |
| falselock | ff_cold with R and C at 1.2 | falselock.threshold_periods | 1.369 T | 1.25 to 1.5 | pass | build/sweeps/crossings/falselock.ff_rc_high | 899abf9-dirty |
| earlylate | ss, 0.665 V, -40 °C | earlylate.offset_ps | 1.311 ps | at most 2 | pass | build/sweeps/crossings/earlylate.ss_cold | 899abf9-dirty |
| earlylate | ff, 0.665 V, 125 °C | earlylate.offset_ps | 0.677 ps | at most 2 | pass | build/sweeps/crossings/earlylate.ff_hot | 899abf9-dirty |
| earlylate | ss_hot with R and C at 0.8 | earlylate.offset_ps | 0.699 ps | at most 2 | pass | build/sweeps/crossings/earlylate.ss_rc_low | 899abf9-dirty |
| earlylate | ff_cold with R and C at 1.2 | earlylate.offset_ps | 0.886 ps | at most 2 | pass | build/sweeps/crossings/earlylate.ff_rc_high | 899abf9-dirty |
| window | ss, 0.665 V, -40 °C | window.offset_mv | 0.05 mV | at most 20 | pass | build/sweeps/crossings/window.ss_cold | 899abf9-dirty |
| window | ff, 0.665 V, 125 °C | window.offset_mv | 0.251 mV | at most 20 | pass | build/sweeps/crossings/window.ff_hot | 899abf9-dirty |
| window | ss_hot with R and C at 0.8 | window.offset_mv | 0.15 mV | at most 20 | pass | build/sweeps/crossings/window.ss_rc_low | 899abf9-dirty |
| window | ff_cold with R and C at 1.2 | window.offset_mv | 0.05 mV | at most 20 | pass | build/sweeps/crossings/window.ff_rc_high | 899abf9-dirty |
<!-- /crossings -->

### Doubled wire loads

<!-- wires -->
| row | figure | worst corner | wire_scale 1 | wire_scale 2 | limit | margin 1 | margin 2 | moved | share of limit | result at 2 |
|---|---|---|---|---|---|---|---|---|---|---|
| falselock_threshold | falselock.threshold_periods | ss_hot | only from an unknown commit, not 899abf9-dirty | 1.393 | 1.25 to 1.5 T |  | 0.1074 |  |  | pass |
| window_threshold | window.offset_mv | ss_hot | only from an unknown commit, not 899abf9-dirty | 0.251 | at most 20 mV |  | 19.75 |  |  | pass |

The wire_scale 1 values come from `build/signoff/capvane.sim.falselock/spec/values.csv`, `build/signoff/capvane.sim.window/spec/values.csv`.

Not run with wire_scale 2 yet: loop, compare, model, interp, spacing, tapskew, line, regulator, pairing, pump, earlylate, pfd.
<!-- /wires -->

## Run time

The last whole `.ci/run` that finished (clean clone of 0013636, empty HOME, 8 cores, `time bash .ci/run`)
took 73 minutes of wall time and 7.3 hours of CPU time (435 minutes user, 2 minutes system). Its spec runs took
50 minutes and its fault runs 22 minutes, most of them the model bench at three corners for the planted pump
fault. Both figures are above the 40 minutes and 3 CPU-hours that the architecture allows, and a machine with 2 cores would need
about 3.7 hours. The benches that print their CPU time added up to 5.8 hours then: the loop bench 5800 s over
its six runs, the compare and model benches 3540 and 3040 s, the tap skew 2660 s, the line bench 2290 s, the
regulator 2270 s and the false-lock bench 1360 s.

The benches added since then put more on top. The spacing bench takes 1370 to 1440 s of CPU a corner (about 45
line runs over 20 seeds), the interpolator bench 1500 to 1760 s a corner (two decks of 65 cycles and six line
runs), the PFD bench about 190 s and the early/late bench about 150 s, and the layout fault runs the
interpolator bench once more at tt. The loop's closed-loop runs got shorter with the new PFD (400 to 550 s
each in the run of c353201). The whole run of 6dadbb6 had not finished when this was written, so its time is
not recorded here.

Every line run now holds the line for 0.5 ns before its release instead of 1.5 ns, because the clamped start
leaves the regulator settled. Against the 1.5 ns hold, the delays of band 0 at `vhi`, band 1 at `vmid` and
band 3 at `vlo` moved by 0.03 ps at most at each corner. Against the whole run before it (81 minutes), the
loop bench went from 7260 to 5800 s, the model bench from 3840 to 3040 s, the compare bench from 3930 to
3540 s, the line bench from 3340 to 2290 s and the regulator from 2930 to 2270 s. The filter and the line
stage changed between the two runs as well, so not all of that is the shorter hold. The sign-off lists the
benches longest first, and the compare bench keeps its transistor loop at a 1 ps step.

A bench now starts a second ngspice process only where it has independent runs and the machine has a core to
spare beyond its present load (`spicerun.workers`), so eight benches on eight cores no longer start sixteen
processes, and a bench alone on two cores still uses both. `CAPVANE_JOBS` sets the count by hand. Every
transient solves with KLU, and decks with a noise or pole-zero analysis keep the Sparse solver. On a 3 ns
slice of the loop deck at tt and 4 GHz, KLU took 38.4 and 40.1 s of CPU against 41.2 and 43.0 s for Sparse.
On a line deck it made no difference we could measure (16.5 s against 16.2 s, the mean of five runs each).

The loop bench runs 46 cycles after the release instead of 64, and it fails a run whose line delay still
moves by 0.05 ps or more over its last 8 cycles. The slowest corner is ff_cold at 4 GHz, where that move fell
below 0.05 ps after 42 cycles, and where the lock verdict's two 16-cycle windows lay 0.38 ps apart at 46
cycles (0.5 ps allowed). Coarser steps than 2.5 ps were tried and dropped (notes "Benches: 50 steps a cycle
collapse at ff_cold" and "Benches: the false-lock threshold depends on the step limit").

The table compares each bench's CPU time at tt in one `signoff sim` of d79f50f with one of the changed benches
(schematic). The machine was shared with other runs, and its load moves CPU time a good deal. The loop's preset
at ff_cold and 4 GHz, the same line runs both times, took 134 s of CPU in one run and 186 s in another. Every
figure of the window, pump, pairing, regulator and false-lock benches came out the same. In the line bench two
`vreg` readings moved by 0.1 mV and one K times I_CP by 0.01 fF.

| bench at tt | CPU before (s) | CPU after (s) | figures before | figures after |
|---|---|---|---|---|
| loop at 4 GHz, preset and closed loop | 147 and 189 | 130 and 125 | 0.284 ps static error, 0.668 ps at the detector, 0.8626 mW | 0.290 ps, 0.662 ps, 0.8626 mW |
| loop at 3 GHz, preset and closed loop | 179 and 253 | 163 and 162 | 0.099 ps static error, 0.328 ps at the detector | 0.094 ps, 0.323 ps |
| line | 307 | 338 | delays 175.83 to 472.69 ps | the same |
| regulator | 314 | 321 | bandwidth ratio 11.205, 68.65 deg phase margin | the same |
| false-lock | 142 | 152 | 1.3809 T | the same |
| pairing | 165 (user time of the run) | 166 | 0 wrong directions | the same |
| pump | 7 (user time of the run) | 6 | 0.139% | the same |
| window | 9.9 | 10.1 | 0.05 mV | the same |

With the changed loop bench its six runs took 1763 s of CPU, against the architecture's 1800 s (tt as above,
ss_hot and ff_cold with 48 cycles at a lighter load, 581 and 602 s). At 46 cycles, ss_hot and ff_cold took 834
and 838 s under a heavier load, so the loop's share cannot yet be called met. The line bench (338 s) and the
regulator (321 s) stay above their thirds of 1000 and 750 s. The false-lock, pump, pairing and window benches
together take 334 s a corner at tt, more than the 283 s that the allowance gives them together with the PFD
and early/late benches. A line deck's run time is set by its edges, not by the step limit, KLU does not speed
it up, and we found no cut for these benches that keeps every measurement. Other benches (interpolator,
spacing, tap skew and the model bench) still choose their own process counts.

## Getting started

Two commands do all the set-up on a fresh machine of the project's kind (ngspice, Icarus, Verilator, the
ASAP7 PDK under `$PDK_ROOT` and the `signoff` command come with the machine image; Python packages are
installed by pip):

| command | what it does |
|---|---|
| `make lock` | runs the closed loop on transistors at the typical corner and 4 GHz, and prints its figures |
| `make test` | installs what the benches import, checks that every cell simulates, and runs the tests |

`make loop`, `make line`, `make pump`, `make pairing`, `make regulator`, `make tapskew`, `make falselock`,
`make window`, `make model`, `make compare` and `make logic` run one bench at one corner (`CORNER=ss_hot`,
for example). `make signoff` runs the whole sign-off. The typical model parameters in `model/params/tt.txt`
come from `make model` at tt: copy `params.txt` from its run folder.

## Sign-off

The project needs the `signoff` command of the machine image, which runs every bench at the typical, slow
and fast corners and holds each figure to the specification's rows in `signoff/capvane.limits.toml`. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which lists every row not yet met and every part of the specification not yet built, each
with its reason. `.ci/run` runs the tests and the whole sign-off and prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, plus the parents `dll_line.sp` and `capvane.sp` |
| `benches/` | the sign-off benches and their measurement code |
| `benches/dev/` | the testbenches each block was designed with |
| `rtl/` | the logic: sequencer, lock detector, register block |
| `tb/` | the logic's closed-loop testbench and its reset test |
| `model/` | the real-number loop model and its typical parameters |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/`, inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
