# Benches: time step collapse at 3.2 ps after the clamped start

With the clamps taken from a uic listing run of 2 fs, some transients at tt stopped at 3.2 ps with "timestep
too small" and trouble at `clk_in`. `spicerun.run` then repeated the whole run with a 1 ps step limit, which
writes about 2.3 times as many time points as the 2.5 ps run. In the loop (4 GHz), model, tap skew, line,
regulator and compare benches at tt, 21 of about 150 transients collapsed this way, every one at 3.2 ps on
`clk_in`. None of the 24 at ss_hot did. The reruns also moved figures. The regulator bench fits K through
five levels 20 to 105 mV apart, and six of its 20 line runs at tt had run at 1 ps. With none collapsed, K at
band 0 and `vhi` read 226 ps/V instead of 193, and `bandwidth_ratio` 6.813 instead of 6.903.

At 2 fs the kit buffers and the receiver are still mid-swing from their uic start (`clk_in` at 0.31 V, the
receiver's inverter outputs between 0.1 and 0.2 V, one node at -0.10 V), and the operating point held them
there. When the clamps were released, the receiver and the clock buffer snapped to their logic levels in the
first picoseconds. Giving `clk_in` and the three drivers' inner nodes their logic levels as cards did not
help, and two of eight points still collapsed.

A listing run of 30 ps, whose last values became the clamps, removed the collapse at both line points at tt
that had collapsed after the 2 fs listing (band 0 at 0.2407 V, and band 1 at `vlo`, tried twice), and the
five other points tried ran as well. `spicerun.run` now takes its clamps after a 30 ps listing run.
