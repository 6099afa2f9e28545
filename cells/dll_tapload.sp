* dll_tapload
.subckt dll_tapload inp inn vdd vss

* The input half of dll_tapbuf, with its inverters' gates as MOS capacitors and no output. The tail and input
* pair keep dll_tapbuf's device names, so a mismatch seed draws the same offsets for them.

* tail
Ntail1 tail vss vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: as in dll_tapbuf, so xa and xb swing the same 0.45 V
Ntail2 tail vss vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: as Ntail1

* input pair
Npa1 xa inp tail vdd pmos_slvt l=20n nfin=1 $ 1 fin: each input device is drawn on its own, as in dll_tapbuf
Npa2 xa inp tail vdd pmos_slvt l=20n nfin=1 $ as Npa1
Npb1 xb inn tail vdd pmos_slvt l=20n nfin=1 $ as Npa1
Npb2 xb inn tail vdd pmos_slvt l=20n nfin=1 $ as Npa1

* loads
Rla xa vss {20k*res_scale}
Rlb xb vss {20k*res_scale}

* inverter gates on xb
Nip vdd xb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: the first inverter's pull-up gate
Nin vss xb vss vss nmos_slvt l=20n nfin=3 $ 3 fins: the gates of Nin1 to Nin3, its offset does not matter

* inverter gates on xa
Ndp vdd xa vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: as Nip
Ndn vss xa vss vss nmos_slvt l=20n nfin=3 $ 3 fins: as Nin

* wire loads
Cwt tail vss {0.15f*wire_scale}
Cwa xa vss {0.15f*wire_scale}
Cwb xb vss {0.15f*wire_scale}
.ends dll_tapload
