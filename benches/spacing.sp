* Capvane adjacent-phase spacing, line and its loads with per-device threshold offsets, filter held at 4 GHz lock
.include corner.inc

.param period=250p
.param release=250p
.param vhold=0.35
.param b0=0
.param b1=0
.param tstop=1.5n
.param tmax=5p
.csparam tstop={tstop}
.csparam tmax={tmax}
.options method=trap
.options klu

* Every part of the macro that sets a phase edge or loads one is kept, under the macro's own instance
* names, so each device keeps its offset from the seed's draw over the whole macro. The pump, PFD,
* divider, false-lock, window, interpolator core and output buffer are left out, because none of them
* loads a tap or a restorer output.
.subckt spacing_core clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 line_en pfd_en psel0 psel1 vdd vss

* receiver and gate, which make the line's input edges
xin clk_in line_en pfd_en gp gn clk refen vdd vss dll_inbuf

* line with its detector and output restorers
xline gn gp band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 r8 d0 d8 vreg vdd vss dll_line

* regulator and bias, whose offsets move vreg at a given vctrl
xldo vctrl vreg icp band0 band1 nbias vdd vss dll_ldo
xbias nbias vlo vmid vhi vpre psel0 psel1 vdd vss dll_bias

* the pump's reference diode, so the replica output sits where it does in the macro
xcp icp vdd spacing_pump_diode

* detector loads on d0 and d8: the early/late flop whole, and the PFD's input gates
xel d0 d8 early_late vdd vss dll_earlylate
xpfd d0 d8 vdd vss spacing_pfd_inputs

* phase pins
xph0 vss vdd r0 ph0 BUFx2_ASAP7_75t_R
xph1 vss vdd r1 ph1 BUFx2_ASAP7_75t_R
xph2 vss vdd r2 ph2 BUFx2_ASAP7_75t_R
xph3 vss vdd r3 ph3 BUFx2_ASAP7_75t_R
xph4 vss vdd r4 ph4 BUFx2_ASAP7_75t_R
xph5 vss vdd r5 ph5 BUFx2_ASAP7_75t_R
xph6 vss vdd r6 ph6 BUFx2_ASAP7_75t_R
xph7 vss vdd r7 ph7 BUFx2_ASAP7_75t_R
xph8 vss vdd r8 ph8 BUFx2_ASAP7_75t_R

* interpolator input buffers, whose second inverters drive only the wire here
Nip0an ip0b r0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r0, as on every restorer
Nip0ap ip0b r0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip0an
Nip0bn ip0 ip0b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip0bp ip0 ip0b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip0bn
Nip1an ip1b r1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r1, as on every restorer
Nip1ap ip1b r1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip1an
Nip1bn ip1 ip1b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip1bp ip1 ip1b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip1bn
Nip2an ip2b r2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r2, as on every restorer
Nip2ap ip2b r2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip2an
Nip2bn ip2 ip2b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip2bp ip2 ip2b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip2bn
Nip3an ip3b r3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r3, as on every restorer
Nip3ap ip3b r3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip3an
Nip3bn ip3 ip3b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip3bp ip3 ip3b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip3bn
Nip4an ip4b r4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r4, as on every restorer
Nip4ap ip4b r4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip4an
Nip4bn ip4 ip4b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip4bp ip4 ip4b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip4bn
Nip5an ip5b r5 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r5, as on every restorer
Nip5ap ip5b r5 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip5an
Nip5bn ip5 ip5b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip5bp ip5 ip5b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip5bn
Nip6an ip6b r6 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r6, as on every restorer
Nip6ap ip6b r6 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip6an
Nip6bn ip6 ip6b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip6bp ip6 ip6b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip6bn
Nip7an ip7b r7 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r7, as on every restorer
Nip7ap ip7b r7 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip7an
Nip7bn ip7 ip7b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip7bp ip7 ip7b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip7bn
Nip8an ip8b r8 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r8, as on every restorer
Nip8ap ip8b r8 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nip8an
Nip8bn ip8 ip8b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the two phase muxes as a restorer did
Nip8bp ip8 ip8b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nip8bn

