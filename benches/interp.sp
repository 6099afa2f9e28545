* interpolator phase over all 64 codes, line held in lock
.include corner.inc
.options method=trap
.options klu

* Set by benches/interp.py: the input period, the filter voltage and band that hold d8 - d0 at one period,
* the step limit and the run's end. The line's release is counted in periods of the deck's own period, so
* that it falls exactly on a clock source edge.
.param period=250p
.param vctrl=0.35
.param bit0=0
.param bit1=0
.param release_cycles=2
.param tstop=20n
.param tmax=5p
.param release={release_cycles*period}
.csparam tstop={tstop}
.csparam tmax={tmax}

* supplies: the macro's own, and the bench's for its drivers
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input clock, 15 ps edges through a kit buffer
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch

* band and line gate
Vband0 band0_src 0 {vdd*bit0}
xband0buf 0 vbench band0_src band0 BUFx2_ASAP7_75t_R_sch
Vband1 band1_src 0 {vdd*bit1}
xband1buf 0 vbench band1_src band1 BUFx2_ASAP7_75t_R_sch
Vline_en line_en_src 0 PULSE(0 {vdd} {release} 10p 10p 1 2)
xline_enbuf 0 vbench line_en_src line_en BUFx2_ASAP7_75t_R_sch

* controls at rest
Vpfd_en pfd_en_src 0 0
xpfd_enbuf 0 vbench pfd_en_src pfd_en BUFx2_ASAP7_75t_R_sch
Vfu_en fu_en_src 0 0
xfu_enbuf 0 vbench fu_en_src fu_en BUFx2_ASAP7_75t_R_sch
Vpre_en pre_en_src 0 0
xpre_enbuf 0 vbench pre_en_src pre_en BUFx2_ASAP7_75t_R_sch
Vpsel0 psel0_src 0 0
xpsel0buf 0 vbench psel0_src psel0 BUFx2_ASAP7_75t_R_sch
Vpsel1 psel1_src 0 0
xpsel1buf 0 vbench psel1_src psel1 BUFx2_ASAP7_75t_R_sch
Vbypass bypass_src 0 0
xbypassbuf 0 vbench bypass_src bypass BUFx2_ASAP7_75t_R_sch

* interpolator code
* The six sources come from the script as PWL, since the code changes at a different offset of the input
* cycle in different parts of the run. Each change is the middle of a 10 ps edge.
.include icode.inc
xicode0buf 0 vbench icode0_src icode0 BUFx2_ASAP7_75t_R_sch
xicode1buf 0 vbench icode1_src icode1 BUFx2_ASAP7_75t_R_sch
xicode2buf 0 vbench icode2_src icode2 BUFx2_ASAP7_75t_R_sch
xicode3buf 0 vbench icode3_src icode3 BUFx2_ASAP7_75t_R_sch
xicode4buf 0 vbench icode4_src icode4 BUFx2_ASAP7_75t_R_sch
xicode5buf 0 vbench icode5_src icode5 BUFx2_ASAP7_75t_R_sch

* macro and its loads
* capvane is the macro as the script cuts it, without the blocks whose outputs the bench never reads.
xdut clk_in clk_out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div band0 band1 line_en pfd_en fu_en pre_en
+ psel0 psel1 icode0 icode1 icode2 icode3 icode4 icode5 bypass fl_active early_late vc_low vc_high vdd 0 capvane
Cclk_out clk_out 0 10f
Cclk_div clk_div 0 3f
Cph0 ph0 0 2f
Cph1 ph1 0 2f
Cph2 ph2 0 2f
Cph3 ph3 0 2f
Cph4 ph4 0 2f
Cph5 ph5 0 2f
Cph6 ph6 0 2f
Cph7 ph7 0 2f
Cfl fl_active 0 1f
Cel early_late 0 1f
Cvcl vc_low 0 1f
Cvch vc_high 0 1f

* The filter is held by a source at the voltage that puts the line at one period, so the pump and the PFD
* stay out of the measurement.
Vhold xdut.vctrl 0 {vctrl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_out) v(xdut.iout) v(xdut.ip0) v(xdut.ip1) v(xdut.ip2) v(xdut.ip3) v(xdut.ip4) v(xdut.ip5) v(xdut.ip6) v(xdut.ip7) v(icode0) v(icode1) v(icode2) v(icode3) v(icode4) v(icode5) v(xdut.xline.tap0p) v(xdut.xline.tap0n) v(xdut.xline.tap8p) v(xdut.xline.tap8n) v(xdut.vreg) v(xdut.d0) v(xdut.d8) v(xdut.xline.tap1p) v(xdut.xline.tap1n) v(xdut.xline.tap2p) v(xdut.xline.tap2n) v(xdut.xline.tap3p) v(xdut.xline.tap3n) v(xdut.xline.tap4p) v(xdut.xline.tap4n) v(xdut.xline.tap5p) v(xdut.xline.tap5n) v(xdut.xline.tap6p) v(xdut.xline.tap6n) v(xdut.xline.tap7p) v(xdut.xline.tap7n)
tran 0.5p $&tstop 0 $&tmax uic
wrdata interp.txt v(clk_in) v(clk_out) v(xdut.iout) v(xdut.ip0) v(xdut.ip1) v(xdut.ip2) v(xdut.ip3) v(xdut.ip4) v(xdut.ip5) v(xdut.ip6) v(xdut.ip7) v(icode0) v(icode1) v(icode2) v(icode3) v(icode4) v(icode5) v(xdut.xline.tap0p) v(xdut.xline.tap0n) v(xdut.xline.tap8p) v(xdut.xline.tap8n) v(xdut.vreg) v(xdut.d0) v(xdut.d8) v(xdut.xline.tap1p) v(xdut.xline.tap1n) v(xdut.xline.tap2p) v(xdut.xline.tap2n) v(xdut.xline.tap3p) v(xdut.xline.tap3n) v(xdut.xline.tap4p) v(xdut.xline.tap4n) v(xdut.xline.tap5p) v(xdut.xline.tap5n) v(xdut.xline.tap6p) v(xdut.xline.tap6n) v(xdut.xline.tap7p) v(xdut.xline.tap7n)
rusage all
.endc
.end
