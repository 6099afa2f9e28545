# dll_cp: the larger filter had no operating point at ff_cold

The shorter PFD reset loop raised the PFD's charge gain near lock from 0.97 to 1.32 times the pump current at
tt (model bench, `pfd_gain_ratio`), and the model's bandwidth at 4 GHz rose from 0.099 to 0.152 of the input
(limit 0.1). We scaled the filter by 1.6 to bring it back, 96 fF of capacitor beside 960 fins of PMOS gate.

Written as six 160-fin gate devices, the filter stopped the model bench at ff_cold. The operating point of the
analog core at `vctrl` 0.21 V in band 3 failed, with every node at NaN and ngspice naming `vreg`. Four devices
of 240 fins solved that point, but then the pairing bench's operating point failed at ss, 0.665 V and -40 °C.

We then ran the analog core's operating point deck at 128 points (tt, ss_hot, ff_cold and that crossing, four
bands, eight `vctrl` levels from 0.17 to 0.5 V) for three versions of the filter. The old 600-fin filter failed
at one point, eight devices of 120 fins at three and four of 240 fins at two, each at different points. So the
cell is not at fault. The solver lands on NaN at scattered points, and which points moves with the split of an
unrelated device. A 10 Gohm node shunt in place of 1 Tohm solved all six failing points. The benches now repeat
a run whose operating point fails once with that shunt (`spicerun.run`), and the filter stays at four gate
devices of 240 fins.
