* dll_ldo: replica regulator for the line supply, vreg = V0 + G*vctrl
.subckt dll_ldo vctrl vreg icp b0 b1 nbias vdd vss

* bias
Nbn pbias nbias vss vss nmos_lvt l=40n nfin=2 $ one 10 uA unit
Nbp pbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ diode for the 10 uA unit, mirrored below

* offset reference
* A copy of the bias diode at the same current, so vzero sits where the ZTC keeps it within
* about 10 mV over the corners.
Nzs vzero pbias vdd vdd pmos_lvt l=40n nfin=4 $ 1:1 copy of the unit
Nzd vzero vzero vss vss nmos_lvt l=40n nfin=2 $ same as the bias diode, about 0.37 V

* vctrl buffer
* Unity follower, so vctrl sees only the gate of Nbi1. Its output drives megohm resistors only.
Nbt btail pbias vdd vdd pmos_lvt l=40n nfin=4 $ one unit tail
Nbi1 bd vctrl btail vdd pmos_slvt l=20n nfin=8 $ weak inversion, keeps the tail out of triode at vhi
Nbi2 vbuf vbuf btail vdd pmos_slvt l=20n nfin=8 $ matched to Nbi1
Nbl1 bd bd vss vss nmos_slvt l=40n nfin=2 $ 5 uA mirror load, slvt so its Vds matches vbuf near vlo
Nbl2 vbuf bd vss vss nmos_slvt l=40n nfin=2 $ 5 uA mirror load

* reference and feedback dividers
* vref = 0.426*vbuf + 0.303*vzero and vfb = vreg/2, so G = 0.8 with the buffer gain of 0.94
* and V0 = 0.24 V. Under the running line's load over the bias window this holds at tt and ff_cold.
* At ss_hot the buffer's gain falls to 0.74 near vlo, and G is 0.75 with V0 = 0.25 V.
* G is Rsum/Rbuf/Kfb and V0 is Rsum/Rzero/Kfb*vzero, with Rsum the three legs in parallel.
Rbuf vbuf vref {782k*res_scale} $ sets G
Rzero vzero vref {1100k*res_scale} $ sets V0
Rgnd vref vss {1227k*res_scale} $ keeps the input common mode near 0.25 V

* The three legs meet at a 330k node, whose input gate and wire made a pole near 0.5 GHz in the vctrl path.
* A capacitor across each leg, all at the same time constant, keeps vref flat to a few GHz.
Cbuf vbuf vref {4f*cap_scale} $ 3.1 ns with Rbuf
Czero vzero vref {2.84f*cap_scale} $ 3.1 ns with Rzero
Cgnd vref vss {2f*cap_scale} $ 3.1 ns with Rgnd, counting the input gate and the wire
Rfb1 vreg vfb {200k*res_scale} $ Kfb = 0.5
Rfb2 vfb vss {200k*res_scale} $ Kfb = 0.5, 1.5 uA at vreg 0.6 V
Cff vreg vfb {0.7f*cap_scale} $ about balances the input gate on vfb; 2 fF cut the closed-loop gain to 60% above 300 MHz at ss_hot

* error amplifier, symmetrical OTA with PMOS inputs
Nat tail pbias vdd vdd pmos_lvt l=40n nfin=8 $ two units, 20 uA tail
Nai1 a1 vfb tail vdd pmos_lvt l=40n nfin=4 $ input pair at 0.2 to 0.3 V common mode
Nai2 a2 vref tail vdd pmos_lvt l=40n nfin=4 $ input pair at 0.2 to 0.3 V common mode
Nad1 a1 a1 vss vss nmos_lvt l=80n nfin=2 $ 10 uA diode, l=80n like the output pair it mirrors into
Nad2 a2 a2 vss vss nmos_lvt l=80n nfin=2 $ 10 uA diode, as Nad1
Nam1 m1 a1 vss vss nmos_lvt l=80n nfin=2 $ 1:1 from a1
Namp m1 m1 vdd vdd pmos_lvt l=80n nfin=4 $ 10 uA diode
Naup x m1 vdd vdd pmos_lvt l=80n nfin=4 $ output pull-up, follows vfb side, l=80n for a gain near 20 at tt
Nadn x a2 vss vss nmos_lvt l=80n nfin=2 $ output pull-down, follows vref side, l=80n as Naup

* gate driver
* The pass gate is the diode end of a 1:10 mirror, so it is a low-impedance node and the
* decoupling on vreg is the dominant pole at every load. Rg carries a standing 25 to 40 uA of
* driver current, which raises the driver's gain at light load and takes the driver's leakage
* at ss_hot away from the diode.
Ndrv gate x vss vss nmos_slvt l=40n nfin=8 $ 8 fins: 25 to 70 uA near weak inversion, slvt keeps x inside the OTA's range at ss_hot
Ngd gate gate vdd vdd pmos_rvt l=20n nfin=12 $ one tenth of the pass
Rg vdd gate {10k*res_scale} $ gate pole near 400 MHz at no load

* pass device
Npass vreg gate vdd vdd pmos_rvt l=20n nfin=120 $ 120 fins: 250 uA at vreg 0.57 V at ss_hot, rvt for low leakage at no load

* output capacitor
* Cout is the dominant pole, and the zero of Resr (0.6 GHz at ss_hot, 1.4 GHz at ff_cold) cancels the pole
* at x, which falls to about 0.7 GHz at ff_cold, where the amplifier gain reaches 35. A bare 10 pF held the
* loop near 110 MHz at ss_hot, inside the DLL's own bandwidth.
Cout vesr vss {2.6p*cap_scale} $ 2.6 pF: 370 MHz at ss_hot, light load
Resr vreg vesr {70*res_scale} $ 70 ohm: 52 degrees or more at ff_cold, and at most 13 mV of ripple from the running line

* minimum load
* With the line stopped at ss_hot the pass leakage would lift vreg out of regulation without it.
Nmin vreg nbias vss vss nmos_lvt l=40n nfin=2 $ one 10 uA unit

* replica and pump current
* Half-size copies of the stage's pull-down and pull-up, on from vreg, summed into rs.
Nrn rn vreg vss vss nmos_slvt l=40n nfin=1 $ half the stage pull-down (slvt like dll_stage)
Nrd rn rn vdd vdd pmos_lvt l=40n nfin=4 $ diode, holds rn near 0.35 V like a mid-swing drain
Nrm rs rn vdd vdd pmos_lvt l=40n nfin=4 $ 1:1 copy of the pull-down current
Nrp rs vss vreg vreg pmos_slvt l=40n nfin=1 $ half the stage's input pull-up, 2 fins there (slvt like dll_stage)
Nrs rs rs vss vss nmos_lvt l=40n nfin=4 $ summing diode
Nicp icp rs vss vss nmos_lvt l=40n nfin=4 $ 1:1, about 25 uA at vctrl 0.32 V

* wire loads
Cwpbias pbias vss {0.15f*wire_scale}
Cwvzero vzero vss {0.15f*wire_scale}
Cwbtail btail vss {0.15f*wire_scale}
Cwbd bd vss {0.15f*wire_scale}
Cwvbuf vbuf vss {0.15f*wire_scale}
Cwvref vref vss {0.15f*wire_scale}
Cwvfb vfb vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwa1 a1 vss {0.15f*wire_scale}
Cwa2 a2 vss {0.15f*wire_scale}
Cwm1 m1 vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwgate gate vss {0.15f*wire_scale}
Cwrn rn vss {0.15f*wire_scale}
Cwrs rs vss {0.15f*wire_scale}
Cwvesr vesr vss {0.15f*wire_scale}
.ends dll_ldo
