* dll_outbuf
.subckt dll_outbuf in clk bypass out vdd vss

* select complement
Nsp bypn bypass vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static select
Nsn bypn bypass vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static select

* bypass leg
Nap ya clk vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: single pull-up against the 2-high stack
Naq ya bypass vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds ya high when the leg is off
Nan ya clk am vss nmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-down, clock on top for speed
Nao am bypass vss vss nmos_rvt l=20n nfin=2 $ 2 fins: foot of the stack

* interpolator leg
Nbp yb in vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: keeps the interpolator load at 3 fins
Nbq yb bypn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds yb high when the leg is off
Nbn yb in bm vss nmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-down, signal on top for speed
Nbo bm bypn vss vss nmos_rvt l=20n nfin=2 $ 2 fins: foot of the stack

* merge
Ncp ym ya vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the 8-fin inverter
Ncq ym yb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: same for the other leg
Ncn ym ya cm vss nmos_rvt l=20n nfin=3 $ 3 fins: stacked pull-down matched to 2 fins of pmos
Nco cm yb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: foot of the stack

* output driver
Ndp ob ym vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: fan-out about 2 into the 18-fin final inverter
Ndn ob ym vss vss nmos_rvt l=20n nfin=4 $ 4 fins: same
Nep out ob vdd vdd pmos_rvt l=20n nfin=10 $ 10 fins: 20-80% rise 35 ps into 10 fF at ss_hot, rail to rail at 4 GHz
Nen out ob vss vss nmos_rvt l=20n nfin=8 $ 8 fins: nmos is stronger, fall matched to the rise

* wire loads
Cw1 bypn vss {0.15f*wire_scale}
Cw2 ya vss {0.15f*wire_scale}
Cw3 am vss {0.15f*wire_scale}
Cw4 yb vss {0.15f*wire_scale}
Cw5 bm vss {0.15f*wire_scale}
Cw6 ym vss {0.15f*wire_scale}
Cw7 cm vss {0.15f*wire_scale}
Cw8 ob vss {0.15f*wire_scale}
.ends dll_outbuf
