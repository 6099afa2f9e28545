# Benches: time step collapse on the interpolator's code edges

The interpolator's six code inputs (`c0` to `c5` in `dll_interp`, the macro's `icode` pins) drive the
tail switches, both phase muxes and the code complement inverters. In the interpolator bench each pin is
driven by a kit BUFx2 from a PWL source with a 10 ps edge. The pins carried no capacitor of their own, only
the gates they drive and the driver's drains, so at ff_cold the buffers switched them in 2.7 to 3.2 ps from
10 to 90% (`c0`, `c1`, `c2`, `c5`), against more than 15 ps for the phase input `ip0` at the same moment.
The 4 GHz measurement run at ff_cold stopped on such an edge. Each code input now carries a wire load of
0.5 fF times `wire_scale`, the value that the macro gives its other short routed controls (`gp`, `gn`,
`refen`, `vctrl`, `iout`).

## What the run showed

We ran the 4 GHz measurement deck of `signoff sim signoff/capvane.toml interp --corner ff_cold` (schematic,
h-collapse at 2467b57, CAPVANE_JOBS=1) with ngspice directly, saving every node from 44.8 ns on. It stopped
at 45.5444 ns, as in CI, with a step of 3e-24 s, after six singular-matrix warnings on `nxfl_acp`'s inner
drain and "trouble with node clk_in". The last accepted step, 2 ps long, ended inside the 0 to 63 change
whose sources switch at 45.5356 ns: `icode0` rose from 0.22 to 0.67 V and `icode5` from 0.15 to 0.61 V in
that one step, while `ip0` was rising through 0.65 V. The same step lifted the phase inputs `ip5` to `ip7`
to 0.77 V, the complements `c4b` and `c5b` to 0.81 and 0.80 V and the mux nodes `mb1_2`, `ma1_3` and
`mb1_3` to 0.84 and 0.82 V, since the rising code bits couple into the pass devices while the complements
fall 4 to 12 ps later. The named nodes are not the cause. `clk_in` sat low and quiet, and `nxfl_acp` has its
drain, source and bulk on `vdd`.

## A deck cut down to the interpolator

A deck with the interpolator, its input buffers, the false-lock input buffers and their loads, the output
buffer and the six code drivers, with the restored taps `r0` to `r7` and `clk` replayed from the saved run and
the same code sources shifted to 44.8 ns, follows the full run on every node above, within about 25 mV at its
last accepted point, and runs in about 4 s. It does not collapse at the original moment, because its replayed
taps set other time points, but moving every code source later by 2.5 to 7 ps makes it stop in the same way,
inside the code pins' rise (8 of 51 offsets from -15 to +16.5 ps). The table gives the offsets that collapsed
for each variant of that deck.

| cut deck, code sources shifted from -15 to +15 ps | offsets that collapsed |
|---|---|
| as the bench builds it | 4, 5, 6, 7 ps (and 2.5 to 6.5 ps in half steps) |
| `method=gear`, Sparse solver, or no `rshunt` (offsets 4 to 7 only) | all four |
| false-lock input loads or output buffer taken out (offsets 3 to 8) | 5 to 7, or 4 to 7 |
| complement inverters of 2 to 4 fins on `c2` to `c5` | 4 to 7 and 15 |
| 0.15 fF on the six drivers' inner nodes | 3 and 8 to 13 |
| 0.15 fF on the drivers' inner nodes and on the pins | 3, 10 and 11 |
| 0.3 fF on each pin | 3 and 8 to 12 |
| 0.5 fF on each pin | none, nor at 26 offsets out to ±40 ps or 20 half-step offsets |
| 1 fF on each pin | none |
| the drivers replaced by ideal 3 ps PWL edges on the pins (offsets -12 to 12) | none |

The collapse is therefore not a matter of solver settings, and it needs the kit buffer's edge on a pin
that holds no capacitor. A smaller load only moves the offsets at which it happens. We did not find a single
device whose charge jumps there. With 0.5 fF the mux nodes still rise to about 0.84 V, so that overshoot is
real and is not what stops the run.

## Runs with the wire load

With the wire load in `dll_interp`, the same 4 GHz deck ran to its end at 51.98 ns in 503 s of CPU without a
singular-matrix warning, where the bare deck had stopped after 391 s.

The bench at ff_cold and at tt ran as below (schematic, `signoff sim`, CAPVANE_JOBS=1, the machine shared with
five other bench runs, load 4 to 8 on 8 cores). The "before" runs are on 2467b57, the "after" runs on
b828c5e.

| corner | run | `cpu_s` | DNL 3 / 4 GHz (LSB) | reversals | first edge (LSB) | tap skew (ps) |
|---|---|---|---|---|---|---|
| tt | before | 1,086.1 | 0.1581 / 0.4285 | 0 | 5.342 | 0.198 |
| ff_cold | before | collapsed at 45.54 ns of the 4 GHz run | | | | |
| ff_cold | after | 1,203.9 | 0.4361 / 0.2791 | 0 | 4.257 | 0.270 |

The code is static through every held cycle, so the load moves neither the DNL nor the tap skew. It slows
the pins' edges to 4.5 to 7.3 ps at ff_cold, which the first-edge figures see only through the pin
crossings that the bench measures. No run of the ff_cold bench collapsed. The CI run of f35fc88, whose 4 GHz run had gone again at 1 ps, read
0.44 / 0.27 LSB, 4.32 LSB and 0.270 ps there. The bench at tt after the change had not finished when this
note was written, and it was not run at ss_hot.

## Keeping it away

A gate-only net driven by a strong bench buffer can collapse the step as a bare output did (note "Benches:
time step collapse at the dummy's restorer outputs"), and here 0.15 fF, the stub of the restorer outputs,
was not enough. Every routed input of a cell needs its wire load as well.
