* dll_cp: current-steering charge pump with idle-node follower and replica sink trim
.subckt dll_cp up upb dn dnb vctrl icp b0 b1 nbias vpre pre_en vdd vss

* band bit complements
Nb0n b0b b0 vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nb0p b0b b0 vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Nb1n b1b b1 vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nb1p b1b b1 vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum

* reference diode at icp, 4 units plus 1 (b0) and 2 (b1) switched units
* The switched fingers are turned off at the gate, so no switch sits in the mirror's current path.
Nrefd icp icp vdd vdd pmos_lvt l=40n nfin=12 $ 4 units of 3 fins, 25 uA gives I_CP 100 uA in band 0
Nref0 icp g0 vdd vdd pmos_lvt l=40n nfin=3 $ 1 unit, band 1 gives 16/5 of icp
Nref1 icp g1 vdd vdd pmos_lvt l=40n nfin=6 $ 2 units, band 2 gives 16/6, band 3 16/7
Ng0n g0 b0 icp vss nmos_lvt l=20n nfin=1 $ gate switch, carries no dc current
Ng0p g0 b0b icp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no dc current
Ng0u g0 b0 vdd vdd pmos_lvt l=20n nfin=1 $ parks the finger off
Ng1n g1 b1 icp vss nmos_lvt l=20n nfin=1 $ gate switch, carries no dc current
Ng1p g1 b1b icp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no dc current
Ng1u g1 b1 vdd vdd pmos_lvt l=20n nfin=1 $ parks the finger off

* pump source and its steering switches
Nsrc ps icp vdd vdd pmos_lvt l=40n nfin=48 $ 16 units, 100 uA in band 0, low density keeps it saturated at vhi
Nsup vctrl upb ps vdd pmos_slvt l=20n nfin=16 $ slvt: still on with its source near 0.25 V at vlo
Nsui idle up ps vdd pmos_slvt l=20n nfin=16 $ matches Nsup so ps stays put

* sink reference, main fingers from the diode, trim fingers from the replica amplifier
Nfeed vbn icp vdd vdd pmos_lvt l=40n nfin=12 $ 4 units, 25 uA in band 0
Nsnkd vbn vbn vss vss nmos_lvt l=40n nfin=12 $ diode, 25 uA, low density for headroom at vlo
Nsnk ns vbn vss vss nmos_lvt l=40n nfin=36 $ 3/4 of the sink, 75 uA
Nsnkt ns vtrim vss vss nmos_lvt l=40n nfin=12 $ 1/4 of the sink, trimmed by the replica
Nsdn vctrl dn ns vss nmos_slvt l=20n nfin=12 $ slvt: still on with its source near 0.42 V at vhi
Nsdi idle dnb ns vss nmos_slvt l=20n nfin=12 $ matches Nsdn so ns stays put

* replica branch at a quarter of the pump, both switches held on
Nrsrc rps icp vdd vdd pmos_lvt l=40n nfin=12 $ quarter of Nsrc
Nrsw rep vss rps vdd pmos_slvt l=20n nfin=4 $ quarter of Nsup
Nrdsw rep vdd rns vss nmos_slvt l=20n nfin=3 $ quarter of Nsdn
Nrsnk rns vbn vss vss nmos_lvt l=40n nfin=9 $ quarter of Nsnk
Nrsnkt rns vtrim vss vss nmos_lvt l=40n nfin=3 $ quarter of Nsnkt

* shared bias for the PMOS tails
Npbn pbias nbias vss vss nmos_lvt l=40n nfin=2 $ one 10 uA unit
Npbd pbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ diode for the PMOS tails

* idle-node follower, complementary inputs folded into one pair of PMOS diodes
Nfnt ntail nbias vss vss nmos_lvt l=40n nfin=2 $ one 10 uA unit
Nfna la vctrl ntail vss nmos_slvt l=20n nfin=4 $ slvt pair takes the top of the window
Nfnb lb idle ntail vss nmos_slvt l=20n nfin=4 $ matches Nfna
Nfpt ptail pbias vdd vdd pmos_lvt l=40n nfin=4 $ 10 uA mirrored from Npbd
Nfpa fa vctrl ptail vdd pmos_slvt l=20n nfin=4 $ slvt pair takes the bottom of the window
Nfpb fb idle ptail vdd pmos_slvt l=20n nfin=4 $ matches Nfpa
Nffa fa fa vss vss nmos_lvt l=40n nfin=2 $ folds the PMOS pair current
Nffb fb fb vss vss nmos_lvt l=40n nfin=2 $ folds the PMOS pair current
Nfxa la fb vss vss nmos_lvt l=40n nfin=2 $ adds the current of Nfpb (idle input) to la
Nfxb lb fa vss vss nmos_lvt l=40n nfin=2 $ adds the current of Nfpa (vctrl input) to lb
Nfla la la vdd vdd pmos_lvt l=40n nfin=4 $ up to 20 uA, both pairs
Nflb lb lb vdd vdd pmos_lvt l=40n nfin=4 $ up to 20 uA, both pairs
Nfop idle la vdd vdd pmos_lvt l=40n nfin=8 $ 2x mirror, sources up to 40 uA
Nfmb nd lb vdd vdd pmos_lvt l=40n nfin=4 $ turns lb around for the sinking side
Nfnd nd nd vss vss nmos_lvt l=40n nfin=2 $ diode for the sinking side
Nfon idle nd vss vss nmos_lvt l=40n nfin=4 $ 2x mirror, sinks up to 40 uA

