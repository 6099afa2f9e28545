# Loop: regulator droop when the line starts

In the first line characterisation through the regulator, every point lost edges. `vreg` started at the
regulator's operating point and then fell by about 40 mV/ns for as long as the run lasted (0.49 V to 0.39 V
over 2.5 ns at tt), so the stage delay grew until pulses vanished. The line draws 150 to 300 uA from `vreg`
once it runs, the error amplifier slews the pass gate through its 1 pF compensation at about 10 mV/ns, and the
2 pF on `vreg` carried the load meanwhile. With 20 pF on `vreg` the droop fell to about 4 mV/ns, which shows
the cause. The fix is a faster regulator with `vreg`'s decoupling as its dominant pole, and the benches start
the regulator from an operating point that has a resistor standing in for the running line.
