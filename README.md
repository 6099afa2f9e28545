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
 clk_in ---->| dll_inbuf |-------->| pre, first | lead | stage 1 .. 8 | dummy          |  dll_line (on vreg)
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

Every figure names its bench and says whether it comes from the schematic (transistors, pre-layout, wire
loads estimated) or the model (real-number, fitted at that corner by the model bench's own block runs). Nothing
is extracted, because ASAP7 has no analog layout here. "CI run of ddcebfd" is a whole `.ci/run` in a clean
clone of that commit (8 cores, empty HOME). The loop bench runs at interpolator code 12 and starts from an operating point with every node clamped (note "Benches: the uic start
kicks the OSDI devices").

| row | limit | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| locked at 4 / 3 GHz | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, schematic, CI run of ddcebfd |
| static phase error at 4 / 3 GHz (ps) | at most 5 | 0.21 / 0.91 | 0.10 / 0.39 | 0.18 / 1.02 | loop, schematic, CI run of ddcebfd |
| analog power at 4 GHz (mW) | at most 3, tt | 1.186 | | | loop, schematic, CI run of ddcebfd |
| shortest line delay (ps) | at most 250 | 172.8 | 229.4 | 138.0 | line, schematic, CI run of ddcebfd |
| longest line delay (ps) | at least 333 | 481.7 | 573.1 | 359.1 | line, schematic, CI run of ddcebfd |
| least band overlap (%) | at least 10 | 77.8 | 65.8 | 81.8 | line, schematic, CI run of ddcebfd |
| delay floor, band 0 at `vhi` (ps) | at least 125 | 172.8 | 229.4 | 138.0 | line, schematic, CI run of ddcebfd |
| band 0 at `vhi` less the offset allowance (ps) | at most 250 | 182.1 | 242.5 | 144.5 | line, schematic, CI run of ddcebfd |
| band 3 at `vlo` plus the offset allowance (ps) | at least 333 | 419.9 | 523.4 | 311.8, pending | line, schematic, CI run of ddcebfd |
| adjacent-phase spacing error at 4 GHz, worst of 20 seeds (ps) | at most 4 | 2.44 | 2.95 | 2.22 | spacing, schematic, CI run of ddcebfd |
| seeds that no band holds inside the window | at most 0 | 0 | 0 | 0 | spacing, schematic, CI run of ddcebfd |
| interpolator DNL at 3 / 4 GHz (LSB) | at most 0.5, tt | 0.16 / 0.41 | 0.49 / 0.73 | 0.42 / 0.27 | interp, schematic, CI run of ddcebfd |
| interpolator reversals, 3 and 4 GHz | 0 | 0 | 0 | 0 | interp, schematic, CI run of ddcebfd |
| first edge after a code change, from the held edge (LSB) | at most 1 | 5.22 | 6.28 | 4.25 | interp, schematic, CI run of ddcebfd |
| small deck against the full line, worst named changes (LSB) | at most 0.1, tt | 0.003 | | | interp, schematic, CI run of ddcebfd |
| detector tap skew over 64 codes, from the tap crossing (ps) | at most 0.5 | 0.197 | 0.245 | 0.270 | interp, schematic, CI run of ddcebfd |
| PFD reset overlap at zero error (ps) | at most 10 | 8.06 | 9.72 | 6.41 | pfd, schematic, CI run of ddcebfd |
| early/late threshold against the PFD's zero (ps) | at most 2 | 0.80 | 0.72 | 0.88 | earlylate, schematic, CI run of ddcebfd |
| pump up/down mismatch, worst (%) | at most 10 | 0.14 | 0.59 | 0.07 | pump, schematic, CI run of ddcebfd |
| restart pairing, filter moved the wrong way | 0 | 0 | 0 | 0 | pairing, schematic, CI run of ddcebfd |
| regulator bandwidth over the loop's | at least 2 | 21.95 | 2.078 | 63.8 | line, schematic, signoff sim of 638268f (note "Regulator bandwidth ratio: the loop's bandwidth from the sampled loop") |
| regulator phase margin (deg) | at least 45 | 63.4 | 89.4 | 47.3 | line, schematic, CI run of ddcebfd |
| regulator offset over 20 seeds, worst (mV) | at most 30 | 20.5 | 21.3 | 20.1 | regoffset, schematic, CI run of ddcebfd |
| false-lock threshold at 40 / 50 / 60% duty (T) | 1.25 to 1.5 | 1.381 | 1.389 | 1.369 | falselock, schematic, CI run of ddcebfd |
| window comparator offset, worst (mV) | at most 20 | 0.05 | 0.25 | 0.05 | window, schematic, CI run of ddcebfd |
| loop bandwidth at 3 / 4 GHz (share of f_in) | 0.025 to 0.1 | 0.049 / 0.084 | 0.062 / 0.049 | 0.058 / 0.053 | model, CI run of ddcebfd |
| relock after 1 us of standby (cycles) | at most 64 | 28 | 28 | 31 | model, the same runs (model only, not measured on transistors) |
| filter hold beyond the logic's preset (divided cycles) | at least 1 | 68 | 17 | 181 | model, the same runs |
| cold start, band search included (ns) | at most 2000, stretch | 511 | 511 | 511 | model, the same runs |
| below-range input flagged | 1 | 1 | 1 | 1 | model, the same runs |
| model against transistors, step time constant (%) | at most 20 | 2.13 | 2.94 | 4.08 | compare, schematic against model, at 4 GHz in the band whose delay at vmid is nearest one period (band 1 at tt, band 0 at ss_hot, band 3 at ff_cold), CI runs of ddcebfd and 3723df8 |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 at every corner's fit | | | logic (Icarus, around the model fitted at each corner), CI run of ddcebfd |

The interpolator bench judges every code on a held cycle and measures the first edge after each code change
separately, with changes made at the logic's own timing (eight offsets across the cycle, and 31 to 32 and 63 to
0 as named cases). The held codes are monotonic at every corner, and the line is held within 0.5 ps of one
period by its own detector taps. The first edge after a change of the top code bit comes 4 to 6 LSB away from
the held edge, so the row `interp_first_edge` is pending until the phase selection changes (note "dll_interp:
the first edge after a change while an edge is in flight").

Adjacent phases at the `ph` pins hold their spacing under mismatch. Over 20 fixed seeds of 10 mV threshold
offset, drawn per device from the seed and the device's name, one interval's sigma is 0.9 to 1.2 ps and every
seed locks inside the pump window at every corner. The restorers switch where the two halves of a tap cross,
and their matched devices, the stage's edge devices and the phase pins' buffers are built from repeated
one-fin instances. The regulator compares its reference with `vreg` less a follower's Vgs, so its offset
reaches `vreg` about 1.2 times instead of twice (notes "dll_tapbuf: the restorer follows the tap crossing",
"dll_stage: edge devices under mismatch" and "dll_ldo: offset through a level shift"). The slow
end of the range does not yet hold the regulator's offset allowance at ff_cold, so `line_delay_max_offset` is
pending (note "dll_stage: band ends for the regulator offset allowance").

![Interpolator delay against code](doc/interp.png)
![Tuning curves](doc/tuning_tt.png)
![Lock transient](doc/lock_tt_4g.png)

The plots are drawn by `tools/plot_tuning.py`, `tools/plot_lock.py` and `tools/plot_interp.py` from the line,
loop (4 GHz) and interpolator benches at tt of a clean-clone run of 9e066f5 (schematic). The interpolator
figures of the CI run of f5214bf repeat it exactly. The line bench has since moved to 80 steps a cycle, which
moved its delays at tt by at most 0.3 ps, and the loop bench to a new preset and 41 cycles, which moved its
start error at tt and 4 GHz from 20.14 to 20.16 ps.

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
line and regulator offset benches'. A block that no row names is listed as such.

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
| dll_tapbuf | interp | detector_tap_skew | not run yet |
| dll_tapload | none | | not run: no row of the specification names this block |
| dll_ldo | regoffset | regulator_offset | not run yet |
| dll_cp | pump | pump_mismatch | 4 of 4 crossings run |
| dll_pfd | pfd | pfd_overlap | 4 of 4 crossings run |
| dll_falselock | falselock | falselock_threshold | 4 of 4 crossings run |
| dll_div8 | none | | not run: no row of the specification names this block |
| dll_earlylate | earlylate | earlylate_offset | 4 of 4 crossings run |
| dll_interp | interp | interp_dnl_3g, interp_dnl_4g, interp_monotonic, interp_first_edge, interp_deck_difference | not run yet |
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

Not run with wire_scale 2 yet: loop, compare, model, interp, spacing, line, regoffset, pairing, pump, earlylate, pfd.
<!-- /wires -->

## Run time

The whole `.ci/run` must stay within 40 minutes of wall time and 3 hours of CPU time on 8 cores, so that a
machine with 2 cores still finishes inside CI's 120 minutes. The CI run of ddcebfd (clean clone, empty HOME,
8 cores, `time bash .ci/run`, nothing else running) took 25.6 minutes of wall time and 2.61 hours of CPU
(155.6 minutes user, 0.8 system). It ended SIGNOFF OPEN with 33 of 39 spec items passed, every failing row in
`signoff/pending`, and the four faults caught. No run on a 2-core machine has been made since the cuts below.
The last one, of ad0332e before them, took 121.4 minutes.

The table gives each bench's ngspice CPU as the bench prints it (`cpu_s`, and the loop's `preset_cpu_s`)
over all corners, with the faults aimed at it, against the architecture's allowance. The same decks print 20
to 35% more CPU on a loaded or slower machine, so the figures also follow the machine.

