* dll_interp: 64-step current-mode phase interpolator with its phase muxes
.subckt dll_interp p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 c5 nbias out vdd vss

* code complements
Nc0n c0b c0 vss vss nmos_rvt l=20n nfin=1 $ static, 1 fin
Nc0p c0b c0 vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
Nc1n c1b c1 vss vss nmos_rvt l=20n nfin=1 $ static, 1 fin
Nc1p c1b c1 vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
Nc2n c2b c2 vss vss nmos_rvt l=20n nfin=1 $ static, 1 fin
Nc2p c2b c2 vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
Nc3n c3b c3 vss vss nmos_rvt l=20n nfin=1 $ static, 1 fin
Nc3p c3b c3 vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
Nc4n c4b c4 vss vss nmos_rvt l=20n nfin=1 $ static, 1 fin
Nc4p c4b c4 vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
Nc5n c5b c5 vss vss nmos_rvt l=20n nfin=1 $ static, 1 fin
Nc5p c5b c5 vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
Cc0b c0b vss {0.15f*wire_scale}
Cc1b c1b vss {0.15f*wire_scale}
Cc2b c2b vss {0.15f*wire_scale}
Cc3b c3b vss {0.15f*wire_scale}
Cc4b c4b vss {0.15f*wire_scale}
Cc5b c5b vss {0.15f*wire_scale}

* code inputs
* Each bit is routed from the logic to the tail switches and both muxes. Without this wire the bench's code
* drivers switched the pins in under 3 ps at ff_cold, and the 4 GHz run's step collapsed on that edge.
Cwc0 c0 vss {0.5f*wire_scale}
Cwc1 c1 vss {0.5f*wire_scale}
Cwc2 c2 vss {0.5f*wire_scale}
Cwc3 c3 vss {0.5f*wire_scale}
Cwc4 c4 vss {0.5f*wire_scale}
Cwc5 c5 vss {0.5f*wire_scale}

* phase mux A
Na1_0ln p0 c3b ma1_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_0lp p0 c3 ma1_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_0hn p1 c3 ma1_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_0hp p1 c3b ma1_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_1ln p2 c3b ma1_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_1lp p2 c3 ma1_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_1hn p3 c3 ma1_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_1hp p3 c3b ma1_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_2ln p4 c3b ma1_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_2lp p4 c3 ma1_2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_2hn p5 c3 ma1_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_2hp p5 c3b ma1_2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_3ln p6 c3b ma1_3 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_3lp p6 c3 ma1_3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_3hn p7 c3 ma1_3 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na1_3hp p7 c3b ma1_3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_0ln ma1_0 c4b ma2_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_0lp ma1_0 c4 ma2_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_0hn ma1_1 c4 ma2_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_0hp ma1_1 c4b ma2_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_1ln ma1_2 c4b ma2_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_1lp ma1_2 c4 ma2_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_1hn ma1_3 c4 ma2_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na2_1hp ma1_3 c4b ma2_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na3ln ma2_0 c5b ma vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na3lp ma2_0 c5 ma vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na3hn ma2_1 c5 ma vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Na3hp ma2_1 c5b ma vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Cma1_0 ma1_0 vss {0.15f*wire_scale}
Cma1_1 ma1_1 vss {0.15f*wire_scale}
Cma1_2 ma1_2 vss {0.15f*wire_scale}
Cma1_3 ma1_3 vss {0.15f*wire_scale}
Cma2_0 ma2_0 vss {0.15f*wire_scale}
Cma2_1 ma2_1 vss {0.15f*wire_scale}
Cma ma vss {0.15f*wire_scale}

* phase mux B
Nb1_0ln p1 c3b mb1_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_0lp p1 c3 mb1_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_0hn p2 c3 mb1_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_0hp p2 c3b mb1_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_1ln p3 c3b mb1_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_1lp p3 c3 mb1_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_1hn p4 c3 mb1_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_1hp p4 c3b mb1_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_2ln p5 c3b mb1_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_2lp p5 c3 mb1_2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_2hn p6 c3 mb1_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_2hp p6 c3b mb1_2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_3ln p7 c3b mb1_3 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_3lp p7 c3 mb1_3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_3hn p0 c3 mb1_3 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb1_3hp p0 c3b mb1_3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_0ln mb1_0 c4b mb2_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_0lp mb1_0 c4 mb2_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_0hn mb1_1 c4 mb2_0 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_0hp mb1_1 c4b mb2_0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_1ln mb1_2 c4b mb2_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_1lp mb1_2 c4 mb2_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_1hn mb1_3 c4 mb2_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb2_1hp mb1_3 c4b mb2_1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb3ln mb2_0 c5b mb vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb3lp mb2_0 c5 mb vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb3hn mb2_1 c5 mb vss nmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Nb3hp mb2_1 c5b mb vdd pmos_lvt l=20n nfin=2 $ 2 fins: 5 ps per level into 1.5 fF
Cmb1_0 mb1_0 vss {0.15f*wire_scale}
Cmb1_1 mb1_1 vss {0.15f*wire_scale}
Cmb1_2 mb1_2 vss {0.15f*wire_scale}
Cmb1_3 mb1_3 vss {0.15f*wire_scale}
Cmb2_0 mb2_0 vss {0.15f*wire_scale}
Cmb2_1 mb2_1 vss {0.15f*wire_scale}
Cmb mb vss {0.15f*wire_scale}

