* dll_pfd
.subckt dll_pfd ref fb en refen fu up upb dn dnb vdd vss

* input inverters, the fb one is a dummy so both inputs see the same gate load
Nri1 refn ref vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: clocks the enable flop only
Nri2 refn ref vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nfi1 fbn fb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: twin of Nri1, keeps ref and fb loads equal
Nfi2 fbn fb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: twin of Nri2
Nrp1 refp refn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: second clock phase for the flop
Nrp2 refp refn vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nfp1 fbp fbn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: twin of Nrp1
Nfp2 fbp fbn vss vss nmos_rvt l=20n nfin=1 $ 1 fin: twin of Nrp2
Nei1 enb en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nei2 enb en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nui1 fub fu vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nui2 fub fu vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* stack clocks
* The set stacks and arming devices take a buffered copy of each input, because the restorer's 30 ps edge
* left bu falling too slowly for the output stage to follow a short reset.
Nrs1 ri ref vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins slvt: light extra load on the restorer
Nrs2 ri ref vss vss nmos_slvt l=20n nfin=2 $ 2 fins slvt: same
Nrs3 rs ri vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins slvt: drives the 4-fin set stack and the arming device
Nrs4 rs ri vss vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: same
Nfs1 fi fb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins slvt: twin of Nrs1
Nfs2 fi fb vss vss nmos_slvt l=20n nfin=2 $ 2 fins slvt: twin of Nrs2
Nfs3 fs fi vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins slvt: twin of Nrs3
Nfs4 fs fi vss vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: twin of Nrs4

* reference enable flop, master transparent while ref is high
Nm1 m1 refen vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: refen is slow, half a period to settle
Nm2 mb refn m1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: series clock device
Nm3 mb refp m2 vss nmos_rvt l=20n nfin=1 $ 1 fin: series clock device
Nm4 m2 refen vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same as Nm1
Nm5 m3 mb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: NOR with enb clears the master when en is low
Nm6 m enb m3 vdd pmos_rvt l=20n nfin=1 $ 1 fin: series half of the NOR pull-up
Nm7 m mb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: NOR pull-down
Nm8 m enb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: clear
Nm9 m4 m vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master keeper, active while ref is low
Nm10 mb refp m4 vdd pmos_rvt l=20n nfin=1 $ 1 fin: keeper clock device
Nm11 mb refn m5 vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper clock device
Nm12 m5 m vss vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper

* slave transparent while ref is low, q = sampled refen and en
Ns1 s1 m vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave input, not timing critical
Ns2 qn refp s1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: series clock device
Ns3 qn refn s2 vss nmos_lvt l=20n nfin=1 $ 1 fin: series clock device, lvt for the ss_hot low phase
Ns4 s2 m vss vss nmos_lvt l=20n nfin=1 $ 1 fin: same
Ns5 s3 qn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: q must arm the UP flop within the low phase of ref
Ns6 q enb s3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series half of the NOR pull-up
Ns7 q qn vss vss nmos_rvt l=20n nfin=1 $ 1 fin: NOR pull-down
Ns8 q enb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: asynchronous clear
Ns9 s4 q vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave keeper, active while ref is high
Ns10 qn refn s4 vdd pmos_rvt l=20n nfin=1 $ 1 fin: keeper clock device
Ns11 qn refp s5 vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper clock device
Ns12 s5 q vss vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper

* UP flop, armed node au and set node bu
Nua1 ua rstu vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the first arming after the flop opens has only about 40 ps at ss_hot
Nua2 au rs ua vdd pmos_lvt l=20n nfin=2 $ 2 fins: series clock device of the arming path, on the stack's own clock
Nua3 au rstu vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds au low while disabled
Nub1 bu rs u1 vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: clock at the top of the stack, sets bu fast
Nub2 u1 au vss vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: same stack
Nur1 bu au vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins slvt: a disarmed flop pulls bu up, last step of the reset loop
Nus1 au lu u4 vss nmos_slvt l=20n nfin=6 $ 6 fins slvt: disarm as soon as both flops are set, second step of the loop
Nus2 u4 ld vss vss nmos_slvt l=20n nfin=6 $ 6 fins slvt: same stack
Nur2 bu en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: disable pull-up, Nur1 follows two gates later through rstu and au
Nuf1 bu fu u3 vss nmos_lvt l=20n nfin=2 $ 2 fins: force-up pull-down, must beat the keeper through a stack
Nuf2 u3 en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: disable wins over force-up
Nuk1 bu xu vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin 40 nm: weak keeper, loses to the 4-fin set stack and the force-up stack
Nuk2 bu xu vss vss nmos_lvt l=40n nfin=1 $ 1 fin 40 nm: weak keeper, loses to the reset pull-up

