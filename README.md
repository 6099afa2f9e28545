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
compares `d0` with `d8` and drives the pump, which integrates on a single 150 fF filter capacitor. The replica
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
clean clone of the commit that adds this table (`signoff run`, 8 cores), and the loop bench ran at
interpolator code 12.

| row | limit | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| locked at 4 / 3 GHz | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, schematic |
| static phase error at 4 / 3 GHz (ps), stage outputs | at most 5 | 1.76 / 2.22 | 2.07 / 1.44 | 1.94 / 1.37 | loop, schematic |
| the same between the detector restorers (ps) | | 2.48 / 2.37 | 2.20 / 2.40 | 2.14 / 1.43 | loop, schematic |
| analog power at 4 GHz (mW) | at most 3 | 0.865 | 0.729 | 1.165 | loop, schematic |
| shortest line delay (ps) | at most 250 | 184.2 | 246.3 | 145.7 | line, schematic |
| longest line delay (ps) | at least 333 | 486.2 | 535.0 | 361.5 | line, schematic |
| least band overlap (%) | at least 10 | 74.6 | 60.2 | 79.7 | line, schematic |
| delay floor, band 0 at vhi (ps) | at least 125 | 184.2 | 246.3 | 145.7 | line, schematic |
| loop factor beta, least to largest | 0.145 to 0.456 | 0.230 to 0.350 | 0.165 to 0.233 | 0.299 to 0.502 | line, schematic |
| pump up/down mismatch, worst (%) | at most 10 | 0.15 | 0.61 | 0.07 | pump, schematic |
| regulator bandwidth over the loop's | at least 2 | 5.67 | no figure | no figure | regulator, schematic |
| regulator phase margin (deg) | at least 45 | 68.4 | 98.3 | no figure | regulator, schematic |
| detector tap skew over 64 codes (ps) | at most 0.5 | 0.120 | 0.193 | 0.155 | tapskew, schematic |
| false-lock threshold at 40 / 50 / 60% duty (T) | 1.25 to 1.5 | 1.381 | 1.389 | 1.369 | falselock, schematic |
| window comparator offset, worst (mV) | at most 20 | 0.05 | 0.25 | 0.05 | window, schematic |
| loop bandwidth at 3 / 4 GHz (share of f_in) | 0.025 to 0.1 | 0.092 / 0.095 | 0.063 / 0.039 | 0.171 / 0.115 | model |
| relock after 1 us of standby (cycles) | at most 64 | 25 | 31 | 31 | model |
| cold start, band search included (ns) | at most 2000, stretch | 511 | 511 | 511 | model |
| below-range input flagged | 1 | 1 | 1 | 1 | model |
| model against transistors, step time constant (%) | at most 20 | 34.2 | no figure | no figure | compare, model and schematic |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic (Icarus, model at tt) |

The loop settles from a start 10 to 17 ps slow on its first edge (20 ps settled) within 64 cycles at every
corner. At ss_hot and 4 GHz the loop locks with `vctrl` near `vhi`, where the regulator's gain is lower and
the loop slower, so the bench runs 64 cycles, not 48 (one loop run takes 940 to 1270 s of ngspice CPU time, plus
510 to 1250 s of line runs that find the preset). The regulator is now about five times faster than the loop
at tt. At ss_hot band 3 loses edges at `vlo` (0.19 V), so that point has no loop factor and the regulator
bench prints no ratio there. Over the other eleven points the least regulator bandwidth is 368 MHz against a
loop bandwidth of 138 MHz (2.66 times). At ff_cold the regulator bench's line run in band 2 at `vlo` stops
in its transient operating point ("timestep too small"), so that run gives no figure. An earlier run of its
AC steps by hand on ff_cold line results gave a phase margin of 51.8 degrees and a ratio of 13.

The model's loop bandwidth at ff_cold is above a tenth of the input, because the loop factor there reaches
0.50 in the line bench, and the regulator's pole and the pump's late charge make the sampled loop peak. The
spread of K times I_CP over the corners (0.165 to 0.502) is larger than the 3.14 that the bandwidth rows
allow. The model's step response at tt is slower than the transistors' (1.85 against 1.38 cycles). At ss_hot
the compare bench finds no band that holds 250 ps near `vmid`, where it starts, and at ff_cold its fit stops
because the transistor cycles after the step do not follow one exponential decay, so neither gives a figure.

The line's delay at a fixed band and `vctrl` moves by 45 to 61 ps (18 to 20%) from -40 to 125 °C at tt (line
runs at 4 GHz through the regulator, schematic). Check levels moved inside the window by that drift left a gap
between bands 0 and 1, so the band search still checks at the window's ends, and the drift rule stays open.

The filter leaks 2.5 nA at ss_hot (model bench's leakage run), so it holds the line within 5 ps for about
430 ns. The logic presets it to `vmid` after 128 divided cycles of standby or bypass, inside the hold.

![Tuning curves](doc/tuning_tt.png)
![Lock transient](doc/lock_tt_4g.png)

The two plots are from the first closed loop, before the regulator, restorer and false-lock changes above,
and have not been redrawn.

## Run time

The last whole `.ci/run` (clean clone, empty HOME, 8 cores) started its sign-off at 00:27 and had not ended
when this README was written. Its spec runs took about 80 minutes of wall time, and its fault runs (three
model runs for the planted pump fault) were still going. The bench runs that print their CPU time add up to
about 6.7 hours of ngspice CPU time, and the line, pump and pairing runs add more. Both are far above the 45
minutes and 3.5 hours we aim at. The loop runs (6 runs of 1500 to 2500 s each), the regulator, tap skew and
compare benches (about 1200 to 2100 s each a corner) and the model fits carry most of it, and each of them is
mostly line runs of 10 to 13 cycles at a 1 ps step. Sharing fewer and shorter line runs is the next cut.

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
