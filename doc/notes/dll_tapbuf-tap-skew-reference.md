# dll_tapbuf: detector tap skew read against one half of the tap

With the crossing-timed restorer, the interpolator bench at tt (`signoff sim signoff/capvane.toml interp
--corner tt --out build/tapbuf-b7-interp-tt`, schematic, commit f09fe2f) reads a detector tap skew of
-1.86 ps at 3 GHz and -1.62 ps at 4 GHz, against 0.5 ps allowed (row `detector_tap_skew`) and 0.30 ps with the
old restorer. The skew is the same to 0.01 ps at every code, so it does not come from the interpolator's
load. The loop bench at tt (`build/tapbuf-b7-loop-tt`, same commit) shows the same shift as a static phase
error of 1.76 ps, while its detector outputs are 0.42 ps from one period.

Both benches time a tap by `tap0p` or `tap8p` alone crossing `vreg`/2. The old restorer tripped on `inp`
alone, so that reference followed it. The new one trips where `inp` crosses `inn`, and the two halves of a
tap do not line up the same way all along the line. In the dev deck of note "dll_tapbuf: the restorer
follows the tap crossing" (tt, `vreg` 0.5 V, ten stages driven by kit buffers), the rising `p` half passes
`vreg`/2 ahead of the crossing by these amounts:

| tap of the dev deck | 0 | 1 | 2 | 3 | 4 | 6 | 8 |
|---|---|---|---|---|---|---|---|
| `p` at `vreg`/2 ahead of the crossing (ps) | 3.31 | 2.45 | 2.07 | 1.89 | 1.80 | 1.74 | 1.72 |

The lead settles over the first few stages after the driver. In the macro, tap 0 is two stages after the
line gate and tap 8 ten, so the single-ended reference puts tap 0 later against its crossing than tap 8, and
d8 looks faster from its tap than d0. The dev deck gives about 0.7 ps for that. The rest of the 1.86 ps has
not been split between the gate's VDD edges on the first stage and the dummy stage's stand-in loads, which
still model the old input NMOS.

The phase pins do not show it. The spacing bench without mismatch gives an error of 0.18 ps at tt, 0.15 ps
at ss_hot and 0.22 ps at ff_cold, and at tt its wrap interval, which carries both detector restorers, is
31.43 ps against 31.25 ps.

The fix is in the benches and in `dll_line`, not in this cell. The interpolator and loop benches should time
each tap at the crossing of its two halves, the reference every restorer now uses, and the dummy stage's
stand-ins should become the new input devices (two 1-fin slvt PMOS gates a restorer). Until both are done
the row stays missed.