* DN flop, armed node ad and set node bd
Nda1 da rstd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: twin of Nua1
Nda2 ad fs da vdd pmos_lvt l=20n nfin=2 $ 2 fins: twin of Nua2
Nda3 ad rstd vss vss nmos_lvt l=20n nfin=1 $ 1 fin: twin of Nua3, also holds ad low under force-up
Ndb1 bd fs d1 vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: twin of Nub1
Ndb2 d1 ad vss vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: twin of Nub2
Ndr1 bd ad vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins slvt: twin of Nur1
Nds1 ad ld d4 vss nmos_slvt l=20n nfin=6 $ 6 fins slvt: twin of Nus1
Nds2 d4 lu vss vss nmos_slvt l=20n nfin=6 $ 6 fins slvt: twin of Nus2
Ndr2 bd en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Nur2
Ndf1 bd fub vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: force-up holds bd high, so DN stays low
Ndk1 bd xd vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin 40 nm: twin of Nuk1
Ndk2 bd xd vss vss nmos_lvt l=40n nfin=1 $ 1 fin 40 nm: twin of Nuk2

* arming block, rstu = not((bu or bd) and en and q)
* The reference gate q acts here, so au stays disarmed until the enable flop opens.
Nru1 ru1 bu vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: series pull-up, only blocks re-arming, light load on bu
Nru2 rstu bd ru1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: same
Nru3 rstu en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: disable
Nru4 rstu bu ru2 vss nmos_lvt l=20n nfin=1 $ 1 fin: releases the disarm
Nru5 rstu bd ru2 vss nmos_lvt l=20n nfin=1 $ 1 fin: same
Nru6 ru2 en ru3 vss nmos_lvt l=20n nfin=1 $ 1 fin: foot
Nru7 ru3 q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: foot, twin of Nrd8
Nru8 rstu q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: reference gate closed, twin of Nrd4

* arming block, rstd = not((bu or bd) and en and not fu)
Nrd1 rd1 bu vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Nru1
Nrd2 rstd bd rd1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: twin of Nru2
Nrd3 rstd en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: disable
Nrd4 rstd fub vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: force-up keeps DN disarmed
Nrd5 rstd bu rd2 vss nmos_lvt l=20n nfin=1 $ 1 fin: twin of Nru4
Nrd6 rstd bd rd2 vss nmos_lvt l=20n nfin=1 $ 1 fin: twin of Nru5
Nrd7 rd2 en rd3 vss nmos_lvt l=20n nfin=1 $ 1 fin: foot
Nrd8 rd3 fub vss vss nmos_lvt l=20n nfin=1 $ 1 fin: foot

* reset loop inverters
* They drive only the disarm stacks, so the loop does not wait for the output stages.
Nul1 lu bu vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins slvt: rise is the first step of the reset loop, skewed up
Nul2 lu bu vss vss nmos_slvt l=20n nfin=1 $ 1 fin slvt: the fall only releases the disarm
Ndl1 ld bd vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins slvt: twin of Nul1
Ndl2 ld bd vss vss nmos_slvt l=20n nfin=1 $ 1 fin slvt: twin of Nul2

* UP outputs, inverter pair for upb and pass gate plus inverter for up
Nuo1 xu bu vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins slvt: drives the upb stage and the keepers, outside the reset loop
Nuo2 xu bu vss vss nmos_slvt l=20n nfin=3 $ 3 fins slvt: the fall ends the pulse on upb
Nuo3 upb xu vdd vdd pmos_slvt l=20n nfin=5 $ 5 fins slvt: full swing into the pump gate within the 10 ps overlap at ss_hot
Nuo4 upb xu vss vss nmos_slvt l=20n nfin=5 $ 5 fins slvt: same
Nuo5 yu vdd bu vss nmos_slvt l=20n nfin=3 $ 3 fins slvt: pass gate, delay matched to Nuo1/Nuo2 under the larger output stage
Nuo6 yu vss bu vdd pmos_slvt l=20n nfin=3 $ 3 fins slvt: same
Nuo7 up yu vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins slvt: the pump's 16-fin PMOS gate on up makes this the slowest output edge
Nuo8 up yu vss vss nmos_slvt l=20n nfin=5 $ 5 fins slvt: same as Nuo4

