# dll_line: tap 0 rose slower than tap 8

With tap 0 and tap 8 each on its own detector restorer and every tap loaded alike, the tap 8 restorer was
still 0.6 ps faster than the tap 0 restorer at tt, at every interpolator code. The cause was the edge that
tap 0 was made from. The leading stage was driven straight from the line gate, whose edges swing to VDD, while
stage 8 is driven by tap 7 at `vreg` swing. Tap 0 came out with a 20 to 80% rise of 20.1 ps against 18.5 ps
on tap 8, and the slower edge took longer to trip the restorer.

A first stage now sits between the gate and the leading stage, with two restorer stand-ins on its outputs as
on tap 7, and its outputs cross into the leading stage so tap 0 keeps its polarity. Tap 0 is then made from
`vreg` edges like tap 8, and the skew fell to 0.09 ps at tt and 0.2 ps at ss_hot. The extra stage adds one
stage delay between `clk_in` and tap 0, which the line delay does not include.
