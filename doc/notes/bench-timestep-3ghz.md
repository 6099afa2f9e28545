# Loop bench: time step collapse at 3 GHz

The loop bench at 3 GHz stopped with "timestep too small" at tt and ff_cold, at a different time in each run
and always naming the clock driver's nodes (`clk_in`, the driver's inner node). The 4 GHz runs of the same
deck finished. Tighter tolerances, other shunt and gmin settings and exact pulse timing each moved the failure
but did not remove it. Limiting the step to 1 ps did, at about twice the run time, so the loop bench now runs
with a 1 ps maximum step (250 to 333 points a cycle, well above the 50 that trap needs for frequency).
