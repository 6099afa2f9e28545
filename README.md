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

The receiver squares `clk_in`. Its gate opens the line in the input's low phase, and tap 0 (the leading stage's
output) and tap 8 both come from line stages, so their restorers see the same edge, swing and load. The PFD
compares restored tap 0 with restored tap 8 and drives the pump, which integrates on a single 150 fF filter
capacitor. The replica regulator turns the filter voltage into the line supply `vreg`, and its replica sets
the pump current, which the pump scales by band. A higher `vctrl` gives a higher `vreg` and a shorter delay,
so UP shortens the line.

## Results

Every figure below names the run that made it and says whether it comes from the schematic (transistors,
pre-layout) or the model. Nothing is extracted, because ASAP7 has no analog layout here.

All figures come from the schematic (transistors, pre-layout, wire loads estimated), bench and corner as
named. The loop, pump and pairing figures are from the last whole `.ci/run` before this table, and the line
figures from `signoff sim signoff/capvane.toml line` at each corner with the line bench's final 2.5 ps step.
The loop model is not built yet, so no figure comes from a model.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lock_typical, locked at 4 GHz | 1 | 1 | | | loop |
| lock_corners, locked at 4 / 3 GHz | 1 | 1 / 1 | 0 / 0 | 1 / no figure | loop |
| static phase error at 4 / 3 GHz (ps) | at most 5 | 1.40 / 1.51 | 3.92 / 3.19 | 0.98 / no figure | loop |
| analog power at 4 GHz (mW) | at most 3 | 0.774 | | | loop |
| shortest line delay (ps) | at most 250 | 178.6 | 231.6 | 144.4 | line |
| longest line delay (ps) | at least 333 | 476.4 | 513.8 | 354.4 | line |
| least band overlap (%) | at least 10 | 72.6 | 60.7 | 75.8 | line |
| delay floor, band 0 at vhi (ps) | at least 125 | 178.6 | 231.6 | 144.4 | line |
| pump up/down mismatch, worst (%) | at most 10 | 0.15 | 0.78 | 0.07 | pump |
| restarts corrected the wrong way (start at 0.6T / 1.4T, nearest reachable) | 0 | 0 (0.64T, 1.29T) | 0 (0.86T, 1.45T) | 0 (0.56T, 1.10T) | pairing |

At ss_hot the loop ends within 4 ps of one period at both frequencies but is still moving by more than
0.5 ps between its last two 16-cycle windows, so it does not count as locked. The regulator's
`vctrl`-to-`vreg` bandwidth there is about 80 MHz, inside the loop's own bandwidth, and the loop rings
slowly. At ff_cold and 3 GHz the loop bench's preset search looks for a 20 ps slow start between 0.225 and
0.425 V, and band 3 only reaches it near 0.2 V, so that run stops with no figure. Both stand in
`signoff/pending`.

The line bench also prints K, K times I_CP and the loop factor beta at `vlo`, `vmid` and `vhi` in every band.
At tt beta lies between 0.23 and 0.32 and at ss_hot between 0.15 and 0.22, inside the 0.145 to 0.456 that
the bandwidth limits allow (first sign-off run, line bench).

One loop run at tt and 4 GHz (48 cycles after the release, 1 ps step limit) takes 700 s of ngspice CPU time,
and 860 s at 3 GHz, plus about 4 minutes of line runs that find the preset. The last whole `.ci/run` before
this table took 2403 s on 8 cores, but two of its line runs hit their 30-minute limit with a 1 ps step; the
line bench now runs with a 2.5 ps step at 4 GHz and a 60-minute limit.

The pairing bench takes the reachable start nearest to 0.6T and 1.4T, because band 0 at the top of the
window does not reach 0.6T at ss_hot and band 3 stops short of 1.4T at ff_cold. In every run the filter moved
the right way within two cycles of the first pair.

![Tuning curves](doc/tuning_tt.png)
![Lock transient](doc/lock_tt_4g.png)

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
