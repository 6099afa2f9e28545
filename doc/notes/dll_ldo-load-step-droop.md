# dll_ldo: vreg droop when the line starts

When the delay line started, vreg fell by about 40 mV/ns for several ns (0.49 V to 0.39 V over 2.5 ns at tt), far too long for a loop bench that releases the PFD 1.5 ns after start. The error amplifier drove the pass gate directly through a compensation network of 0.5 to 1 pF, so it slewed the gate at about 10 mV/ns while the 2 pF on vreg carried the whole line current. We removed the gate compensation and drive the pass device as the output of a 1:10 PMOS mirror, whose diode end is pulled down by an NMOS driver on the amplifier output. The gate is then a low-impedance node, and a 20 pF capacitor on vreg is the dominant pole at every load. A 250 uA step now droops 7.5 mV and settles in 0.4 ns at tt. At ss_hot the amplifier gain falls to about 10, so the loop is slower (3.2 ns) and the static load regulation is 19 mV from 50 to 300 uA.
