# dll_ldo: regulator bench runs that failed

Three things stopped the regulator bench before it gave figures. A resting line in the AC deck, or in a deck of its own for its capacitance on `vreg`, stalled or failed the operating point (tt after ten minutes, ff_cold at band 3 and `vlo`), so the line's capacitance is now taken as its switched one, I/(vreg·f), from the running line. It is 54 to 111 fF against 36 to 49 fF for a resting line at tt, and 2.6 pF sits beside it. Two decks run side by side in one folder sometimes loaded no device models, because each run rewrites `.spiceinit` there and the other ngspice read it empty, so every line and AC run now has a folder of its own. At ss_hot band 3 at `vlo` (0.19 V) starts near 2.4 periods and loses tap 8 edges after five cycles, with 9 or 11 cycles after the release, so K is not measured there and the bench prints no bandwidth ratio at ss_hot.

At ff_cold the bench stopped with "Transient op failed, timestep too small". The line runs were not at fault. The AC deck of band 2 at `vlo` found no operating point: gmin and source stepping left every node of the kit buffer and the three regulator copies at NaN, and ngspice's transient operating point then collapsed. Each copy now starts from a nodeset taken from the operating point of the bias, regulator and idle pump alone, and the deck converges in about 5 s. A nodeset on the open copy's sense node, which the 1 H break ties to `vreg`, garbled the loop gain above 30 MHz (a phase margin of -360 degrees at tt, band 0 at `vhi`), so that node gets none, and the bench refuses a loop phase outside ±180 degrees of the crossing.

With 8 cycles after the release, band 3 at `vlo` at ss_hot had not lost an edge yet. Its delay fell from 611 to 554 ps over five edges, which linechar's 25% spread test lets through, and K came out negative. The bench now counts a point whose measured delays spread by more than 2% as lost. Every running point at the three corners stays within 1.0%.
