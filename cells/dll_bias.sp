* dll_bias: bias voltage for the 10 uA unit sink and the filter preset levels
.subckt dll_bias nbias vlo vmid vhi vpre s0 s1 vdd vss

* unit sink reference
* The unit current source is nmos_lvt l=40n nfin=2 with its gate on nbias, which sinks 10 uA at tt
* for a drain between 0.3 and 0.6 V. Scale it by repeating the unit.
Rbias vdd nbias {33k*res_scale} $ 0.33 V across it at 10 uA
Nbias nbias nbias vss vss nmos_lvt l=40n nfin=2 $ same as the unit, so a unit copies this branch 1:1

* preset ladder
* The taps are ratiometric to vdd. We run the ladder at 8 uA (87.5k in all) so that the
* filter precharges through it in a few ns. The search checks a band at the window's ends, vlo and vhi.
* Checks moved inside by the line's -40 to 125 C drift (45 ps near vhi) left no band that reaches 4 GHz at
* ss_hot, so they wait for wider bands.
Rtop vdd vhi {31.25k*res_scale} $ 0.25 V at 8 uA
Rhi vhi vmid {15.625k*res_scale} $ 0.125 V step
Rmid vmid vlo {15.625k*res_scale} $ 0.125 V step
Rlo vlo vss {25k*res_scale} $ 0.20 V at 8 uA

* select decode
Ninv0p s0b s0 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Ninv0n s0b s0 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Ninv1p s1b s1 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Ninv1n s1b s1 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum

* sello = NOR(s1, s0)
Nlopa lo_mid s1 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nlopb sello s0 lo_mid vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nlona sello s1 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nlonb sello s0 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nloip sellob sello vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nloin sellob sello vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum

* selmid = NOR(s1, s0b)
Nmdpa md_mid s1 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nmdpb selmid s0b md_mid vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nmdna selmid s1 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nmdnb selmid s0b vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nmdip selmidb selmid vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nmdin selmidb selmid vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum

* transmission gates
Ntlon vlo sello vpre vss nmos_lvt l=20n nfin=4 $ about 5k on, small against the 20k ladder taps
Ntlop vlo sellob vpre vdd pmos_lvt l=20n nfin=4 $ the PMOS half of the gate, so the switch stays on at any level
Ntmdn vmid selmid vpre vss nmos_lvt l=20n nfin=4 $ about 5k on, small against the 20k ladder taps
Ntmdp vmid selmidb vpre vdd pmos_lvt l=20n nfin=4 $ the PMOS half of the gate, as Ntlop
Nthin vhi s1 vpre vss nmos_lvt l=20n nfin=4 $ about 5k on, small against the 20k ladder taps
Nthip vhi s1b vpre vdd pmos_lvt l=20n nfin=4 $ covers vhi where the NMOS is weak

* wire loads
Cws0b s0b vss {0.15f*wire_scale}
Cws1b s1b vss {0.15f*wire_scale}
Cwlomid lo_mid vss {0.15f*wire_scale}
Cwsello sello vss {0.15f*wire_scale}
Cwsellob sellob vss {0.15f*wire_scale}
Cwmdmid md_mid vss {0.15f*wire_scale}
Cwselmid selmid vss {0.15f*wire_scale}
Cwselmidb selmidb vss {0.15f*wire_scale}
.ends dll_bias
