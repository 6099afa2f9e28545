# Loop: tap polarity at the restorers and the leading stage

Every line stage inverts. With each restorer taking its stage's true output, the odd restored taps rose half a
period away from where the interpolator and the false-lock circuit expect them, so r1 to r7 were not in phase
order. The odd restorers in `dll_line` now take the complement, and every restored tap rises k/8 of the line
delay after r0.

The same inversion put tap 0 high while the gate was shut. The PFD's reference enable is retimed on the
falling edge of r0, and with r0 resting high the first falling edge came from the first gated input edge, so
the reference opened in time for that same edge and the PFD paired tap 0 and tap 8 of one input edge. That is
an error of a whole line delay and drives the line to its shortest delay. `capvane.sp` now drives the leading
stage's true input from the gate's complement, so tap 0 rests low and rises with `clk_in`, and the first pair
is reference edge n+1 against tap 8 of edge n.
