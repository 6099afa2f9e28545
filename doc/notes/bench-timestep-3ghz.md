# Benches: time step collapse at the clock driver

The loop bench at 3 GHz stopped with "timestep too small" at tt and ff_cold, at a different time in each run
and always naming the clock driver's nodes (`clk_in`, the driver's inner node). The 4 GHz runs of the same
deck finished. Tighter tolerances, other shunt and gmin settings and exact pulse timing each moved the failure
but did not remove it. Limiting the step to 1 ps did, at about twice the run time. A line run at ff_cold and
3 GHz then failed the same way 2 ps after its start with a 2.5 ps limit, so every transient bench now runs
with a 1 ps maximum step (250 to 333 points a cycle, well above the 50 that trap needs for frequency).

The 1 ps limit doubled the sign-off's run time, so runs at 4 GHz went back to a 2.5 ps limit, which has never
collapsed there. At tt the closed loop's static error moved from 1.76 to 1.83 ps and its CPU time fell from
999 to 527 s. The detector tap skew moved from 0.120 to 0.161 ps, and its CPU time fell from 2041 to 1435 s.
Runs below 4 GHz keep 1 ps.
