# Model: line delays fitted during the regulator's start-up fall

The first fit of the line ran each point for seven cycles and averaged the edges after the second. The
regulator starts from the operating point about 20 mV above its running output, and since the pass device
can only source current, `vreg` falls no faster than the line's own current discharges the 10 pF on it,
about 3 mV a cycle at tt. The averaged edges still sat on that fall. At tt in band 0 and 0.283 V the fit gave
242 ps, while a 14-cycle run of the same point settled at 248.5 ps after the seventh edge, with `vreg` 23 mV
below where it started.

Each line point now runs 13 cycles and only the edges after the eighth are averaged, which costs about 40%
more CPU time a point. The line bench's own figures (10 cycles, 4 settled) carry part of the same bias.
