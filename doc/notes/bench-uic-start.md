# Benches: the uic start kicks the OSDI devices

Every transient bench used to start with ngspice's `uic`, with `.ic` cards for the filter and for the analog
core's operating point. That start leaves the internal nodes of the BSIM-CMG devices (`#di` and `#t`, from the
kit's drain and source resistance) at 0 V, and cards cannot name them. A device whose drain and source sit on
vdd then steps them up in the first time point and couples the step into its gate. A PMOS gate capacitor of
600 fins with 60 fF beside it, preset to 0.36 V, started at 0.499 V, and a preset from 0.19 V still landed at
0.40 V, so no correction of the preset could reach the bottom of the window. The same kick pulled the
regulator's output from its operating point (0.431 V) to 0.256 V at the start of the loop bench at tt, which
is why every line run needed 1.5 ns to settle.

An operating point without `uic` honours the cards and solves the internal nodes, but the whole macro has no
operating point that ngspice can find. `spicerun.run` therefore turns a `uic` transient into two runs. A
listing run of 2 fs with `uic` gives every node's starting value, and the transient then starts from an
operating point in which every node is clamped to that value, or to its own card where the deck has one. Only
the internal nodes are solved, so the operating point converges at once, and the clamps are released when
the transient starts. The listing run costs 1 to 2 s.

In the loop bench at tt and 4 GHz from the same preset, the filter now starts at its card (0.245209 V against
0.245858 V with `uic`). The regulator's output reads 0.4371 V at both 0.5 ns and 1.4 ns after the start,
where the `uic` run read 0.4421 V and 0.4467 V. The static error moved from 1.829 to 1.840 ps.
