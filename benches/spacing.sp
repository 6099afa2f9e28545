* Capvane adjacent-phase spacing, macro cut to the parts that set or load a phase edge, filter held at 4 GHz lock
.include corner.inc

.param period=250p
.param clock_delay=165p
.param first_rise=40p
.param first_high=40p
.param release=250p
.param vhold=0.35
.param b0=0
.param b1=0
.param tstop=1.5n
.param tmax=2.5p
.csparam tstop={tstop}
.csparam tmax={tmax}
.options method=trap
.options klu

* supplies: the macro's own, and the bench's for its drivers
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input clock, 15 ps edges through a kit buffer, after one short pulse that takes the enable
Vclk clk_src clk_first PULSE(0 {vdd} {clock_delay} 15p 15p {period/2-15p} {period})
Vfirst clk_first 0 PULSE(0 {vdd} {first_rise} 15p 15p {first_high} 1)
xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch

* band code
Vband0 band0_src 0 {b0*vdd}
xband0buf 0 vbench band0_src band0 BUFx2_ASAP7_75t_R_sch
Vband1 band1_src 0 {b1*vdd}
xband1buf 0 vbench band1_src band1 BUFx2_ASAP7_75t_R_sch

* line gate, opened at release
Vline_en line_en_src 0 PULSE(0 {vdd} {release} 10p 10p 1 2)
xline_enbuf 0 vbench line_en_src line_en BUFx2_ASAP7_75t_R_sch

* controls of the kept blocks, all low
Vlow low_src 0 0
xpfd_enbuf 0 vbench low_src pfd_en BUFx2_ASAP7_75t_R_sch
xpsel0buf 0 vbench low_src psel0 BUFx2_ASAP7_75t_R_sch
xpsel1buf 0 vbench low_src psel1 BUFx2_ASAP7_75t_R_sch

* Controls that reach only the input devices of cut blocks share one low driver.
xrestbuf 0 vbench low_src rest_low BUFx2_ASAP7_75t_R_sch

* spacing_flat is the cut macro flattened by the script, every transistor with its own threshold offset.
xdut clk_in clk_out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div band0 band1 line_en pfd_en rest_low rest_low psel0
+ psel1 rest_low rest_low rest_low rest_low rest_low rest_low rest_low fl_active early_late vc_low vc_high vdd 0
+ spacing_flat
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
