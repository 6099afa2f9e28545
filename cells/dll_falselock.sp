* dll_falselock
.subckt dll_falselock t1 t2 t3 t4 t5 t6 t7 fu_en fl fu vdd vss

* tap 4 sampled on the rising edge of tap 1
* Tap 4 is high at that edge when 3D/8 mod T lies between T/2 and T, so fl is set for a line delay
* D between 4T/3 and 8T/3 and the line never exceeds 2T. Taps 2, 3, 5, 6 and 7 are not used.
* The pair compares t4 against t1 itself while t1 rises, so no threshold voltage enters the decision.
Ntl tl t1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: tail, fires while t1 is still on its ramp
Nip xp t4 tl vss nmos_lvt l=20n nfin=2 $ 2 fins: input pair, resolves a 5 ps margin
Nin xn t1 tl vss nmos_lvt l=20n nfin=2 $ 2 fins: twin of Nip
Ncp op on xp vss nmos_lvt l=20n nfin=2 $ 2 fins: regenerative pair
Ncn on op xn vss nmos_lvt l=20n nfin=2 $ 2 fins: twin of Ncp
Nlp op on vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: cross-coupled load, holds the decision
Nln on op vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Nlp
Npo1 op t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge, a full low phase to do it
Npo2 on t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Npo1
Npx1 xp t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge of the pair drains
Npx2 xn t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Npx1

* set-reset latch, fl holds the last sample for a whole cycle
Nsa1 fl op vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: fl is read at the divided clock
Nsa2 fl flb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsa3 fl op sa vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsa4 sa flb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsb1 flb on vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: twin of Nsa1
Nsb2 flb fl vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsb3 flb on sb vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsb4 sb fl vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* fu = fl and fu_en
Nga1 fun fl vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static level
Nga2 fun fu_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nga3 fun fl ga vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nga4 ga fu_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Ngo1 fu fun vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives the PFD force-up gates, 3 fins
Ngo2 fu fun vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* wire loads
Cw1 tl vss {0.15f*wire_scale}
Cw2 xp vss {0.15f*wire_scale}
Cw3 xn vss {0.15f*wire_scale}
Cw4 op vss {0.15f*wire_scale}
Cw5 on vss {0.15f*wire_scale}
Cw6 flb vss {0.15f*wire_scale}
Cw7 sa vss {0.15f*wire_scale}
Cw8 sb vss {0.15f*wire_scale}
Cw9 fun vss {0.15f*wire_scale}
Cw10 ga vss {0.15f*wire_scale}
.ends dll_falselock