* complementary drive of each pair
Nian ab ma vss vss nmos_rvt l=20n nfin=2 $ 2 fins: restores the mux edge
Niap ab ma vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: restores the mux edge
Nibn a ab vss vss nmos_rvt l=20n nfin=2 $ 2 fins: matches ab
Nibp a ab vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: matches ab
Nicn bb mb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: restores the mux edge
Nicp bb mb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: restores the mux edge
Nidn b bb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: matches bb
Nidp b bb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: matches bb
Cab ab vss {0.15f*wire_scale}
Ca a vss {0.15f*wire_scale}
Cbb bb vss {0.15f*wire_scale}
Cb b vss {0.15f*wire_scale}

* weighted tails, A gets 8-w units and B gets w
Nu0 s0 nbias vss vss nmos_lvt l=40n nfin=2 $ one 10 uA unit, fixed on A
Nu1 s1 nbias vss vss nmos_lvt l=40n nfin=2 $ one unit for c0
Nu2a s2 nbias vss vss nmos_lvt l=40n nfin=2 $ two units for c1
Nu2b s2 nbias vss vss nmos_lvt l=40n nfin=2 $ two units for c1
Nu4a s4 nbias vss vss nmos_lvt l=40n nfin=2 $ four units for c2
Nu4b s4 nbias vss vss nmos_lvt l=40n nfin=2 $ four units for c2
Nu4c s4 nbias vss vss nmos_lvt l=40n nfin=2 $ four units for c2
Nu4d s4 nbias vss vss nmos_lvt l=40n nfin=2 $ four units for c2
Nw0 ta vdd s0 vss nmos_lvt l=20n nfin=2 $ always on, same drop as a steered unit
Nw1a ta c0b s1 vss nmos_lvt l=20n nfin=2 $ 2 fins per unit keeps the drop at 20 mV
Nw1b tb c0 s1 vss nmos_lvt l=20n nfin=2 $ 2 fins per unit keeps the drop at 20 mV
Nw2a ta c1b s2 vss nmos_lvt l=20n nfin=4 $ 2 fins per unit keeps the drop at 20 mV
Nw2b tb c1 s2 vss nmos_lvt l=20n nfin=4 $ 2 fins per unit keeps the drop at 20 mV
Nw4a ta c2b s4 vss nmos_lvt l=20n nfin=8 $ 2 fins per unit keeps the drop at 20 mV
Nw4b tb c2 s4 vss nmos_lvt l=20n nfin=8 $ 2 fins per unit keeps the drop at 20 mV
Cs0 s0 vss {0.15f*wire_scale}
Cs1 s1 vss {0.15f*wire_scale}
Cs2 s2 vss {0.15f*wire_scale}
Cs4 s4 vss {0.15f*wire_scale}
Cta ta vss {0.15f*wire_scale}
Ctb tb vss {0.15f*wire_scale}

* summing pairs and resistive load
* R*C is about 60 ps, roughly twice the phase spacing at 4 GHz, so the two
* weighted edges overlap on xl/xr and the crossing moves in even steps.
Npa1 xl a ta vss nmos_lvt l=20n nfin=4 $ 4 fins: steers the whole 80 uA at 0.665 V
Npa2 xr ab ta vss nmos_lvt l=20n nfin=4 $ 4 fins: steers the whole 80 uA at 0.665 V
Npb1 xl b tb vss nmos_lvt l=20n nfin=4 $ 4 fins: steers the whole 80 uA at 0.665 V
Npb2 xr bb tb vss nmos_lvt l=20n nfin=4 $ 4 fins: steers the whole 80 uA at 0.665 V
Rl vdd xl {3k*res_scale}
Rr vdd xr {3k*res_scale}
Cl xl vss {18f*cap_scale}
Cr xr vss {18f*cap_scale}
Cxl xl vss {0.15f*wire_scale}
Cxr xr vss {0.15f*wire_scale}

* differential to single-ended
* No tail source here, so qo swings nearly rail to rail. The mirror is sized so
* that qd sits close to the trip point of the first inverter, which keeps the
* decision near zero difference at every code.
Nql qo xl vss vss nmos_rvt l=20n nfin=2 $ 2 fins: about 25 uA at the 0.58 V common mode
Nqr qd xr vss vss nmos_rvt l=20n nfin=2 $ matches Nql
Nmd qd qd vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: holds qd near the inverter threshold
Nmo qo qd vdd vdd pmos_lvt l=20n nfin=6 $ matches Nmd
Cqd qd vss {0.15f*wire_scale}
Cqo qo vss {0.15f*wire_scale}

* output
Non1 o1 qo vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on qo
Nop1 o1 qo vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: light load on qo
Non2 out o1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the output buffer input, about 0.2 fF, and 0.5 fF of wire
Nop2 out o1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the output buffer input, about 0.2 fF, and 0.5 fF of wire
Co1 o1 vss {0.15f*wire_scale}
.ends
