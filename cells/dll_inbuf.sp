* dll_inbuf
.subckt dll_inbuf clk_in line_en pfd_en gp gn clk refen vdd vss

* receiver
Nr1p ckb clk_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: the fabric clock sees one kit INVx1
Nr1n ckb clk_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: same
Nr2p clk ckb vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: clk carries the divider, outbuf, flop and 1 fF of wire, about 1.4 fF
Nr2n clk ckb vss vss nmos_rvt l=20n nfin=4 $ 4 fins: same
Nr3p ckg ckb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: private copy for the gate, so its timing ignores the clk load
Nr3n ckg ckb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same

* enable retiming, master-slave flop on the falling edge of clk
* The flop runs on ckd, two inverters after clk, so that en1 falls only after x has risen. Clocked by
* clk itself, en1 cut the last gated pulse about 5 ps short.
Nkp ckn clk vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: local clock complement, 6 fins of load
Nkn ckn clk vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nkdp ckd ckn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: second inverter of the delayed flop clock
Nkdn ckd ckn vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nmtn m1 ckd line_en vss nmos_rvt l=20n nfin=1 $ 1 fin: master pass gate, open while clk is high
Nmtp m1 ckn line_en vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nmip m2 m1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master inverter
Nmin m2 m1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nmk1 mk1 m2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master keeper, on while clk is low
Nmk2 m1 ckd mk1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: keeper clock switch
Nmk3 m1 ckn mk2 vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper clock switch
Nmk4 mk2 m2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: master keeper
Nstn s1 ckn m2 vss nmos_rvt l=20n nfin=1 $ 1 fin: slave pass gate, open while clk is low
Nstp s1 ckd m2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsip en1 s1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: en1 drives both NAND gates and the keeper, 9 fins
Nsin en1 s1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same
Nsk1 sk1 en1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave keeper, on while clk is high
Nsk2 s1 ckn sk1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: keeper clock switch
Nsk3 s1 ckd sk2 vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper clock switch
Nsk4 sk2 en1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: slave keeper

* line gate, x = not (ckg and en1)
Ngp1 x ckg vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: x rise sets the gp fall, matched to the x fall
Ngp2 x en1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds x high while shut, no timing role
Ngn1 x ckg ga vss nmos_rvt l=20n nfin=4 $ 4 fins: clock on top, the x fall sets the gp rise and must match the x rise
Ngn2 ga en1 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: foot of the stack

* true and complement outputs, delay matched
Nop gp x vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: about 1.1 fF of lead stage input, cross-couple and wire, rise matched to gn
Non gp x vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fall matched to the rise and to gn
Ntn gn vdd x vss nmos_rvt l=20n nfin=2 $ 2 fins: always-on pass gate, as slow as the gp inverter
Ntp gn vss x vdd pmos_rvt l=20n nfin=2 $ 2 fins: same
Nxp1 gn gp vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak cross-couple pulls the crossings together
Nxn1 gn gp vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nxp2 gp gn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nxn2 gp gn vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* reference enable
Nfp1 rb en1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static logic
Nfp2 rb pfd_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static logic
Nfn1 rb en1 ra vss nmos_rvt l=20n nfin=1 $ 1 fin: static logic
Nfn2 ra pfd_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static logic
Nfip refen rb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: about 0.6 fF at the PFD, mostly wire
Nfin refen rb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* wire loads
Cw1 ckb vss {0.15f*wire_scale}
Cw2 ckg vss {0.15f*wire_scale}
Cw3 ckn vss {0.15f*wire_scale}
Cw4 m1 vss {0.15f*wire_scale}
Cw5 m2 vss {0.15f*wire_scale}
Cw6 mk1 vss {0.15f*wire_scale}
Cw7 mk2 vss {0.15f*wire_scale}
Cw8 s1 vss {0.15f*wire_scale}
Cw9 en1 vss {0.15f*wire_scale}
Cw10 sk1 vss {0.15f*wire_scale}
Cw11 sk2 vss {0.15f*wire_scale}
Cw12 x vss {0.15f*wire_scale}
Cw13 ga vss {0.15f*wire_scale}
Cw14 rb vss {0.15f*wire_scale}
Cw15 ra vss {0.15f*wire_scale}
Cw16 ckd vss {0.15f*wire_scale}
.ends dll_inbuf