* false-lock input buffers
Nfl0an f0b r0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r0, as on every restorer
Nfl0ap f0b r0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl0an
Nfl0bn f0 f0b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl0bp f0 f0b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl0bn
Nfl1an f1b r1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r1, as on every restorer
Nfl1ap f1b r1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl1an
Nfl1bn f1 f1b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl1bp f1 f1b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl1bn
Nfl2an f2b r2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r2, as on every restorer
Nfl2ap f2b r2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl2an
Nfl2bn f2 f2b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl2bp f2 f2b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl2bn
Nfl3an f3b r3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r3, as on every restorer
Nfl3ap f3b r3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl3an
Nfl3bn f3 f3b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl3bp f3 f3b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl3bn
Nfl4an f4b r4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r4, as on every restorer
Nfl4ap f4b r4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl4an
Nfl4bn f4 f4b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl4bp f4 f4b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl4bn
Nfl5an f5b r5 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r5, as on every restorer
Nfl5ap f5b r5 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl5an
Nfl5bn f5 f5b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl5bp f5 f5b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl5bn
Nfl6an f6b r6 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r6, as on every restorer
Nfl6ap f6b r6 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl6an
Nfl6bn f6 f6b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl6bp f6 f6b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl6bn
Nfl7an f7b r7 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r7, as on every restorer
Nfl7ap f7b r7 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl7an
Nfl7bn f7 f7b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl7bp f7 f7b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl7bn
Nfl8an f8b r8 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r8, as on every restorer
Nfl8ap f8b r8 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Nfl8an
Nfl8bn f8 f8b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a false-lock input and 1 fF of wire
Nfl8bp f8 f8b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nfl8bn

* wire loads
Cwgp gp vss {0.5f*wire_scale}
Cwgn gn vss {0.5f*wire_scale}
Cwclk clk vss {1f*wire_scale}
Cwrefen refen vss {0.5f*wire_scale}
Cwvreg vreg vss {2f*wire_scale}
Cwvctrl vctrl vss {0.5f*wire_scale}
Cwicp icp vss {0.5f*wire_scale}
Cwnbias nbias vss {2f*wire_scale}
Cwvlo vlo vss {0.15f*wire_scale}
Cwvmid vmid vss {0.15f*wire_scale}
Cwvhi vhi vss {0.15f*wire_scale}
Cwvpre vpre vss {0.5f*wire_scale}
Cwfu fu vss {0.15f*wire_scale}
Cwph8 ph8 vss {0.15f*wire_scale}
Cwip0b ip0b vss {0.15f*wire_scale}
Cwip1b ip1b vss {0.15f*wire_scale}
Cwip2b ip2b vss {0.15f*wire_scale}
Cwip3b ip3b vss {0.15f*wire_scale}
Cwip4b ip4b vss {0.15f*wire_scale}
Cwip5b ip5b vss {0.15f*wire_scale}
Cwip6b ip6b vss {0.15f*wire_scale}
Cwip7b ip7b vss {0.15f*wire_scale}
Cwip8b ip8b vss {0.15f*wire_scale}
Cwf0b f0b vss {0.15f*wire_scale}
Cwf1b f1b vss {0.15f*wire_scale}
Cwf2b f2b vss {0.15f*wire_scale}
Cwf3b f3b vss {0.15f*wire_scale}
Cwf4b f4b vss {0.15f*wire_scale}
Cwf5b f5b vss {0.15f*wire_scale}
Cwf6b f6b vss {0.15f*wire_scale}
Cwf7b f7b vss {0.15f*wire_scale}
Cwf8b f8b vss {0.15f*wire_scale}
Cwip0 ip0 vss {1f*wire_scale}
Cwip1 ip1 vss {1f*wire_scale}
Cwip2 ip2 vss {1f*wire_scale}
Cwip3 ip3 vss {1f*wire_scale}
Cwip4 ip4 vss {1f*wire_scale}
Cwip5 ip5 vss {1f*wire_scale}
Cwip6 ip6 vss {1f*wire_scale}
Cwip7 ip7 vss {1f*wire_scale}
Cwip8 ip8 vss {1f*wire_scale}
Cwf0 f0 vss {1f*wire_scale}
Cwf1 f1 vss {1f*wire_scale}
Cwf2 f2 vss {1f*wire_scale}
Cwf3 f3 vss {1f*wire_scale}
Cwf4 f4 vss {1f*wire_scale}
Cwf5 f5 vss {1f*wire_scale}
Cwf6 f6 vss {1f*wire_scale}
Cwf7 f7 vss {1f*wire_scale}
Cwf8 f8 vss {1f*wire_scale}
.ends spacing_core

