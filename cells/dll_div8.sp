* dll_div8
.subckt dll_div8 clk q vdd vss

* stage 1, clocked by clk, toggles q1
Na1 a1 q1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the series pair must charge n1 within the low phase at 4 GHz, ss_hot
Na2 n1 clk a1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: series twin of Na1
Na3 n1 q1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: discharges n1 alone, no stack
Nb1 p1 clk vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: precharge, a full low phase to do it
Nb2 p1 n1 b1 vss nmos_rvt l=20n nfin=2 $ 2 fins: stacked evaluate must beat the clock high phase
Nb3 b1 clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: foot of the evaluate stack
Nc1 q1 p1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives q1 into its own loop and the buffer
Nc2 q1 clk c1 vss nmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-down matched to Nc1
Nc3 c1 p1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: foot of the pull-down
Nd1 k2 q1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static clock for stage 2, 4 fins of load
Nd2 k2 q1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* stage 2, clocked by the inverted q1
Ne1 a2 q2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: stage 2 runs at 2 GHz at most
Ne2 n2 k2 a2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: series twin of Ne1
Ne3 n2 q2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: no stack
Nf1 p2 k2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: precharge
Nf2 p2 n2 f2 vss nmos_rvt l=20n nfin=1 $ 1 fin: evaluate has 250 ps
Nf3 f2 k2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot
Ng1 q2 p2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: q2 sees 4 fins of gate
Ng2 q2 k2 g2 vss nmos_rvt l=20n nfin=1 $ 1 fin: stacked pull-down
Ng3 g2 p2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot
Nh1 k3 q2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static clock for stage 3
Nh2 k3 q2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* stage 3, clocked by the inverted q2
Ni1 a3 q3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: stage 3 runs at 1 GHz at most
Ni2 n3 k3 a3 vdd pmos_rvt l=20n nfin=1 $ 1 fin: series twin of Ni1
Ni3 n3 q3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: no stack
Nj1 p3 k3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: precharge
Nj2 p3 n3 j3 vss nmos_rvt l=20n nfin=1 $ 1 fin: evaluate
Nj3 j3 k3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot
Nk1 q3 p3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: q3 sees 4 fins of gate
Nk2 q3 k3 k4 vss nmos_rvt l=20n nfin=1 $ 1 fin: stacked pull-down
Nk3 k4 p3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot

* output buffer
Nm1 qb q3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: isolates the dynamic q3 from the load
Nm2 qb q3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nm3 q qb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the 3 fF logic clock buffer
Nm4 q qb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same

* wire loads
Cw1 a1 vss {0.15f*wire_scale}
Cw2 n1 vss {0.15f*wire_scale}
Cw3 p1 vss {0.15f*wire_scale}
Cw4 b1 vss {0.15f*wire_scale}
Cw5 q1 vss {0.15f*wire_scale}
Cw6 c1 vss {0.15f*wire_scale}
Cw7 k2 vss {0.15f*wire_scale}
Cw8 a2 vss {0.15f*wire_scale}
Cw9 n2 vss {0.15f*wire_scale}
Cw10 p2 vss {0.15f*wire_scale}
Cw11 f2 vss {0.15f*wire_scale}
Cw12 q2 vss {0.15f*wire_scale}
Cw13 g2 vss {0.15f*wire_scale}
Cw14 k3 vss {0.15f*wire_scale}
Cw15 a3 vss {0.15f*wire_scale}
Cw16 n3 vss {0.15f*wire_scale}
Cw17 p3 vss {0.15f*wire_scale}
Cw18 j3 vss {0.15f*wire_scale}
Cw19 q3 vss {0.15f*wire_scale}
Cw20 k4 vss {0.15f*wire_scale}
Cw21 qb vss {0.15f*wire_scale}
.ends dll_div8
