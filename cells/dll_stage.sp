* dll_stage
.subckt dll_stage inp inn outp outn b0 b1 vreg vss

* inverter pair
* slvt keeps the ss_hot to ff_cold delay ratio near 1.5 at vreg 0.6 V (lvt gave 2.4), l=40n for flicker
Npp outp inp vreg vreg pmos_slvt l=40n nfin=2 $ 2 fins: 21 ps a stage at tt, vreg 0.6 V, band 0
Nnp outp inp vss vss nmos_slvt l=40n nfin=2 $ 2 fins: matches the PMOS at low vreg
Npn outn inn vreg vreg pmos_slvt l=40n nfin=2 $ 2 fins: as Npp
Nnn outn inn vss vss nmos_slvt l=40n nfin=2 $ 2 fins: as Nnp

* cross-couple
Nxp outp outn vss vss nmos_slvt l=40n nfin=1 $ 1 fin: half the inverter, holds the outputs complementary without stalling the edge
Nxn outn outp vss vss nmos_slvt l=40n nfin=1 $ 1 fin: as Nxp

* fixed load
* A gate load rather than a capacitor, so band 0 does not move with cap_scale.
Nfp vss outp vss vss nmos_lvt l=40n nfin=20 $ 20 fins: sets band 0 near 170 ps a line at tt, vreg 0.6 V
Nfn vss outn vss vss nmos_lvt l=40n nfin=20 $ 20 fins: as Nfp

* load bank
* An open switch still leaves its drain junction on the output, which band 0 includes.
Nsp0 outp b0 lp0 vss nmos_slvt l=20n nfin=1 $ 1 fin: passes 0.5 fF within the edge, slvt for headroom at vreg 0.6 V
Nsp1 outp b1 lp1 vss nmos_slvt l=20n nfin=2 $ 2 fins: twice the unit
Nsn0 outn b0 ln0 vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nsp0
Nsn1 outn b1 ln1 vss nmos_slvt l=20n nfin=2 $ 2 fins: as Nsp1
Cp0 lp0 vss {0.5f*cap_scale}
Cp1 lp1 vss {1f*cap_scale}
Cn0 ln0 vss {0.5f*cap_scale}
Cn1 ln1 vss {1f*cap_scale}

* wire loads
Cwp0 lp0 vss {0.15f*wire_scale}
Cwp1 lp1 vss {0.15f*wire_scale}
Cwn0 ln0 vss {0.15f*wire_scale}
Cwn1 ln1 vss {0.15f*wire_scale}
.ends dll_stage
