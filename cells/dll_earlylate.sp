* dll_earlylate
.subckt dll_earlylate t0 t8 q vdd vss

* sense amplifier clocked by t0
* The pair compares t8 against t0 itself while t0 rises, so the decision point is the zero skew by
* symmetry and does not depend on a threshold voltage. Equal edges then land on equal slopes.
Ntl tl t0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: tail, fires while t0 is still on its ramp
Nip xp t8 tl vss nmos_lvt l=20n nfin=2 $ 2 fins: input pair, gain over the few ps of overlap
Nin xn t0 tl vss nmos_lvt l=20n nfin=2 $ 2 fins: twin of Nip
Ncp op on xp vss nmos_lvt l=20n nfin=2 $ 2 fins: regenerative pair
Ncn on op xn vss nmos_lvt l=20n nfin=2 $ 2 fins: twin of Ncp
Nlp op on vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: cross-coupled load, holds the decision
Nln on op vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Nlp
Npo1 op t0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge, a full low phase to do it
Npo2 on t0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Npo1
Npx1 xp t0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge of the pair drains, no memory of the last decision
Npx2 xn t0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Npx1

* dummy gates so t8 loads its restorer like t0
Ndn1 vss t8 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the tail gate
Ndp1 vdd t8 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches the four precharge gates

* set-reset latch, q = 1 when t8 came first
Nsa1 q op vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: q is read at the divided clock
Nsa2 q qb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsa3 q op sa vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsa4 sa qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsb1 qb on vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: twin of Nsa1, keeps the sense nodes balanced
Nsb2 qb q vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsb3 qb on sb vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsb4 sb q vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* wire loads
Cw1 tl vss {0.15f*wire_scale}
Cw2 xp vss {0.15f*wire_scale}
Cw3 xn vss {0.15f*wire_scale}
Cw4 op vss {0.15f*wire_scale}
Cw5 on vss {0.15f*wire_scale}
Cw6 qb vss {0.15f*wire_scale}
Cw7 sa vss {0.15f*wire_scale}
Cw8 sb vss {0.15f*wire_scale}
.ends dll_earlylate
