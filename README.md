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
compares `d0` with `d8` and drives the pump, which integrates on the filter. The filter is 60 fF of capacitor
beside 600 fins of PMOS gate tied to vdd, whose capacitance is largest at `vlo`, where the line's gain is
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
Nothing is extracted, because ASAP7 has no analog layout here. All figures are from one whole `.ci/run` in a
clean clone of the commit that this table describes (`signoff run`, 8 cores), and the loop bench ran at
interpolator code 12. The line, loop, pairing and tap skew transients take a 2.5 ps step limit, and the
compare bench's transistor loop and the false-lock bench keep 1 ps.

| row | limit | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| locked at 4 / 3 GHz | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, schematic |
| static phase error at 4 / 3 GHz (ps), stage outputs | at most 5 | 1.83 / 2.07 | 2.08 / 1.50 | 2.05 / 1.55 | loop, schematic |
| the same between the detector restorers (ps) | | 2.58 / 2.24 | 2.20 / 2.47 | 2.21 / 1.62 | loop, schematic |
| analog power at 4 GHz (mW) | at most 3 | 0.865 | 0.729 | 1.165 | loop, schematic |
| shortest line delay (ps) | at most 250 | 184.2 | 246.3 | 145.7 | line, schematic |
| longest line delay (ps) | at least 333 | 486.2 | 535.0 | 361.5 | line, schematic |
| least band overlap (%) | at least 10 | 74.6 | 60.2 | 79.7 | line, schematic |
| delay floor, band 0 at vhi (ps) | at least 125 | 184.2 | 246.3 | 145.7 | line, schematic |
| loop factor beta, least to largest | 0.145 to 0.456 | 0.229 to 0.348 | 0.164 to 0.232 | 0.297 to 0.499 | line, schematic |
| pump up/down mismatch, worst (%) | at most 10 | 0.15 | 0.61 | 0.07 | pump, schematic |
| restart pairing, filter moved the wrong way | 0 | 0 | 0 | 0 | pairing, schematic |
| regulator bandwidth over the loop's | at least 2 | 5.69 | no figure | 13.09 | regulator, schematic |
| regulator phase margin (deg) | at least 45 | 68.4 | 98.3 | 51.8 | regulator, schematic |
| detector tap skew over 64 codes (ps) | at most 0.5 | 0.162 | 0.184 | 0.185 | tapskew, schematic |
| false-lock threshold at 40 / 50 / 60% duty (T) | 1.25 to 1.5 | 1.381 | 1.389 | 1.369 | falselock, schematic |
| window comparator offset, worst (mV) | at most 20 | 0.05 | 0.25 | 0.05 | window, schematic |
| loop bandwidth at 3 / 4 GHz (share of f_in) | 0.025 to 0.1 | 0.094 / 0.099 | 0.064 / 0.039 | 0.172 / 0.112 | model |
| relock after 1 us of standby (cycles) | at most 64 | 25 | 31 | 31 | model |
| cold start, band search included (ns) | at most 2000, stretch | 511 | 511 | 511 | model |
| below-range input flagged | 1 | 1 | 1 | 1 | model |
| model against transistors, step time constant (%) | at most 20 | 23.7 | 11.0 | no figure | compare, model and schematic |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic (Icarus, model at tt) |

The loop settles from a start 10 to 17 ps slow on its first edge (20 ps settled) within 64 cycles at every
corner. At ss_hot and 4 GHz the loop locks with `vctrl` near `vhi`, where the regulator's gain is lower and
the loop slower, so the bench runs 64 cycles, not 48. The regulator is 5.7 times faster than the loop at tt
and 13 times at ff_cold, with at least 51.8 degrees of phase margin. At ss_hot band 3 loses edges at `vlo`
(0.19 V, 2.4 periods at 4 GHz), because each stage there multiplies the duty error by about 1.4 until tap
8's short phase vanishes. That point has no loop factor, so the regulator bench prints no ratio there. Over
the other eleven points the least regulator bandwidth is 366 MHz against a loop bandwidth of 140 MHz (2.61
times).

The model's loop bandwidth at ff_cold is above a tenth of the input. The filter is an ideal capacitor that
follows `cap_scale`, while most of the line's load is gate capacitance that does not, so beta (K times I_CP
over C) spreads from 0.164 at ss_hot to 0.50 at ff_cold, wider than the 3.14 times that the bandwidth rows
allow. A filter made mostly of PMOS gate capacitance met both rows at every corner in the model (0.051 to
0.072 of the input), but the transistor benches that start the loop from a preset cannot hold `vctrl` on it
yet, so it is not in the cell (see the note "Loop: bandwidth spread over corners"). The model's step response
is slower than the transistors' at tt (1.71 against 1.38 cycles) and within 11% at ss_hot, and the cause at tt
is not found (note "Model: step response against the transistor loop"). At ff_cold the transistor cycles after
the step sit up to 0.5 ps off one exponential decay in the third and fourth cycles, so the compare bench gives
no figure there.

The line's delay at a fixed band and `vctrl` moves by 45 to 61 ps (18 to 20%) from -40 to 125 °C at tt (line
runs at 4 GHz through the regulator, schematic). Check levels moved inside the window by that drift left a gap
between bands 0 and 1, so the band search still checks at the window's ends, and the drift rule stays open.

The filter leaks 3.5 nA at ss_hot, most of it through the gate capacitor (model bench's leakage run on the
schematic), so it holds the line within 5 ps for 233 ns, 87 divided cycles of a 3 GHz input. The logic presets
it to `vmid` after 64 divided cycles of standby or bypass, inside the hold.

![Tuning curves](doc/tuning_tt.png)
![Lock transient](doc/lock_tt_4g.png)

Both plots are drawn by `tools/plot_tuning.py` and `tools/plot_lock.py` from the line and loop runs at tt of
the same `.ci/run` (schematic).

## Run time

The last whole `.ci/run` (clean clone, empty HOME, 8 cores, `time bash .ci/run`) took 81 minutes of wall
time and 8.6 hours of CPU time (514 minutes user, 2 minutes system). Its spec runs took 62 minutes and its
fault runs 18 minutes, most of them the model bench at three corners for the planted pump fault. Both figures
are above the 45 minutes and 3.5 hours we aim at, and a machine with 2 cores would need about 4.3 hours.
The benches that print their CPU time add up to 7.1 hours: the loop bench 7260 s over its six runs (about
half in the line runs that find its preset), the model and compare benches 3840 and 3930 s, the line bench
3340 s, the regulator 2930 s, the tap skew 2740 s and the false-lock bench 1260 s. Going from a 1 ps to a
2.5 ps step limit halved each loop run (500 to 730 s now), and one deck for the tap skew halved that bench.
The next cuts are the 1.5 ns settling time at the start of every line run (about 40% of a line run) and
shared line runs between the model, regulator and line benches.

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
