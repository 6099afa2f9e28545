* dll_ldo: replica regulator for the line supply, vreg = V0 + G*vctrl
.subckt dll_ldo vctrl vreg icp b0 b1 nbias vdd vss

* bias
Nbn pbias nbias vss vss nmos_lvt l=40n nfin=2 $ one 10 uA unit
Nbp pbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ diode for the 10 uA unit, mirrored below

* vctrl buffer
* Unity follower, so vctrl sees only gates. Every matched device is a set of repeated instances,
* because each instance draws its own threshold offset and the buffer reaches vreg at 0.8 V/V.
Nbt btail pbias vdd vdd pmos_lvt l=40n nfin=4 $ one unit tail
Nbi1a bd vctrl btail vdd pmos_slvt l=20n nfin=2 $ input, one of four; weak inversion keeps the tail out of triode at vhi
Nbi1b bd vctrl btail vdd pmos_slvt l=20n nfin=2 $ input, two of four
Nbi1c bd vctrl btail vdd pmos_slvt l=20n nfin=2 $ input, three of four
Nbi1d bd vctrl btail vdd pmos_slvt l=20n nfin=2 $ input, four of four
Nbi2a vbuf vbuf btail vdd pmos_slvt l=20n nfin=2 $ matched to Nbi1a
Nbi2b vbuf vbuf btail vdd pmos_slvt l=20n nfin=2 $ matched to Nbi1b
Nbi2c vbuf vbuf btail vdd pmos_slvt l=20n nfin=2 $ matched to Nbi1c
Nbi2d vbuf vbuf btail vdd pmos_slvt l=20n nfin=2 $ matched to Nbi1d
Nbl1a bd bd bs1 vss nmos_slvt l=40n nfin=1 $ 5 uA mirror load in two halves, slvt so its Vds matches vbuf near vlo
Nbl1b bd bd bs1 vss nmos_slvt l=40n nfin=1 $ second half
Nbl2a vbuf bd bs2 vss nmos_slvt l=40n nfin=1 $ mirror output, first half
Nbl2b vbuf bd bs2 vss nmos_slvt l=40n nfin=1 $ mirror output, second half
Rbs1 bs1 vss {10k*res_scale} $ 50 mV: cuts the loads' share of the offset about 2.4 times and leaves 0.14 V of Vds at vlo
Rbs2 bs2 vss {10k*res_scale} $ as Rbs1

* reference divider
* vref = 0.68*vbuf. The level shift below adds about 0.25 V to vref with a slope of about 0.8,
* which sets G = 0.83 and V0 = 0.23 V at tt.
Rtop vbuf vref {330k*res_scale} $ sets G
Rbot vref vss {690k*res_scale} $ sets G with Rtop
Ctop vbuf vref {4f*cap_scale} $ 1.3 ns with Rtop
Cbot vref vss {1.3f*cap_scale} $ with the pair's gates and the wire, keeps vref flat above the divider's pole

* level shift
* The amplifier compares vref with vreg less one Vgs, so its offset reaches vreg about 1.2 times
* instead of twice through a divider, and its inputs sit at 0.14 to 0.32 V. The four followers
* run at 3 to 7 uA a fin, a little above the slvt ZTC point, so that their Vgs rises at ss_hot
* against the smaller current there. Their source resistor has no offset of its own, unlike a
* mirrored sink.
Nfa vdd vreg vfb vss nmos_slvt l=40n nfin=1 $ follower, one of four
Nfb vdd vreg vfb vss nmos_slvt l=40n nfin=1 $ follower, two of four
Nfc vdd vreg vfb vss nmos_slvt l=40n nfin=1 $ follower, three of four
Nfd vdd vreg vfb vss nmos_slvt l=40n nfin=1 $ follower, four of four
Rfs vfb vss {14k*res_scale} $ 10 to 23 uA over the window

