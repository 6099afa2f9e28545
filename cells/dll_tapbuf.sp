* dll_tapbuf
.subckt dll_tapbuf inp inn out vreg vdd vss

* DCVS level shifter
* The vreg pin is not used inside, it is kept for the shared pin order.
Nna xa inp vss vss nmos_slvt l=20n nfin=2 $ 2 fins: beats Npb with a 0.40 V gate at ss_hot, small tap load
Nnb xb inn vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as Nna
Npa xa xb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: weak enough to be overpowered by the input pair
Npb xb xa vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: as Npa

* output inverter and its balancing twin
Nop out xa vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: about 0.8 fF of fan-out plus 1 fF of wire
Non out xa vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Nop
Ndp xd xb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same load on xb as on xa, so both edges match
Ndn xd xb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Ndp

* wire loads
Cwa xa vss {0.15f*wire_scale}
Cwb xb vss {0.15f*wire_scale}
Cwd xd vss {0.15f*wire_scale}
.ends dll_tapbuf
