# Loop: ringing from the regulator's pole

With the faster regulator (20 pF on `vreg`, about 270 MHz from `vctrl` to `vreg` at tt), the loop at tt and
4 GHz settled with a slow ring, about 5 ns a period, and its last two 16-cycle windows still differed by
0.6 ps, so the lock test failed. The regulator's pole sat inside the loop at about the loop's own bandwidth:
with beta near 0.26 the loop's natural frequency with a 0.6 ns lag gives that ring period and a damping near
0.5. Halving the decoupling to 10 pF moved the pole out far enough that the last two windows agreed within
0.1 ps. Lowering the pump current by a third also damped it, but it would have taken beta below the
bandwidth limit in part of the window, so the decoupling was changed instead. The regulator's phase margin at
ff_cold with 10 pF has not been measured yet.