| bench | allowance (s) | CI run of f35fc88 (s) | CI run of ddcebfd (s) |
|---|---|---|---|
| loop, six runs | 1,800 | 2,052 | 1,201 |
| interpolator, full-line sweep and small deck | 2,400 | 6,210 | 2,969 |
| spacing, 20 seeds | 1,200 | 1,941 | 1,113 |
| compare | 800 | 2,098 | 1,088 |
| model and its fault | 1,100 | 2,398 | 1,368 |
| line, with the regulator's rows | 400 | 938 | 826 |
| regulator and regulator offset | 600 | 1,286 | 104 (offset only) |
| false-lock, PFD, early/late, pump, pairing, window and their two faults | 600 | 881 | 509 |
| logic and its fault | 300 with tests and set-up | 134 | 101 |
| total of the parts built | 9,200 | 17,936 | 9,279 |
| reserved: noise estimate, supply step, OpenROAD flow | 1,600 | | |

The longest single ngspice run is the interpolator's 3 GHz sweep, 394.5 s at ff_cold, within the 900 s that
one run may take. The interpolator, model, compare and line benches are still over their own allowances, and
stand in `signoff/pending` with their figures. The line bench now prints the regulator's rows from its own
line runs, so the two benches' allowances are best read together (930 s of 1,000).

