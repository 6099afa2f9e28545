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

This head start settles over the first few stages after the driver. In the macro, tap 0 was two stages after the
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

## Fix

The interpolator bench now times taps 0 and 8 at the crossing of their halves (`tests/test_interp.py` has a
known answer where one half is late), and the dummy stage is loaded by two whole restorers. Read from the
crossing, the interpolator run at tt of 32e6059 gave a skew of -0.34 ps at 4 GHz and -0.43 ps at 3 GHz, and the
run at ss_hot 0.521 ps, still over 0.5. The rest came from the first stage, which the gate's VDD edges drove, so
tap 0's input was not shaped as tap 8's is. A stage of its own now takes the gate's edges, with tap loads on
its output, and tap 0 is three stages from the gate. The interpolator bench then gave 0.196 ps at tt and
0.245 ps at ss_hot (`signoff sim signoff/capvane.toml interp --corner C`, schematic, the cells of the commit
that adds the stage).

Before the line starts, the two halves of tap 8 sit together and their difference crosses zero on noise, so
the bench counts tap edges only from one period before the first code window. The loop bench still times the
line by one half at `vreg`/2, so its static phase error reads about 1.7 ps against 0.4 to 0.6 ps at the
detector outputs, which it prints beside it.
