# Last gated pulse cut short

With the enable flop clocked by `clk` itself, the last pulse before the gate shut was about 5 ps narrower than the others at tt (0.525 of the period against 0.544). The flop's slave opens the moment `clk` falls, so `en1` fell while `x` was still rising and the stack foot cut the tail of the pulse. The flop now runs on `ckd`, two inverters after `clk`, so `en1` moves only after `x` is high, and the first and last pulses now match the steady width within 0.1 ps.
