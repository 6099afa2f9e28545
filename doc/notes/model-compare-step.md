# Model: step response slower than the transistor loop

The compare bench starts the transistor macro in lock at 4 GHz and tt (band 1, `vctrl` 0.361 V) and then
lengthens the input period by 10 ps. Fitted from the second edge on, the transistor line's delay settles
with a time constant of 1.38 cycles and overshoots by 0.3 ps. The first model gave 2.19 cycles (59% off).
It moved the first edge after the step by 2.0 ps where the transistors moved it by 1.0 ps, and then decayed
more slowly.

Two causes were found and are now in the model. The regulator's pole from the AC run with a resistor load
(about 1.8 GHz) is faster than the line's delay follows a 10 mV `vctrl` step under the running line (about
1.07 GHz), so the pole is scaled to that step. The pump's charge also lands after the detector restorer
and the PFD (about 46 ps after tap 0), so the edge already in the line sees less of it. With both, the
first edge matches (1.05 ps against 1.0 ps) and the model's time constant is 1.97 cycles, still 43% slower
than the transistors.

What remains looks like a line slope in the loop about 10% steeper than the fitted curve's (529 against
479 ps/V at 0.361 V), and the 10 mV step run moved the delay by about 6 ps, steeper still. The line points
are read after eight cycles while `vreg` is still creeping down by about 0.4 mV a cycle, so the curve's
slope carries a level-dependent bias. This has not been fixed, and the model_agreement row is missed at tt.
