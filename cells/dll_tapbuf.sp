* dll_tapbuf
.subckt dll_tapbuf inp inn out vreg vdd vss

* DCVS level shifter
* The vreg pin is not used inside, it is kept for the shared pin order.
Nna1 xa inp vss vss nmos_slvt l=20n nfin=1 $ 1 fin: three instances for the trip point's offset
Nna2 xa inp vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nna1
Nna3 xa inp vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nna1
Nnb1 xb inn vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nna1
Nnb2 xb inn vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nna1
Nnb3 xb inn vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nna1

* cross-coupled pull-ups, two in series
* The series pair halves the pull-up, so the input devices win low on the rising tap where it is steep.
Npa1 xa xb sa vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: series half of the weak pull-up
Npa2 sa xb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: as Npa1
Npb1 xb xa sb vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: as Npa1
Npb2 sb xa vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: as Npa1

* output inverter and its balancing twin
Nop1 out xa vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: three instances drive the rising edge
Nop2 out xa vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nop1
Nop3 out xa vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nop1
Non out xa vss vss nmos_lvt l=20n nfin=2 $ 2 fins: about 0.8 fF of fan-out plus 1 fF of wire
Ndp xd xb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: same load on xb as on xa
Ndn xd xb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Ndp

* wire loads
Cwa xa vss {0.15f*wire_scale}
Cwb xb vss {0.15f*wire_scale}
Cwsa sa vss {0.15f*wire_scale}
Cwsb sb vss {0.15f*wire_scale}
Cwd xd vss {0.15f*wire_scale}
.ends dll_tapbuf
