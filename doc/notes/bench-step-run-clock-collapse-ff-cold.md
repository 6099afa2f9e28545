# Benches: the model's step run collapsed on clk_in at ff_cold

The model bench's step run holds two copies of receiver, line, regulator and bias on one input clock. At
ff_cold its line runs used to take a 2.5 ps step limit, because the band 0 stairs and the step run had
collapsed at 3.125 ps on older cells. With the present cells the four stair runs at ff_cold all ran through
at 3.125 ps, each with one receiver behind the bench's kit BUFx4, but the step run stopped with "timestep too
small" at 1.026 ns, naming `clk_in`.

## The edge

We reran the bench's own deck up to the failure and saved the clock path. One BUFx4 drove both receivers. The
fourth fall of the clock source ends at 1.015 ns. The buffer's output first kicks up to 0.768 V (above the
0.735 V supply) through its output devices' gate-drain capacitance, then falls from 0.74 V to 0.04 V in about
6 ps (1.017 to 1.023 ns), so a single 3.125 ps step spans most of the edge. The receivers' inner clock then
overshoots to 0.78 V and falls by 0.49 V in the next step, and the Newton iteration fails at the step after
it. Earlier in the run the buffer's inner node `an` alternates in sign from point to point (3.3e-5, -2.4e-5,
1.8e-5 V), the ringing of trapezoidal integration on a node with almost no capacitance.

A wire load of 0.15 fF on `clk_in` let the deck above run through, but in the bench, where the clamped start
is taken with the load in place, the run then collapsed on `clk_in` at 0.776 ns, just after the third fall.
The load only moved the failure.

## Fix

The step run now gives each copy a clock buffer of its own, both on the one source (`modelfit.clock_buffers`),
so each receiver sees exactly the driver that it sees in a stair run. The model bench then ran through at
3.125 ps at ff_cold, and every corner now takes 3.125 ps. A step run of band 0 at `vmid` at ff_cold, run by
itself with the same regulator figures, gave these (schematic):

| step run at ff_cold | gain (ps/V) | lag (ps) | tap 0's share | CPU (s) |
|---|---|---|---|---|
| one buffer, 2.5 ps (bench before) | 370.0 | 9.5 | 0.340 | |
| own buffers, 2.5 ps | 369.8 | 10.4 | 0.339 | 52.5 |
| own buffers, 3.125 ps | 373.6 | 10.0 | 0.331 | 45.3 |

The first row is the bench's own fit, the other two used the regulator's pole and fall rate of that run
rather than the bench's interpolated ones, so only their gain and share compare exactly. The buffers alone
leave the figures where they were, and the coarser step moves the gain by 1.0% and the share by 0.008, against
0.4% for the gain at tt (note "Model and compare benches: where the CPU goes"). The whole bench's figures at
ff_cold are in the note "Model and compare benches: shorter runs".
