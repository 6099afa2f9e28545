# Benches: the interpolator deck keeps the 2.5 ps step limit

The interpolator bench was meant to run at 50 steps a cycle (5 ps at 4 GHz) to save CPU time. In short runs
of its own deck at tt, 4 GHz, band 1 and a held vctrl of 0.3425 V (code 0, whole macro, KLU), d8 - d0 read
248.87 ps with a 5 ps limit, 247.87 ps with 2.5 ps and 247.57 ps with 1 ps, and the clk_out delay 14.67,
13.57 and 12.85 ps. The trap steps stay at the limit straight through the edges, so a coarser limit moves
every crossing. A 1 ps shift in d8 - d0 is twice what the line is held to, so the deck keeps the 2.5 ps limit
of the line and loop benches. The short runs took 23, 31 and 62 s of CPU.
