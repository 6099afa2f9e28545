* dll_stage
.subckt dll_stage inp inn outp outn b0 b1 vreg vss

* input pair
* The stage is two inverter pairs with the second pair's inputs crossed, so it still inverts. Each edge then
* takes half the stage delay and a 125 ps half period passes through line delays well above 420 ps.
* Every edge device is built from one-fin instances, because the threshold offset is drawn per instance and
* the stage delay then averages over them. A single 3-fin Nop moved ph6 by 0.91 ps for 10 mV at tt.
Npp1 midp inp vreg vreg pmos_slvt l=40n nfin=1 $ 2 fins in all: the LDO replica's pull-up is a copy of one instance
Npp2 midp inp vreg vreg pmos_slvt l=40n nfin=1 $ as Npp1
Nnp1 midp inp vss vss nmos_slvt l=40n nfin=1 $ 2 fins in all, as Npp
Nnp2 midp inp vss vss nmos_slvt l=40n nfin=1 $ as Nnp1
Npn1 midn inn vreg vreg pmos_slvt l=40n nfin=1 $ as Npp1
Npn2 midn inn vreg vreg pmos_slvt l=40n nfin=1 $ as Npp1
Nnn1 midn inn vss vss nmos_slvt l=40n nfin=1 $ as Nnp1
Nnn2 midn inn vss vss nmos_slvt l=40n nfin=1 $ as Nnp1

* input pair load
* An NMOS and a PMOS gate together, so the load is about the same near either rail. The NMOS gate alone
* loaded the top of the swing only, the rising tail lagged and pulses shrank along the line.
Nfmp vss midp vss vss nmos_lvt l=40n nfin=3 $ 3 fins: with Ngmp, half the band 0 delay at ff_cold, vreg 0.6 V
Nfmn vss midn vss vss nmos_lvt l=40n nfin=3 $ 3 fins: as Nfmp
Ngmp vreg midp vreg vreg pmos_lvt l=40n nfin=3 $ 3 fins: matches Nfmp
Ngmn vreg midn vreg vreg pmos_lvt l=40n nfin=3 $ 3 fins: as Ngmp

* output pair, inputs crossed
Nop1 outp midn vreg vreg pmos_slvt l=40n nfin=1 $ 3 fins in all: the PMOS must also beat Nxp, 2 fins left band 0 at 246 ps at ss_hot, vreg 0.6 V
Nop2 outp midn vreg vreg pmos_slvt l=40n nfin=1 $ as Nop1
Nop3 outp midn vreg vreg pmos_slvt l=40n nfin=1 $ as Nop1
Non1 outp midn vss vss nmos_slvt l=40n nfin=1 $ 2 fins in all, as Nnp
Non2 outp midn vss vss nmos_slvt l=40n nfin=1 $ as Non1
Nopn1 outn midp vreg vreg pmos_slvt l=40n nfin=1 $ as Nop1
Nopn2 outn midp vreg vreg pmos_slvt l=40n nfin=1 $ as Nop1
Nopn3 outn midp vreg vreg pmos_slvt l=40n nfin=1 $ as Nop1
Nonn1 outn midp vss vss nmos_slvt l=40n nfin=1 $ as Non1
Nonn2 outn midp vss vss nmos_slvt l=40n nfin=1 $ as Non1

* output cross-couple
* Only the output pair is cross-coupled. A second NMOS pair across midp and midn made each stage grow the
* duty error by about 1.35 at ss_hot in band 3 at vlo, against 1.27 without it, and tap 8 lost edges there.
Nxp outp outn vss vss nmos_slvt l=40n nfin=1 $ 1 fin: keeps outp and outn complementary, lvt, rvt or 2 fins let the taps drift apart at ss_hot
Nxn outn outp vss vss nmos_slvt l=40n nfin=1 $ 1 fin: as Nxp

* output fixed load
Nfp vss outp vss vss nmos_lvt l=40n nfin=2 $ 2 fins: the next stage and restorer already load the output
Nfn vss outn vss vss nmos_lvt l=40n nfin=2 $ 2 fins: as Nfp
Ngp vreg outp vreg vreg pmos_lvt l=40n nfin=2 $ 2 fins: matches Nfp
Ngn vreg outn vreg vreg pmos_lvt l=40n nfin=2 $ 2 fins: as Ngp

* band code complements
* The cell has no VDD pin, so the PMOS switch gates swing from 0 to vreg, which is enough to turn them off.
Nib0p b0bar b0 vreg vreg pmos_slvt l=20n nfin=1 $ 1 fin: static gate, drives the two bit 0 switch gates
Nib0n b0bar b0 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nib0p
Nib1p b1bar b1 vreg vreg pmos_slvt l=20n nfin=1 $ 1 fin: as Nib0p
Nib1n b1bar b1 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nib0p

* load bank
* Transmission gates, because an NMOS switch driven from VDD hardly conducts near vreg 0.6 V. Its capacitor
* then charged slower than it discharged and the slow bands lost edges.
Nsp0 outp b0 lp0 vss nmos_slvt l=20n nfin=1 $ 1 fin: passes 0.3 fF within the edge near vss
Nsp0p outp b0bar lp0 vreg pmos_slvt l=20n nfin=1 $ 1 fin: passes 0.3 fF within the edge near vreg
Nsp1 outp b1 lp1 vss nmos_slvt l=20n nfin=2 $ 2 fins: twice the unit
Nsp1p outp b1bar lp1 vreg pmos_slvt l=20n nfin=2 $ 2 fins: twice the unit
Nsn0 outn b0 ln0 vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nsp0
Nsn0p outn b0bar ln0 vreg pmos_slvt l=20n nfin=1 $ 1 fin: as Nsp0p
Nsn1 outn b1 ln1 vss nmos_slvt l=20n nfin=2 $ 2 fins: as Nsp1
Nsn1p outn b1bar ln1 vreg pmos_slvt l=20n nfin=2 $ 2 fins: as Nsp1p
* 0.3 fF unit: band 3 reaches 377 ps at ff_cold, vreg 0.4 V
Cp0 lp0 vss {0.3f*cap_scale}
Cp1 lp1 vss {0.6f*cap_scale}
Cn0 ln0 vss {0.3f*cap_scale}
Cn1 ln1 vss {0.6f*cap_scale}

* wire loads
Cwmidp midp vss {0.15f*wire_scale}
Cwmidn midn vss {0.15f*wire_scale}
Cwb0bar b0bar vss {0.15f*wire_scale}
Cwb1bar b1bar vss {0.15f*wire_scale}
Cwp0 lp0 vss {0.15f*wire_scale}
Cwp1 lp1 vss {0.15f*wire_scale}
Cwn0 ln0 vss {0.15f*wire_scale}
Cwn1 ln1 vss {0.15f*wire_scale}
.ends dll_stage
