# dll_cp: the larger filter had no operating point at ff_cold

The shorter PFD reset loop raised the PFD's charge gain near lock from 0.97 to 1.32 times the pump current at
tt (model bench, `pfd_gain_ratio`), and the model's bandwidth at 4 GHz rose from 0.099 to 0.152 of the input
(limit 0.1). We scaled the filter by 1.6 to bring it back, 96 fF of capacitor beside 960 fins of PMOS gate.

Written as six 160-fin gate devices, the filter stopped the model bench at ff_cold. The operating point of the
analog core at `vctrl` 0.21 V in band 3 failed, with every node at NaN and ngspice naming `vreg`. Six devices
of 150 or 100 fins failed the same way, while four, five or eight devices converged at the same total size and
gave the same `vreg` (0.4086 V), as did the old four-device filter. We did not find what the sixth device
changes in the solver, so the filter stays at four gate devices, now of 240 fins each.