* Device names follow dll_cp and dll_pfd, so these devices draw the same offsets as in the macro.
.subckt spacing_pump_diode icp vdd
Nrefd icp icp vdd vdd pmos_lvt l=40n nfin=12 $ 12 fins: the pump's reference diode, 4 units of 3 fins
.ends spacing_pump_diode

.subckt spacing_pfd_inputs ref fb vdd vss
Nri1 refn ref vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: as in dll_pfd
Nri2 refn ref vss vss nmos_rvt l=20n nfin=1 $ 1 fin: as in dll_pfd
Nfi1 fbn fb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: as in dll_pfd
Nfi2 fbn fb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: as in dll_pfd
Nrs1 ri ref vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: as in dll_pfd
Nrs2 ri ref vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as in dll_pfd
Nfs1 fi fb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: as in dll_pfd
Nfs2 fi fb vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as in dll_pfd
Cwrefn refn vss {0.15f*wire_scale}
Cwfbn fbn vss {0.15f*wire_scale}
Cwri ri vss {0.15f*wire_scale}
Cwfi fi vss {0.15f*wire_scale}
.ends spacing_pfd_inputs

* supplies: the macro's own, and the bench's for its drivers
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input clock, 15 ps edges through a kit buffer
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch

* band code
Vband0 band0_src 0 {b0*vdd}
xband0buf 0 vbench band0_src band0 BUFx2_ASAP7_75t_R_sch
Vband1 band1_src 0 {b1*vdd}
xband1buf 0 vbench band1_src band1 BUFx2_ASAP7_75t_R_sch

* line gate, opened at release
Vline_en line_en_src 0 PULSE(0 {vdd} {release} 10p 10p 1 2)
xline_enbuf 0 vbench line_en_src line_en BUFx2_ASAP7_75t_R_sch

* other controls, all low
Vlow low_src 0 0
xpfd_enbuf 0 vbench low_src pfd_en BUFx2_ASAP7_75t_R_sch
xpsel0buf 0 vbench low_src psel0 BUFx2_ASAP7_75t_R_sch
xpsel1buf 0 vbench low_src psel1 BUFx2_ASAP7_75t_R_sch

* spacing_flat is spacing_core flattened by the script, every transistor with its own threshold offset.
xdut clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 line_en pfd_en psel0 psel1 vdd 0 spacing_flat
Cph0 ph0 0 2f
Cph1 ph1 0 2f
Cph2 ph2 0 2f
Cph3 ph3 0 2f
Cph4 ph4 0 2f
Cph5 ph5 0 2f
Cph6 ph6 0 2f
Cph7 ph7 0 2f

* The filter is held by a source at the lock voltage, so the pump and the PFD stay out of the measurement.
Vhold xdut.vctrl 0 {vhold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdut.d0) v(xdut.d8)
tran 0.1p $&tstop 0 $&tmax uic
wrdata spacing.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdut.d0) v(xdut.d8)
.endc
.end
