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
* Each pin has the kit BUFx2's devices and fins, built from one-fin instances. The threshold offset is drawn
* per instance, so the pin's delay error averages over them, with the kit cell's load on the restored tap.
* A single kit buffer's first NMOS moved ph6 by 0.55 ps for 10 mV at tt.
Nph0an1 ph0b r0 vss vss nmos_rvt l=20n nfin=1 $ the kit cell's 2-fin input, one of two
Nph0an2 ph0b r0 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph0ap1 ph0b r0 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph0ap2 ph0b r0 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph0bn1 ph0 ph0b vss vss nmos_rvt l=20n nfin=1 $ the kit cell's 6-fin output, one of six
Nph0bn2 ph0 ph0b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bn3 ph0 ph0b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bn4 ph0 ph0b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bn5 ph0 ph0b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bn6 ph0 ph0b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bp1 ph0 ph0b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bp2 ph0 ph0b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bp3 ph0 ph0b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bp4 ph0 ph0b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bp5 ph0 ph0b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph0bp6 ph0 ph0b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1an1 ph1b r1 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph1an2 ph1b r1 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph1ap1 ph1b r1 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph1ap2 ph1b r1 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph1bn1 ph1 ph1b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bn2 ph1 ph1b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bn3 ph1 ph1b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bn4 ph1 ph1b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bn5 ph1 ph1b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bn6 ph1 ph1b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bp1 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bp2 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bp3 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bp4 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bp5 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph1bp6 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2an1 ph2b r2 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph2an2 ph2b r2 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph2ap1 ph2b r2 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph2ap2 ph2b r2 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph2bn1 ph2 ph2b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bn2 ph2 ph2b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bn3 ph2 ph2b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bn4 ph2 ph2b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bn5 ph2 ph2b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bn6 ph2 ph2b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bp1 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bp2 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bp3 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bp4 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bp5 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph2bp6 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3an1 ph3b r3 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph3an2 ph3b r3 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph3ap1 ph3b r3 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph3ap2 ph3b r3 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph3bn1 ph3 ph3b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bn2 ph3 ph3b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bn3 ph3 ph3b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bn4 ph3 ph3b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bn5 ph3 ph3b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bn6 ph3 ph3b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bp1 ph3 ph3b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bp2 ph3 ph3b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bp3 ph3 ph3b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bp4 ph3 ph3b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bp5 ph3 ph3b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph3bp6 ph3 ph3b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4an1 ph4b r4 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph4an2 ph4b r4 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph4ap1 ph4b r4 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph4ap2 ph4b r4 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph4bn1 ph4 ph4b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bn2 ph4 ph4b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bn3 ph4 ph4b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bn4 ph4 ph4b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bn5 ph4 ph4b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bn6 ph4 ph4b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bp1 ph4 ph4b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bp2 ph4 ph4b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bp3 ph4 ph4b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bp4 ph4 ph4b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bp5 ph4 ph4b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph4bp6 ph4 ph4b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5an1 ph5b r5 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph5an2 ph5b r5 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph5ap1 ph5b r5 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph5ap2 ph5b r5 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph5bn1 ph5 ph5b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bn2 ph5 ph5b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bn3 ph5 ph5b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bn4 ph5 ph5b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bn5 ph5 ph5b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bn6 ph5 ph5b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bp1 ph5 ph5b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bp2 ph5 ph5b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bp3 ph5 ph5b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bp4 ph5 ph5b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bp5 ph5 ph5b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph5bp6 ph5 ph5b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6an1 ph6b r6 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph6an2 ph6b r6 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph6ap1 ph6b r6 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph6ap2 ph6b r6 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph6bn1 ph6 ph6b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bn2 ph6 ph6b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bn3 ph6 ph6b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bn4 ph6 ph6b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bn5 ph6 ph6b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bn6 ph6 ph6b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bp1 ph6 ph6b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bp2 ph6 ph6b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bp3 ph6 ph6b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bp4 ph6 ph6b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bp5 ph6 ph6b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph6bp6 ph6 ph6b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7an1 ph7b r7 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph7an2 ph7b r7 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph7ap1 ph7b r7 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph7ap2 ph7b r7 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph7bn1 ph7 ph7b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bn2 ph7 ph7b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bn3 ph7 ph7b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bn4 ph7 ph7b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bn5 ph7 ph7b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bn6 ph7 ph7b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bp1 ph7 ph7b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bp2 ph7 ph7b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bp3 ph7 ph7b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bp4 ph7 ph7b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bp5 ph7 ph7b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph7bp6 ph7 ph7b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1

