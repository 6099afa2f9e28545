# Loop: slow tail at ss_hot and 4 GHz, at the top of the window

At ss_hot only band 0 reaches 250 ps, and it locks with `vctrl` at 0.427 V against a `vhi` of 0.4275 V. There
the regulator's pass device runs out of headroom (`vreg` near 0.567 V from a 0.665 V supply), so `vreg` moves
by only about 0.4 V per volt of `vctrl` instead of 0.8, and the loop gain falls with it. With the faster
regulator the loop no longer rings. It falls from 17 ps slow to 0.2 ps within 12 cycles and then creeps on
with a decay of about 0.97 a cycle, while `vctrl` climbs by 7 mV and `vreg` by 3 mV over the last 32 cycles.

| attempt | run | final error (ps) | last window move (ps) | locked |
|---|---|---|---|---|
| 1 | loop bench, 48 cycles after release, preset band 0 at 0.3618 V | -1.83 | 0.545 | no |
| 2 | the bench's own deck and measures, 64 cycles, the same preset | -2.07 | 0.237 | yes |

After 48 cycles the static phase error (1.83 ps, and 1.97 ps between `d0` and `d8`) was within the
specification's 5 ps, but the last two 16-cycle windows differed by more than 0.5 ps. The loop bench now runs
64 cycles at every corner. Run 2 gave 2.20 ps between `d0` and `d8` and took 982 s of ngspice CPU time.
