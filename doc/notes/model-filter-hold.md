# Model: the filter holds for well under a microsecond at 125 °C

With the pump idle and the PFD disabled, the filter at ss_hot takes in 2.5 nA at `vhi` and loses 0.5 nA at
`vlo`, against about 6 pA at tt. We take the hold time as the time the leakage needs to move the line delay by
the 5 ps relock tolerance at the steepest point of any band. That is 430 ns at ss_hot, or 161 divided cycles
of a 3 GHz input, while the logic holds the filter for 4000 divided cycles before it presets.

At 3 GHz a relock after 1 µs from a held filter still takes only 13 cycles in the model, because the drift is
about 10 ps and the loop removes it in a few cycles. We recommend HOLD_CYCLES = 128 all the same, so that a
long standby never starts from a filter that has drifted towards the end of the window.
