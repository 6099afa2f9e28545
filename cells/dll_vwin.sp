* dll_vwin: filter voltage against the pump window ends
.subckt dll_vwin vctrl vlo vhi nbias vc_low vc_high vdd vss

* Both comparators are static two-stage amplifiers. vctrl drives only the gate on the diode side of each
* pair, whose drain hardly moves when the comparator trips, so little charge is kicked into the filter.

* high side, NMOS pair for vhi near the top of the window
Nht htail nbias vss vss nmos_lvt l=80n nfin=1 $ 1 fin l=80n: a few uA from the 10 uA unit bias
Nh1 hd vctrl htail vss nmos_slvt l=40n nfin=2 $ slvt: keeps htail clear of the tail's saturation at ss_hot
Nh2 ho vhi htail vss nmos_slvt l=40n nfin=2 $ twin of Nh1
Nhd hd hd vdd vdd pmos_slvt l=40n nfin=1 $ mirror diode, slvt for drain room on the pair
Nhm ho hd vdd vdd pmos_slvt l=40n nfin=1 $ twin of Nhd
Nhs hs ho vdd vdd pmos_slvt l=40n nfin=2 $ second stage, twice the diode for the full unit, so no built-in offset
Nhl hs nbias vss vss nmos_lvt l=80n nfin=1 $ same current as the tail
Nhip vc_high hs vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: logic output into a synchroniser
Nhin vc_high hs vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* low side, PMOS pair for vlo near the bottom of the window
Nlb pbias nbias vss vss nmos_lvt l=80n nfin=1 $ 1 fin l=80n: a few uA for the PMOS bias
Nlpd pbias pbias vdd vdd pmos_lvt l=80n nfin=1 $ PMOS bias diode, 1:1 with the tail and the load
Nlt ltail pbias vdd vdd pmos_lvt l=80n nfin=1 $ tail, same current as Nlb
Nl1 ld vctrl ltail vdd pmos_slvt l=40n nfin=2 $ slvt: leaves the tail room at vlo with 0.665 V
Nl2 lo vlo ltail vdd pmos_slvt l=40n nfin=2 $ twin of Nl1
Nld ld ld vss vss nmos_slvt l=40n nfin=1 $ mirror diode, slvt for drain room on the pair
Nlm lo ld vss vss nmos_slvt l=40n nfin=1 $ twin of Nld
Nls ls lo vss vss nmos_slvt l=40n nfin=2 $ second stage, twice the diode for the full unit, so no built-in offset
Nll ls pbias vdd vdd pmos_lvt l=80n nfin=1 $ same current as the tail
Nl3p lsb ls vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: squares up ls
Nl3n lsb ls vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nl4p vc_low lsb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: logic output into a synchroniser
Nl4n vc_low lsb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* wire loads
Cw1 htail vss {0.15f*wire_scale}
Cw2 hd vss {0.15f*wire_scale}
Cw3 ho vss {0.15f*wire_scale}
Cw4 hs vss {0.15f*wire_scale}
Cw5 pbias vss {0.15f*wire_scale}
Cw6 ltail vss {0.15f*wire_scale}
Cw7 ld vss {0.15f*wire_scale}
Cw8 lo vss {0.15f*wire_scale}
Cw9 ls vss {0.15f*wire_scale}
Cw10 lsb vss {0.15f*wire_scale}
.ends dll_vwin
