# dll_interp: code changes on a phase edge gave false reversals

The first run of the interpolator bench at tt and 4 GHz read a DNL of 1.54 LSB with 8 reversals. Every code
with weight 7 came out about 5 ps late, so the step into it was 2.5 LSB and the step out of it went backwards.
A static-code run of the same cell with ideal phases showed no such pattern. The code changes were placed 0.72
of a period after a clock source edge, which put them at the icode pins 33 ps after the lower phase rose. The
change out of a weight-7 code then landed 2 ps from the rising edge of the next pair's upper phase, while the
weight-7 edge was still on its way through the converter and output buffer (the launching phase to `clk_out`
takes about 130 ps at tt).

The change now sits 90 ps plus half a period after a source edge, about a quarter period after the lower phase
rose, and the bench fails when a change at the pins lies within 10 ps of an edge of any phase it selects
between or while those phases differ in level. The least distance at tt and 4 GHz is 25.6 ps, and the same
run reads a DNL of 0.35 LSB with no reversal.
