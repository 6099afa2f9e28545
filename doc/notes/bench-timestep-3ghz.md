# Benches: time step collapse at the clock driver

The loop bench at 3 GHz stopped with "timestep too small" at tt and ff_cold, at a different time in each run
and always naming the clock driver's nodes (`clk_in`, the driver's inner node). The 4 GHz runs of the same
deck finished. Tighter tolerances, other shunt and gmin settings and exact pulse timing each moved the failure
but did not remove it. Limiting the step to 1 ps did, at about twice the run time. A line run at ff_cold and
3 GHz then failed the same way 2 ps after its start with a 2.5 ps limit, so every transient bench now runs
with a 1 ps maximum step (250 to 333 points a cycle, well above the 50 that trap needs for frequency).

The 1 ps limit doubled the sign-off's run time, so every transient went back to a 2.5 ps limit, and a run
whose step collapses is now repeated once at 1 ps (spicerun.run keeps the collapsed log beside it). Against
the 1 ps runs, the closed loop's static error moved by 0.07 ps at tt and 4 GHz, 0.01 ps at ss_hot and 4 GHz,
0.15 ps at tt and 3 GHz and 0.18 ps at ff_cold and 3 GHz, and the detector tap skew at tt by 0.04 ps. A loop
run's CPU time fell from 1000 to 1270 s to 490 to 680 s, and a 3 GHz preset's from 1250 s to 550 s. None of
these runs, nor eight line runs at ff_cold and 3 GHz, collapsed.
