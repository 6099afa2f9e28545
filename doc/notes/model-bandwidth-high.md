# Model: loop bandwidth at and above a tenth of the input

Closed around the logic, the model's response to a 1 ps period step in lock gives a −3 dB bandwidth of 0.133
of the input frequency at ff_cold and 4 GHz, above the specification's 0.1, with a loop factor of 0.42 to 0.57
at `vmid`. At tt it gives 0.092 at 3 GHz and 0.095 at 4 GHz with the line's table at 8 points a band, but
0.109 and 0.110 with the same fit read at 13 points, so the tt figure lies within the fit's own uncertainty of
the limit. At tt the fitted loop factor at `vmid` is 0.32 to 0.34 in every band, inside the 0.145 to 0.456
that a pure first-order sampled loop would allow, but the loop is not first order. The line follows `vctrl`
through the regulator (about 1.06 GHz for a step under the running line), and the pump's charge lands about 46
ps after tap 0, so each correction reaches the line partly one cycle late. The response then peaks and the −3
dB point moves out.

The transistor loop settles faster still than the model after a 10 ps period step (1.38 against 1.97 cycles at
tt), so its bandwidth is likely higher, not lower. Bringing the loop factor down by about a quarter, or
speeding up the path from the pump to `vreg`, would be needed. Neither has been done.
