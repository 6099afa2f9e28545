# Early/late threshold sits about 2.8 ps from the PFD's zero

The early/late bench drives `d0` and `d8` from two `dll_tapbuf` restorers and loads them with the flop and the
PFD, as in the macro, with the pump's four switch gates on `up`, `upb`, `dn` and `dnb`. At 4 GHz the flop's
threshold is close to zero skew, but the PFD's zero (equal `up` and `dn` widths at VDD/2) lies about 3 ps
towards a late tap 8. The row's limit is 2 ps.

| corner | flop threshold (ps) | PFD's zero (ps) | offset (ps) |
|---|---|---|---|
| tt | +0.30 | +3.13 | 2.83 |
| ss_hot | +0.44 | +3.10 | 2.66 |
| ff_cold | +0.28 | +3.05 | 2.77 |

Skews are `d8` minus `d0`, so a positive skew means tap 8 late.

## Cause

The PFD's core is balanced. At tt and zero skew its set nodes `bu` and `bd` switch within 0.12 ps of each
other, and with the pump gates taken off the bench `up` and `dn` are 17.16 and 17.15 ps wide. The offset comes
from the output stages. `up` drives a 16-fin PMOS gate and `dn` a 12-fin NMOS gate, and both gates are largest
while their switch is on. So `up` rises 5.4 ps later than unloaded and falls 2.3 ps later, which narrows it by
3.1 ps. `dn` is delayed by about 2.8 ps on both edges and keeps its width.

Which signals define the zero matters here. The pump's filter switches take `upb` and `dn`, and `upb` is
widened by its own load instead. Judged by `upb` low against `dn` high, the zero at tt is about -1.8 ps (three
extra runs at -0.9, -1.9 and -2.9 ps). The closed loop at tt and 4 GHz settles with `d8` 2.4 ps ahead of the
next `d0` (loop bench runs of the last sign-off, -1.9 ps at ss_hot and -2.1 ps at ff_cold). So the flop's
threshold is more than 2 ps from the lock point whichever way it is judged.

## What the cells would need

The flop is not the problem. Its threshold stays within 0.44 ps of zero skew at all three corners, and skewing
its input pair to follow the PFD would only move it to wherever the pump's loads put the lock point. The PFD's
output stages must give `up`, `upb`, `dn` and `dnb` edges that cross VDD/2 at the same times under the pump's
real gates. Either each output is sized for its own gate load, which is largest while its switch is on, or a
buffer with matched edges is placed between the PFD and each pump switch. The check is this bench with the
pump gates in place.

## After the PFD's shorter reset loop

The PFD's output stages were rebuilt with the shorter reset loop (note "dll_pfd reset overlap above the
limit"), with light inverters for the loop and larger slvt outputs. On the same bench the zero moved to about
+1.1 ps and the row is met at every corner (`signoff sim ... earlylate`, one run a corner).

| corner | flop threshold (ps) | PFD's zero (ps) | offset (ps) |
|---|---|---|---|
| tt | +0.30 | +1.14 | 0.84 |
| ss_hot | +0.44 | +1.13 | 0.70 |
| ff_cold | +0.28 | +1.17 | 0.89 |
