# Benches: 50 steps a cycle collapse at ff_cold

To cut the sign-off's run time we tried the loop bench with a step limit of 50 steps a cycle (5 ps at 4 GHz,
6.7 ps at 3 GHz) for its closed-loop run and the line runs of its preset. At ss_hot both frequencies ran
through. At ff_cold all 18 preset line runs and both closed-loop runs stopped with "timestep too small" on
`clk_in`, the first line run at 4 GHz at 272.5 ps, just after the first falling edge of the clock source, and
the loop runs at 115 ps (3 GHz) and 838 ps (4 GHz). `spicerun.run` then repeated each one at 1 ps, which costs more than the
2.5 ps runs did. At ss_hot, where nothing collapsed, the coarser step also moved the figures. Over 48 cycles
the static error at 4 GHz read +0.21 ps with 5 ps against -0.26 ps with 2.5 ps, and 0.23 ps against 0.70 ps
between the detector restorers (the presets differ by 2 mV, because the preset's line runs changed step too).

On the first preset line run at ff_cold and 4 GHz, the collapse came with the Sparse solver as well as with
KLU, so the step limit is the cause, not the solver. The same run collapsed at 4 ps and ran at 3.3 ps and
2.5 ps (13.4 s and 12.2 s of CPU), and at 3 GHz it ran at 3.3 ps and 2.5 ps (19.7 s and 22.4 s). Near the
edges the step is set by the truncation error and not by the limit, so the coarser limit saves little even
where it runs. The loop, line, regulator and pairing runs therefore keep the 2.5 ps limit.
