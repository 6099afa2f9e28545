Line delay against the filter voltage through the receiver, the line and the regulator
.include corner.inc
.options method=trap

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input clock, 15 ps edges through a kit buffer
.param period=250p
.param clock_delay=125p
.param clock_high=110p
Vclk clk_src 0 PULSE(0 {vdd} {clock_delay} 15p 15p {clock_high} {period})
xclkbuf 0 vbench clk_src clk_in BUFx4_ASAP7_75t_R_sch

* line held shut until release
.param release=500p
Vline line_src 0 PULSE(0 {vdd} {release} 10p 10p 1 2)
xlinebuf 0 vbench line_src line_en BUFx2_ASAP7_75t_R_sch
Vlow low 0 0
Vhigh high_src 0 {vdd}
xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch

* receiver, line, regulator and bias
* The node names carry the copy index 0, which the operating point's initial conditions use.
.param band=0
.param vctrl=0.3
Vctrl0 vctrl0 0 {vctrl}
xin0 clk_in line_en low gp0 gn0 clk0 refen0 vdd 0 dll_inbuf
* band bits (b0, b1) from the high driver or the low rail
.if (band == 0)
xline0 gn0 gp0 low low r0_0 r1_0 r2_0 r3_0 r4_0 r5_0 r6_0 r7_0 r8_0 d0_0 d8_0 vreg0 vdd 0 dll_line
xldo0 vctrl0 vreg0 vdd low low nbias0 vdd 0 dll_ldo
.elseif (band == 1)
xline0 gn0 gp0 high low r0_0 r1_0 r2_0 r3_0 r4_0 r5_0 r6_0 r7_0 r8_0 d0_0 d8_0 vreg0 vdd 0 dll_line
xldo0 vctrl0 vreg0 vdd high low nbias0 vdd 0 dll_ldo
.elseif (band == 2)
xline0 gn0 gp0 low high r0_0 r1_0 r2_0 r3_0 r4_0 r5_0 r6_0 r7_0 r8_0 d0_0 d8_0 vreg0 vdd 0 dll_line
xldo0 vctrl0 vreg0 vdd low high nbias0 vdd 0 dll_ldo
.else
xline0 gn0 gp0 high high r0_0 r1_0 r2_0 r3_0 r4_0 r5_0 r6_0 r7_0 r8_0 d0_0 d8_0 vreg0 vdd 0 dll_line
xldo0 vctrl0 vreg0 vdd high high nbias0 vdd 0 dll_ldo
.endif
xbias0 nbias0 vlo0 vmid0 vhi0 vpre0 low low vdd 0 dll_bias

* output restorer loads
Cr0_0 r0_0 0 2f
Cr1_0 r1_0 0 2f
Cr2_0 r2_0 0 2f
Cr3_0 r3_0 0 2f
Cr4_0 r4_0 0 2f
Cr5_0 r5_0 0 2f
Cr6_0 r6_0 0 2f
Cr7_0 r7_0 0 2f
Cr8_0 r8_0 0 2f

.param time_step=2.5p
.param stop=3n
.param max_step=2.5p
.csparam tstep={time_step}
.csparam tstop={stop}
.csparam tmax={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xline0.tap0p) v(xline0.tap8p) v(vreg0)
tran $&tstep $&tstop 0 $&tmax uic
wrdata linechar.txt v(xline0.tap0p) v(xline0.tap8p) v(vreg0)
.endc
.end
