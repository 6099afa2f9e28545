# Benches: bias levels at ss and -40 °C

The pump and line benches stopped at the crossing of ss models with 0.665 V and -40 °C before they measured
anything. Their first deck, the bias levels from `linechar.window_levels`, holds three copies of dll_bias, one
for each select code, and its operating point failed with "Transient op failed, timestep too small". Gmin and
source stepping left every node at NaN, and ngspice named `vhi_check_low` as the trouble.

The cell is fine there. Each copy alone converges within the default 100 iterations and gives the usual levels
(`vlo` 0.190 V, `vmid` 0.3087 V, `vhi` 0.4275 V, and `vpre` on each of them for its code), and the three copies
together converge with `.options itl1=500` to the same levels. The window bench, which has one copy, runs at
this crossing. In a copy of the tree with that option in the bias-level deck and nothing else changed, both
benches ran at this crossing and met their rows: a worst pump mismatch of 0.059%, and line delays from 183.0 to
620.2 ps with at least 78.2% band overlap.

The fix belongs in the bias-level deck (a higher DC iteration limit, or one operating point for each select
code). It is not made yet, so the pump and line rows have no figure at this crossing, and every bench that
takes its levels from `linechar.window_levels` (loop, regulator, model and compare too) can stop there in the
same way.

The bias-level deck (`benches/bias_levels.sp`) now sets `.options itl1=500`, which is the fix above.