* replica amplifier, same topology at half current, drives the trim fingers
Ntnt ttail nbias vss vss nmos_lvt l=40n nfin=1 $ half unit, 5 uA
Ntna tla rep ttail vss nmos_slvt l=20n nfin=2 $ slvt pair takes the top of the window
Ntnb tlb vctrl ttail vss nmos_slvt l=20n nfin=2 $ matches Ntna
Ntpt tptail pbias vdd vdd pmos_lvt l=40n nfin=2 $ 5 uA mirrored from Npbd
Ntpa tfa rep tptail vdd pmos_slvt l=20n nfin=2 $ slvt pair takes the bottom of the window
Ntpb tfb vctrl tptail vdd pmos_slvt l=20n nfin=2 $ matches Ntpa
Ntfa tfa tfa vss vss nmos_lvt l=40n nfin=1 $ folds the PMOS pair current
Ntfb tfb tfb vss vss nmos_lvt l=40n nfin=1 $ folds the PMOS pair current
Ntxa tla tfb vss vss nmos_lvt l=40n nfin=1 $ adds the current of Ntpb (vctrl input) to tla
Ntxb tlb tfa vss vss nmos_lvt l=40n nfin=1 $ adds the current of Ntpa (rep input) to tlb
Ntla tla tla vdd vdd pmos_lvt l=40n nfin=2 $ up to 10 uA, both pairs
Ntlb tlb tlb vdd vdd pmos_lvt l=40n nfin=2 $ up to 10 uA, both pairs
Ntop vtrim tla vdd vdd pmos_lvt l=40n nfin=2 $ 1x mirror, slew is not needed here
Ntmb tnd tlb vdd vdd pmos_lvt l=40n nfin=2 $ turns tlb around for the sinking side
Ntnd tnd tnd vss vss nmos_lvt l=40n nfin=1 $ diode for the sinking side
Nton vtrim tnd vss vss nmos_lvt l=40n nfin=1 $ 1x mirror
Ctrim vtrim vss {300f*cap_scale}

* filter and idle reservoir
* Most of the filter is PMOS gate capacitance to vdd. It is largest at vlo, where the line's gain is
* steepest, and it does not follow cap_scale, so beta stays within about 1.6 times over the window and corners.
* It is sized for the PFD's charge gain near lock, which is about 1.3 times the pump current (model bench).
Cfilt vctrl vss {96f*cap_scale} $ the part that follows cap_scale, kept small so beta spreads little over corners
Ncfa vdd vctrl vdd vdd pmos_lvt l=100n nfin=240 $ 240 fins, five of them: about 48 fF each at vlo, long gate for capacitance per fin
Ncfb vdd vctrl vdd vdd pmos_lvt l=100n nfin=240 $ same as Ncfa
Ncfc vdd vctrl vdd vdd pmos_lvt l=100n nfin=240 $ same as Ncfa
Ncfd vdd vctrl vdd vdd pmos_lvt l=100n nfin=240 $ same as Ncfa
Ncfe vdd vctrl vdd vdd pmos_lvt l=100n nfin=240 $ fifth: the faster regulator left the loop at 0.105 to 0.109 of the input at 4 GHz at tt
Cidle idle vss {20f*cap_scale}

* preset gate
Nprn preb pre_en vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nprp preb pre_en vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Npgn vctrl pre_en vpre vss nmos_lvt l=20n nfin=4 $ pulls the filter to vpre within a few ns against the pump
Npgp vctrl preb vpre vdd pmos_lvt l=20n nfin=4 $ covers vhi where the NMOS is weak

* wire loads
Cw1 b0b vss {0.15f*wire_scale}
Cw2 b1b vss {0.15f*wire_scale}
Cw3 g0 vss {0.15f*wire_scale}
Cw4 g1 vss {0.15f*wire_scale}
Cw5 ps vss {0.15f*wire_scale}
Cw6 ns vss {0.15f*wire_scale}
Cw7 idle vss {0.15f*wire_scale}
Cw8 vbn vss {0.15f*wire_scale}
Cw9 vtrim vss {0.15f*wire_scale}
Cw10 rps vss {0.15f*wire_scale}
Cw11 rns vss {0.15f*wire_scale}
Cw12 rep vss {0.15f*wire_scale}
Cw13 pbias vss {0.15f*wire_scale}
Cw14 ntail vss {0.15f*wire_scale}
Cw15 ptail vss {0.15f*wire_scale}
Cw16 fa vss {0.15f*wire_scale}
Cw17 fb vss {0.15f*wire_scale}
Cw18 la vss {0.15f*wire_scale}
Cw19 lb vss {0.15f*wire_scale}
Cw20 nd vss {0.15f*wire_scale}
Cw21 ttail vss {0.15f*wire_scale}
Cw22 tptail vss {0.15f*wire_scale}
Cw23 tfa vss {0.15f*wire_scale}
Cw24 tfb vss {0.15f*wire_scale}
Cw25 tla vss {0.15f*wire_scale}
Cw26 tlb vss {0.15f*wire_scale}
Cw27 tnd vss {0.15f*wire_scale}
Cw28 preb vss {0.15f*wire_scale}
.ends
