* capvane: eight-phase DLL macro, analog core with the logic's controls brought out as pins
.subckt capvane clk_in clk_out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div
+ band0 band1 line_en pfd_en fu_en pre_en psel0 psel1
+ icode0 icode1 icode2 icode3 icode4 icode5 bypass fl_active early_late vc_low vc_high vdd vss

* receiver, gate and divider
xin clk_in line_en pfd_en gp gn clk refen vdd vss dll_inbuf
xdiv clk clk_div vdd vss dll_div8

* The line inverts from its input to tap 0, so the gate's complement drives its true input. Tap 0 then rests low with the
* gate shut and rises with clk_in, which is the edge the PFD and the early/late flop compare.
xline gn gp band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 r8 d0 d8 vreg vdd vss dll_line

* regulator, bias, pump and filter
xldo vctrl vreg icp band0 band1 nbias vdd vss dll_ldo
xbias nbias vlo vmid vhi vpre psel0 psel1 vdd vss dll_bias
xcp up upb dn dnb vctrl icp band0 band1 nbias vpre pre_en vdd vss dll_cp

* detectors
xpfd d0 d8 pfd_en refen fu up upb dn dnb vdd vss dll_pfd
xfl f0 f6 line_en fu_en fl_active fu vdd vss dll_falselock
xflr d0 d8 e0 e8 vss dll_flop_routes
xel e0 e8 early_late vdd vss dll_earlylate
xwin vctrl vlo vhi nbias vc_low vc_high vdd vss dll_vwin

* phase output
xint ip0 ip1 ip2 ip3 ip4 ip5 ip6 ip7 icode0 icode1 icode2 icode3 icode4 icode5 nbias iout vdd vss dll_interp
xout iout clk bypass clk_out vdd vss dll_outbuf

* phase pins
* Two kit buffers in parallel drive each pin. Each buffer's devices carry their own threshold offsets, so the
* pair halves the variance that the buffers add to a phase interval, for 0.53 fF more on every restored tap.
xph0 vss vdd r0 ph0 BUFx2_ASAP7_75t_R
xph0b vss vdd r0 ph0 BUFx2_ASAP7_75t_R
xph1 vss vdd r1 ph1 BUFx2_ASAP7_75t_R
xph1b vss vdd r1 ph1 BUFx2_ASAP7_75t_R
xph2 vss vdd r2 ph2 BUFx2_ASAP7_75t_R
xph2b vss vdd r2 ph2 BUFx2_ASAP7_75t_R
xph3 vss vdd r3 ph3 BUFx2_ASAP7_75t_R
xph3b vss vdd r3 ph3 BUFx2_ASAP7_75t_R
xph4 vss vdd r4 ph4 BUFx2_ASAP7_75t_R
xph4b vss vdd r4 ph4 BUFx2_ASAP7_75t_R
xph5 vss vdd r5 ph5 BUFx2_ASAP7_75t_R
xph5b vss vdd r5 ph5 BUFx2_ASAP7_75t_R
xph6 vss vdd r6 ph6 BUFx2_ASAP7_75t_R
xph6b vss vdd r6 ph6 BUFx2_ASAP7_75t_R
xph7 vss vdd r7 ph7 BUFx2_ASAP7_75t_R
xph7b vss vdd r7 ph7 BUFx2_ASAP7_75t_R

* Tap 8 drives no phase pin, so buffer inputs stand in for a pair to keep its load equal to the others.
xph8 vss vdd r8 ph8 BUFx2_ASAP7_75t_R
xph8b vss vdd r8 ph8 BUFx2_ASAP7_75t_R

* interpolator input buffers
* Two inverters keep the phase muxes, whose load changes with the code, off the restorers. The copy on r8
* drives nothing and keeps r8's load equal to the others.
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
* One on every restored tap, whichever taps the false-lock circuit uses, so r0 to r8 stay equally loaded.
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
Cwup up vss {0.15f*wire_scale}
Cwupb upb vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
Cwdnb dnb vss {0.15f*wire_scale}
Cwfu fu vss {0.15f*wire_scale}
Cwiout iout vss {0.5f*wire_scale}
Cwvclow vc_low vss {0.15f*wire_scale}
Cwvchigh vc_high vss {0.15f*wire_scale}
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

* buffered taps routed to the interpolator and the false-lock circuit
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
.ends capvane
