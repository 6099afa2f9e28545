* dll_tapbuf
.subckt dll_tapbuf inp inn out vreg vdd vss

* The vreg pin is not used inside, it is kept for the shared pin order.

* tail
* The gate sits at vss, so the tail runs deep in triode with 0.5 V of overdrive and its offset hardly moves
* the current (about 25 uA at tt).
Ntail1 tail vss vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: sets the current with the 20k loads, swing about 0.45 V
Ntail2 tail vss vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: as Ntail1

* input pair
* A PMOS pair, because the tap crossing sits at vreg/2, far too low for an NMOS pair with a tail.
Npa1 xa inp tail vdd pmos_slvt l=20n nfin=1 $ 1 fin: two per side load the tap about as the old 2-fin NMOS did
Npa2 xa inp tail vdd pmos_slvt l=20n nfin=1 $ 1 fin: as Npa1
Npb1 xb inn tail vdd pmos_slvt l=20n nfin=1 $ 1 fin: as Npa1
Npb2 xb inn tail vdd pmos_slvt l=20n nfin=1 $ 1 fin: as Npa1

* loads
Rla xa vss {20k*res_scale}
Rlb xb vss {20k*res_scale}

* first inverter
* A weak PMOS and strong NMOS put its threshold near the middle of the 0.45 V swing on xb, where xb is
* steepest. With an lvt pair it tripped near the top of the swing and moved 1.3 ps for 10 mV on its NMOS.
Nip mid xb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: weak pull-up, low threshold
Nin1 mid xb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: three instances for the trip point's offset
Nin2 mid xb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nin1
Nin3 mid xb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nin1

* balancing load on xa
Ndp dmid xa vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same gate load as Nip
Ndn dmid xa vss vss nmos_slvt l=20n nfin=3 $ 3 fins: same gate load as Nin1 to Nin3, its offset does not matter

* output inverter
Nop1 out mid vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: three instances drive the rising edge
Nop2 out mid vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nop1
Nop3 out mid vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nop1
Non out mid vss vss nmos_lvt l=20n nfin=2 $ 2 fins: about 0.8 fF of fan-out plus 1 fF of wire

* wire loads
Cwt tail vss {0.15f*wire_scale}
Cwa xa vss {0.15f*wire_scale}
Cwb xb vss {0.15f*wire_scale}
Cwm mid vss {0.15f*wire_scale}
Cwd dmid vss {0.15f*wire_scale}
.ends dll_tapbuf
