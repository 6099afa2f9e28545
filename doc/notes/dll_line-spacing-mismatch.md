# dll_line: phase spacing under mismatch

Each phase pin is made from its own tap through its own output restorer (`dll_tapbuf`, which shifts the
`vreg` swing up to VDD) and its own kit buffer. The loop only sees the detector pair, so it pulls `d8 - d0`
to one period and leaves every other restorer and buffer where its devices put it. Without mismatch the
spacing bench finds 0.5 to 0.6 ps of spacing error, so the line itself is even.

With a 10 mV threshold offset on every device, the worst of the 20 seeds misses the specification's 4 ps.
The figures are from the spacing bench (signoff sim, one corner at a time) with each device's offset drawn
from the seed and its own name, and the deck cut from the macro:

| corner | worst error (ps) | seed | interval | sigma of one interval (ps) | without mismatch (ps) |
|---|---|---|---|---|---|
| tt | 6.95 | 1103 | ph3 to ph4 | 2.25 | 0.47 |
| ss_hot | 5.28 over the 14 seeds that lock | 1105 | ph6 to ph7 | 1.93 | 0.46 |
| ff_cold | 8.85 | 1103 | ph3 to ph4 | 2.78 | 0.61 |

Seed 1103 puts ph4 late at every corner. At tt the interval from ph3 to ph4 is 38.20 ps and the next one
27.26 ps, against 31.25 ps. The sigma of one interval is 2 to 2.8 ps, so the worst of 20 seeds and eight
intervals lands near three sigma, as the architecture's budget assumes, and one interval's sigma must come
down to about 1.3 ps.

Before the draws were keyed to device names, they were taken in netlist order, and the worst seed was 1113
at every corner (8.95 ps at tt, 7.20 ps at ss_hot and 11.03 ps at ff_cold, ph6 to ph7). The draws of that
seed no longer exist, so those figures are not comparable with the table above. That seed put ph6 late and
ph7 early, and at tt the interval between them was 22.3 ps instead of 31.25 ps. Its draws on those two paths
all pushed the same way:

| device | role | offset (mV) |
|---|---|---|
| tap 6 restorer, `Nna` | pulls `xa` down for the rising edge of r6 | +28.1 |
| tap 6 restorer, `Npb` | holds `xb` up against `Nnb` | +15.4 |
| tap 7 restorer, `Nna` | pulls `xa` down for the rising edge of r7 | -16.6 |
| ph7 kit buffer, three of its six devices | | -20.0, -21.4, -18.4 |

A positive offset is a higher threshold. The restorer's input NMOS sees a gate at `vreg` (about 0.5 V) and
fights a cross-coupled PMOS, so its delay depends strongly on both thresholds. This cause is read from the
draws and has not been isolated in a run. For scale, 50 mV on every device of stage 3 at once moved only
that stage's interval, by 7.6 ps, in the known-answer run on the whole macro.

The model draws the same 10 mV sigma for every device whatever its size, so wider devices do not help here.
Each separate instance gets its own draw, though, so building the restorer's devices from several parallel
instances would shrink their share by about the square root of the count. A restorer with more overdrive on
its input pair would help as well. Neither has been run through the spacing bench yet, and the cells are
unchanged.

Figures from before the bench started each seed at its own regulator operating point (9.2 ps at tt for seed
1102) were taken while `vreg` was still settling (note "dll_line: regulator offset moves the lock point")
and are superseded by the table above.