* DN outputs
Ndo1 xd bd vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins slvt: twin of Nuo1
Ndo2 xd bd vss vss nmos_slvt l=20n nfin=3 $ 3 fins slvt: twin of Nuo2
Ndo3 dnb xd vdd vdd pmos_slvt l=20n nfin=5 $ 5 fins slvt: twin of Nuo3
Ndo4 dnb xd vss vss nmos_slvt l=20n nfin=5 $ 5 fins slvt: twin of Nuo4
Ndo5 yd vdd bd vss nmos_slvt l=20n nfin=3 $ 3 fins slvt: twin of Nuo5
Ndo6 yd vss bd vdd pmos_slvt l=20n nfin=3 $ 3 fins slvt: twin of Nuo6
Ndo7 dn yd vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins slvt: twin of Nuo7
Ndo8 dn yd vss vss nmos_slvt l=20n nfin=5 $ 5 fins slvt: twin of Nuo8

* wire loads
Cw1 refn vss {0.15f*wire_scale}
Cw2 fbn vss {0.15f*wire_scale}
Cw3 refp vss {0.15f*wire_scale}
Cw4 fbp vss {0.15f*wire_scale}
Cw5 enb vss {0.15f*wire_scale}
Cw6 fub vss {0.15f*wire_scale}
Cw7 m1 vss {0.15f*wire_scale}
Cw8 mb vss {0.15f*wire_scale}
Cw9 m2 vss {0.15f*wire_scale}
Cw10 m3 vss {0.15f*wire_scale}
Cw11 m vss {0.15f*wire_scale}
Cw12 m4 vss {0.15f*wire_scale}
Cw13 m5 vss {0.15f*wire_scale}
Cw14 s1 vss {0.15f*wire_scale}
Cw15 qn vss {0.15f*wire_scale}
Cw16 s2 vss {0.15f*wire_scale}
Cw17 s3 vss {0.15f*wire_scale}
Cw18 q vss {0.15f*wire_scale}
Cw19 s4 vss {0.15f*wire_scale}
Cw20 s5 vss {0.15f*wire_scale}
Cw21 ua vss {0.15f*wire_scale}
Cw22 au vss {0.15f*wire_scale}
Cw23 bu vss {0.15f*wire_scale}
Cw24 u1 vss {0.15f*wire_scale}
Cw25 ru3 vss {0.15f*wire_scale}
Cw26 u3 vss {0.15f*wire_scale}
Cw27 da vss {0.15f*wire_scale}
Cw28 ad vss {0.15f*wire_scale}
Cw29 bd vss {0.15f*wire_scale}
Cw30 d1 vss {0.15f*wire_scale}
Cw32 rstu vss {0.15f*wire_scale}
Cw33 ru1 vss {0.15f*wire_scale}
Cw34 ru2 vss {0.15f*wire_scale}
Cw35 rstd vss {0.15f*wire_scale}
Cw36 rd1 vss {0.15f*wire_scale}
Cw37 rd2 vss {0.15f*wire_scale}
Cw38 rd3 vss {0.15f*wire_scale}
Cw39 u4 vss {0.15f*wire_scale}
Cw40 d4 vss {0.15f*wire_scale}
Cw41 xu vss {0.15f*wire_scale}
Cw42 yu vss {0.15f*wire_scale}
Cw43 xd vss {0.15f*wire_scale}
Cw44 yd vss {0.15f*wire_scale}
Cw45 ri vss {0.15f*wire_scale}
Cw46 rs vss {0.15f*wire_scale}
Cw47 fi vss {0.15f*wire_scale}
Cw48 fs vss {0.15f*wire_scale}
Cw49 lu vss {0.15f*wire_scale}
Cw50 ld vss {0.15f*wire_scale}
.ends dll_pfd
