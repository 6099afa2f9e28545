* interpolator first edges after named code changes, output restorers fed from the held line
.include corner.inc
.options method=trap
.options klu

* Set by benches/interp.py: the input period, the held filter voltage and band of the line that the replay
* comes from, the step limit and the run's end.
.param period=250p
.param vctrl=0.35
.param bit0=0
.param bit1=0
.param tstop=20n
.param tmax=5p
.csparam tstop={tstop}
.csparam tmax={tmax}

* supplies: the macro's own, and the bench's for its drivers
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input clock, 15 ps edges through a kit buffer, as in interp.sp
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch

* band, and the line gate open as in the held line
Vband0 band0_src 0 {vdd*bit0}
xband0buf 0 vbench band0_src band0 BUFx2_ASAP7_75t_R_sch
Vband1 band1_src 0 {vdd*bit1}
xband1buf 0 vbench band1_src band1 BUFx2_ASAP7_75t_R_sch
Vline_en line_en_src 0 {vdd}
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

* interpolator code, PWL sources from the script as in interp.sp
.include icode.inc
xicode0buf 0 vbench icode0_src icode0 BUFx2_ASAP7_75t_R_sch
xicode1buf 0 vbench icode1_src icode1 BUFx2_ASAP7_75t_R_sch
xicode2buf 0 vbench icode2_src icode2 BUFx2_ASAP7_75t_R_sch
xicode3buf 0 vbench icode3_src icode3 BUFx2_ASAP7_75t_R_sch
xicode4buf 0 vbench icode4_src icode4 BUFx2_ASAP7_75t_R_sch
xicode5buf 0 vbench icode5_src icode5 BUFx2_ASAP7_75t_R_sch

* macro and its loads
* capvane is the macro as the script cuts it for this deck: the line keeps only its output restorers, and
* the regulator, pump, detectors, divider, false-lock circuit and window leave their input devices as loads.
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
Vhold xdut.vctrl 0 {vctrl}

* held line
* Both halves of every tap and vreg repeat one period of the held full-line run at the same corner, so the
* restorers switch on the line's own edges. replay.inc comes from the script.
.include replay.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_out) v(xdut.iout) v(xdut.ip0) v(xdut.ip1) v(xdut.ip2) v(xdut.ip3) v(xdut.ip4) v(xdut.ip5) v(xdut.ip6) v(xdut.ip7) v(icode0) v(icode1) v(icode2) v(icode3) v(icode4) v(icode5)
tran 0.5p $&tstop 0 $&tmax uic
wrdata interp.txt v(clk_in) v(clk_out) v(xdut.iout) v(xdut.ip0) v(xdut.ip1) v(xdut.ip2) v(xdut.ip3) v(xdut.ip4) v(xdut.ip5) v(xdut.ip6) v(xdut.ip7) v(icode0) v(icode1) v(icode2) v(icode3) v(icode4) v(icode5)
rusage all
.endc
.end