* error amplifier, five-transistor OTA with PMOS inputs
Nat tail pbias vdd vdd pmos_lvt l=40n nfin=8 $ two units, 20 uA tail
Nara xd vref tail vdd pmos_slvt l=40n nfin=2 $ reference input, one of four
Narb xd vref tail vdd pmos_slvt l=40n nfin=2 $ reference input, two of four
Narc xd vref tail vdd pmos_slvt l=40n nfin=2 $ reference input, three of four
Nard xd vref tail vdd pmos_slvt l=40n nfin=2 $ reference input, four of four
Nafa x vfb tail vdd pmos_slvt l=40n nfin=2 $ feedback input, matched to Nara; l=40n for gain at vlo
Nafb x vfb tail vdd pmos_slvt l=40n nfin=2 $ matched to Narb
Nafc x vfb tail vdd pmos_slvt l=40n nfin=2 $ matched to Narc
Nafd x vfb tail vdd pmos_slvt l=40n nfin=2 $ matched to Nard
Nala xd xd ls1 vss nmos_slvt l=40n nfin=2 $ 10 uA diode load, one of four
Nalb xd xd ls1 vss nmos_slvt l=40n nfin=2 $ diode load, two of four
Nalc xd xd ls1 vss nmos_slvt l=40n nfin=2 $ diode load, three of four
Nald xd xd ls1 vss nmos_slvt l=40n nfin=2 $ diode load, four of four
Nama x xd ls2 vss nmos_slvt l=40n nfin=2 $ mirror output, matched to Nala
Namb x xd ls2 vss nmos_slvt l=40n nfin=2 $ matched to Nalb
Namc x xd ls2 vss nmos_slvt l=40n nfin=2 $ matched to Nalc
Namd x xd ls2 vss nmos_slvt l=40n nfin=2 $ matched to Nald
Rls1 ls1 vss {5k*res_scale} $ 50 mV: halves the loads' share of the offset, x stays 0.1 V below the tail at vlo
Rls2 ls2 vss {5k*res_scale} $ as Rls1

* gate driver
* The pass gate is the diode end of a 1:10 mirror, so it is a low-impedance node and the
* decoupling on vreg is the dominant pole at every load. Rg carries a standing 25 to 40 uA of
* driver current, which raises the driver's gain at light load and takes the driver's leakage
* at ss_hot away from the diode.
Ndrv gate x vss vss nmos_slvt l=40n nfin=16 $ 16 fins: 25 to 70 uA with x near the load diodes, 0.25 to 0.29 V
Ngd gate gate vdd vdd pmos_rvt l=20n nfin=12 $ one tenth of the pass
Rg vdd gate {10k*res_scale} $ gate pole near 400 MHz at no load

* pass device
Npass vreg gate vdd vdd pmos_rvt l=20n nfin=120 $ 120 fins: 250 uA at vreg 0.57 V at ss_hot, rvt for low leakage at no load

* output capacitor
* Cout is the dominant pole, and the zero of Resr (0.6 GHz at ss_hot, 1.4 GHz at ff_cold) cancels the pole
* at x, which falls to about 0.7 GHz at ff_cold. A bare 10 pF held the
* loop near 110 MHz at ss_hot, inside the DLL's own bandwidth.
Cout vesr vss {3.1p*cap_scale} $ 3.1 pF: the level shift feeds back 0.8 of vreg instead of half, so the loop gain grew 1.7 times; 3.4 pF left 1.95 of bandwidth ratio at ss_hot under the new restorers, 3.0 pF 41.5 degrees at ff_cold
Resr vreg vesr {59*res_scale} $ 59 ohm: the zero of 70 ohm and 2.6 pF kept in place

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
Cwbtail btail vss {0.15f*wire_scale}
Cwbd bd vss {0.15f*wire_scale}
Cwvbuf vbuf vss {0.15f*wire_scale}
Cwvref vref vss {0.15f*wire_scale}
Cwvfb vfb vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwxd xd vss {0.15f*wire_scale}
Cwls1 ls1 vss {0.15f*wire_scale}
Cwls2 ls2 vss {0.15f*wire_scale}
Cwbs1 bs1 vss {0.15f*wire_scale}
Cwbs2 bs2 vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwgate gate vss {0.15f*wire_scale}
Cwrn rn vss {0.15f*wire_scale}
Cwrs rs vss {0.15f*wire_scale}
Cwvesr vesr vss {0.15f*wire_scale}
.ends dll_ldo
