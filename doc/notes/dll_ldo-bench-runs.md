# dll_ldo: regulator bench runs that failed

Three things stopped the regulator bench before it gave figures. A resting line in the AC deck, or in a deck of its own for its capacitance on `vreg`, stalled or failed the operating point (tt after ten minutes, ff_cold at band 3 and `vlo`), so the line's capacitance is now taken as its switched one, I/(vreg·f), from the running line. It is 54 to 111 fF against 36 to 49 fF for a resting line at tt, and 2.6 pF sits beside it. Two decks run side by side in one folder sometimes loaded no device models, because each run rewrites `.spiceinit` there and the other ngspice read it empty, so every line and AC run now has a folder of its own. At ss_hot band 3 at `vlo` (0.19 V) starts near 2.4 periods and loses tap 8 edges after five cycles, with 9 or 11 cycles after the release, so K is not measured there and the bench prints no bandwidth ratio at ss_hot.
