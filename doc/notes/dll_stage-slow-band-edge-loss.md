# dll_stage: slow bands lose edges at 4 GHz and low vreg

In bands 1 to 3 at low vreg the line dropped pulses at 4 GHz as soon as the line delay went above about 330 ps, and at ss_hot bands 0 and 1 no longer overlapped. Three things made the stage's rise and fall unequal, so the wider phase of each tap shrank from stage to stage until it vanished. The NMOS load-bank switches, gated from VDD, hardly conducted near vreg, so the band capacitors charged slower than they discharged. The fixed NMOS gate load only loaded the top of the swing, and a single inverter pair whose edge lasts about the whole 52 ps stage delay cannot restore a 125 ps phase. The stage is now two inverter pairs in series with the second pair's inputs crossed, the switches are transmission gates whose PMOS gates come from small vreg inverters inside the cell, and the fixed load is an NMOS and a PMOS gate together. Changing only the cross-couple (lvt, rvt, 2 fins or an added PMOS pair) did not stop the edge loss at ss_hot. Band 3 at `vlo` at ss_hot still lost edges later, and the input pair's cross-couple was removed for it (note "dll_stage: band 3 at vlo at ss_hot").