Four changes brought the run down from the 61.5 minutes of f35fc88. The interpolator's named first-edge cases
run on a small deck of restorers, interpolator and output buffer fed from the held line (note "Benches: the
interpolator bench on two decks"), and its ff_cold collapse is cured by a wire load on the code inputs (note
"Benches: time step collapse on the interpolator's code edges"), so no run repeats at a finer step. A
collapsed step now fails its bench. The line and regulator benches are one (note "Benches: the regulator's
figures from the line bench's runs"). The model, compare, spacing and short benches run fewer or shorter
line runs with the same figures (notes "Model and compare benches: shorter runs", "Benches: where the spacing
bench spends its CPU" and "Benches: run time of the false-lock, PFD, early/late, pump, pairing and window
benches"). The history of the earlier runs is in the note "CI: run time before the whole run was held to
three CPU-hours".

## Getting started

Two commands do all the set-up on a fresh machine of the project's kind (ngspice, Icarus, Verilator, the
ASAP7 PDK under `$PDK_ROOT` and the `signoff` command come with the machine image; Python packages are
installed by pip):

| command | what it does |
|---|---|
| `make lock` | runs the closed loop on transistors at the typical corner and 4 GHz, and prints its figures |
| `make test` | installs what the benches import, checks that every cell simulates, and runs the tests |

`make loop`, `make line`, `make pump`, `make pairing`, `make regoffset`, `make falselock`,
`make window`, `make model`, `make compare`, `make logic`, `make spacing`, `make interp`, `make pfd` and
`make earlylate` run one bench at one corner (`CORNER=ss_hot`, for example). `make signoff` runs the whole
sign-off. The model parameters in `model/params/` come from `make model` at each corner (copy `params.txt` from
its run folder). Each file carries the fingerprint of the cells it was fitted to, and the logic bench refuses a
file whose fingerprint differs from `cells/`, so every cell change is followed by a new fit at every corner.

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
| `model/` | the real-number loop model and its parameters at each corner |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/`, inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
