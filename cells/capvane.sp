* capvane: eight-phase DLL macro, analog core with the logic's controls brought out as pins
.subckt capvane clk_in clk_out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div
+ band0 band1 line_en pfd_en fu_en pre_en psel0 psel1
+ icode0 icode1 icode2 icode3 icode4 icode5 bypass fl_active early_late vdd vss

* receiver, gate and divider
xin clk_in line_en pfd_en gp gn clk refen vdd vss dll_inbuf
xdiv clk clk_div vdd vss dll_div8

* The leading stage inverts, so the gate's complement drives its true input. Tap 0 then rests low with the
* gate shut and rises with clk_in, which is the edge the PFD and the early/late flop compare.
xline gn gp band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 r8 vreg vdd vss dll_line

* regulator, bias, pump and filter
xldo vctrl vreg icp band0 band1 nbias vdd vss dll_ldo
xbias nbias vlo vmid vhi vpre psel0 psel1 vdd vss dll_bias
xcp up upb dn dnb vctrl icp band0 band1 nbias vpre pre_en vdd vss dll_cp

* detectors
xpfd r0 r8 pfd_en refen fu up upb dn dnb vdd vss dll_pfd
xfl r1 r2 r3 r4 r5 r6 r7 fu_en fl_active fu vdd vss dll_falselock
xel r0 r8 early_late vdd vss dll_earlylate

* phase output
xint r0 r1 r2 r3 r4 r5 r6 r7 icode0 icode1 icode2 icode3 icode4 icode5 nbias iout vdd vss dll_interp
xout iout clk bypass clk_out vdd vss dll_outbuf

* phase pins
xph0 vss vdd r0 ph0 BUFx2_ASAP7_75t_R
xph1 vss vdd r1 ph1 BUFx2_ASAP7_75t_R
xph2 vss vdd r2 ph2 BUFx2_ASAP7_75t_R
xph3 vss vdd r3 ph3 BUFx2_ASAP7_75t_R
xph4 vss vdd r4 ph4 BUFx2_ASAP7_75t_R
xph5 vss vdd r5 ph5 BUFx2_ASAP7_75t_R
xph6 vss vdd r6 ph6 BUFx2_ASAP7_75t_R
xph7 vss vdd r7 ph7 BUFx2_ASAP7_75t_R

* Tap 8 drives no phase pin, so a buffer input stands in for one to keep its load equal to the others.
xph8 vss vdd r8 ph8 BUFx2_ASAP7_75t_R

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
Cwph8 ph8 vss {0.15f*wire_scale}
.ends capvane
