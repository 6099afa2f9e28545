# Capvane

Capvane is an eight-phase delay-locked loop for the mesochronous router links of a network-on-chip. It takes
the 3.0 to 4.0 GHz fabric clock, locks one input period across eight differential delay stages, and gives a
port one of 64 phases per cycle through a current-mode interpolator. It is a pre-layout design on the ASAP7
predictive FinFET PDK at 0.7 V ±5% from -40 to 125 °C. The circuits are hand-written SPICE simulated in
ngspice.

The loop's distinguishing part is its charge pump. Its source and sink run continuously and are steered
either into the filter or into an idle node, and a folded OTA connected as a unity-gain follower holds the
idle node at the filter voltage, so no charge is shared at a switching edge.

## Block diagram

```
             +-----------+   gp/gn   +------------------------------------------+
 clk_in ---->| dll_inbuf |---------->| lead | stage 1 ... stage 8 | dummy       |  dll_line (on vreg)
             | rx, gate  |           +--+------+-----------+---------------------+
             +--+-----+--+              | tap0 | tap1..7   | tap8
                |     | refen        dll_tapbuf restorers (vreg -> VDD), r0..r8
          clk   |     |                 |      |           |
                |     +-----------> +---v------+-----------v---+    up/dn    +--------+
                |                   | dll_pfd  (ref r0, fb r8)  |----------->| dll_cp |--+-- vctrl
                |                   +---------------------------+  fu        +--------+  |
                |                   dll_falselock (r1..r7) ----------------^             |
                |                   dll_earlylate (r8 on r0) -> early_late               |
                |                                                              +---------v--+
                |                                                              |  dll_ldo   |--> vreg
                |                                                              | (replica)  |--> icp
                |                   dll_interp (r0..r7, icode) --+             +------------+
                |                                                v
                +--> dll_div8 --> clk_div          clk ----> dll_outbuf --> clk_out (10 fF)
                                                   dll_bias: nbias, vlo/vmid/vhi, preset level
```

The receiver squares `clk_in`. Its gate opens the line in the input's low phase, and tap 0 (the lead stage's
output) and tap 8 both come from line stages, so their restorers see the same edge, swing and load. The PFD
compares restored tap 0 with restored tap 8 and drives the pump, which integrates on a single 150 fF filter
capacitor. The replica regulator turns the filter voltage into the line supply `vreg`, and its replica sets
the pump current, which the pump scales by band. A higher `vctrl` gives a higher `vreg` and a shorter delay,
so UP shortens the line.

## Results

Every figure below names the run that made it and says whether it comes from the schematic (transistors,
pre-layout) or the model. Nothing is extracted, because ASAP7 has no analog layout here.

RESULTS_TABLE

## Getting started

Two commands do all the set-up on a fresh machine of the project's kind (ngspice, the ASAP7 PDK under
`$PDK_ROOT` and the `signoff` command come with the machine image; Python packages are installed by pip):

| command | what it does |
|---|---|
| `make lock` | runs the closed loop on transistors at the typical corner and 4 GHz, and prints its figures |
| `make test` | installs what the benches import, checks that every cell simulates, and runs the tests |

`make line`, `make pump`, `make pairing` and `make loop` run one bench at one corner (`CORNER=ss_hot`, for
example). `make signoff` runs the whole sign-off.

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
| `benches/` | the sign-off benches (`loop`, `line`, `pump`, `pairing`) and their measurement code |
| `benches/dev/` | the testbenches each block was designed with |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/`, inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
