# Benches: no operating point for the whole line

The first line characterisation deck (receiver, line, regulator and bias, four copies) failed in ngspice's
operating point. Gmin and source stepping both gave up, naming a node of the receiver's retiming latch or of
the kit buffer that drives the clock. The deck is full of latches, keepers and cross-coupled pairs, and a
kit buffer alone already stalled when its input sat a fraction of a millivolt above ground.

Every transient bench then started from zero with `uic` and released the line only after 1.5 ns, by which
time the regulator had charged `vreg`. The loop bench also set the filter voltage with `.ic`. That start
later turned out to kick the OSDI devices' internal nodes, and the benches now start from an operating point
with every node clamped instead (note "Benches: the uic start kicks the OSDI devices"). Every deck carries
`.options rshunt=1e12`, a 1 Tohm shunt on each node that lets the kit buffers converge; it leaks 0.7 pA at
most, far below the pump's and the filter's own leakage.