* Tap 8 drives no phase pin, so a copy on r8 keeps its load equal to the others.
Nph8an1 ph8b r8 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph8an2 ph8b r8 vss vss nmos_rvt l=20n nfin=1 $ as Nph0an1
Nph8ap1 ph8b r8 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph8ap2 ph8b r8 vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0an1
Nph8bn1 ph8 ph8b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bn2 ph8 ph8b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bn3 ph8 ph8b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bn4 ph8 ph8b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bn5 ph8 ph8b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bn6 ph8 ph8b vss vss nmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bp1 ph8 ph8b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bp2 ph8 ph8b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bp3 ph8 ph8b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bp4 ph8 ph8b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bp5 ph8 ph8b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1
Nph8bp6 ph8 ph8b vdd vdd pmos_rvt l=20n nfin=1 $ as Nph0bn1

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

* phase buffer parasitics
* The one-fin builds lack the kit cell's extracted parasitics. These stand-ins, with the 0.15 fF wire on the
* inner node, were fitted at tt so that each build takes the kit BUFx2's input charge (0.53 fF) from its
* restored tap and matches its delay and edges into 2 fF within 0.15 ps.
Cpph0b ph0b vss {0.55f*wire_scale}
Cpph0 ph0 vss {0.3f*wire_scale}
Cpr0 r0 vss {0.31f*wire_scale}
Cpph1b ph1b vss {0.55f*wire_scale}
Cpph1 ph1 vss {0.3f*wire_scale}
Cpr1 r1 vss {0.31f*wire_scale}
Cpph2b ph2b vss {0.55f*wire_scale}
Cpph2 ph2 vss {0.3f*wire_scale}
Cpr2 r2 vss {0.31f*wire_scale}
Cpph3b ph3b vss {0.55f*wire_scale}
Cpph3 ph3 vss {0.3f*wire_scale}
Cpr3 r3 vss {0.31f*wire_scale}
Cpph4b ph4b vss {0.55f*wire_scale}
Cpph4 ph4 vss {0.3f*wire_scale}
Cpr4 r4 vss {0.31f*wire_scale}
Cpph5b ph5b vss {0.55f*wire_scale}
Cpph5 ph5 vss {0.3f*wire_scale}
Cpr5 r5 vss {0.31f*wire_scale}
Cpph6b ph6b vss {0.55f*wire_scale}
Cpph6 ph6 vss {0.3f*wire_scale}
Cpr6 r6 vss {0.31f*wire_scale}
Cpph7b ph7b vss {0.55f*wire_scale}
Cpph7 ph7 vss {0.3f*wire_scale}
Cpr7 r7 vss {0.31f*wire_scale}
Cpph8b ph8b vss {0.55f*wire_scale}
Cpph8 ph8 vss {0.3f*wire_scale}
Cpr8 r8 vss {0.31f*wire_scale}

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
Cwph0b ph0b vss {0.15f*wire_scale}
Cwph1b ph1b vss {0.15f*wire_scale}
Cwph2b ph2b vss {0.15f*wire_scale}
Cwph3b ph3b vss {0.15f*wire_scale}
Cwph4b ph4b vss {0.15f*wire_scale}
Cwph5b ph5b vss {0.15f*wire_scale}
Cwph6b ph6b vss {0.15f*wire_scale}
Cwph7b ph7b vss {0.15f*wire_scale}
Cwph8b ph8b vss {0.15f*wire_scale}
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
