* dll_ldo dev testbench with the line as its load: load step at line start, then a vctrl step
.include header.sp
.include kit.sp
.include ../../cells/dll_bias.sp
.include ../../cells/dll_stage.sp
.include ../../cells/dll_tapbuf.sp
.include ../../cells/dll_tapload.sp
.include ../../cells/dll_line.sp
.include ../../cells/dll_ldo.sp

.param vc=0.32 rload=1e9 fin=4e9 tstart=3n tstep=9n
.param per={1/fin}

* supplies, the regulator on its own source so its current can be read
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* filter voltage through the filter's own capacitor, small step at tstep for the loop check
Vc vcsrc 0 PWL(0 {vc} {tstep} {vc} {tstep+20p} {vc+0.02}) AC 1
Rc vcsrc vctrl 1k
Cf vctrl 0 {150f*cap_scale}

* pump mirror diode at icp
Nicpd icpd icpd vdd vdd pmos_lvt l=40n nfin=4
Vicp icpd icp 0

xbias nbias vlo vmid vhi vpre 0 0 vdd 0 dll_bias
xldo vctrl vreg icp 0 0 nbias vddl 0 dll_ldo
Cwvreg vreg 0 {2f*wire_scale}
Cwnbias nbias 0 {2f*wire_scale}

* DC load for the table (1 mA at 0.5 V), open in the line runs
Rload vreg 0 {rload}

* line as the switching load, clock through kit buffers from tstart
Vckp ckp 0 PULSE(0 {vdd} {tstart} 10p 10p {per/2-10p} {per})
Vckn ckn 0 PULSE({vdd} 0 {tstart} 10p 10p {per/2-10p} {per})
xbgp 0 vdd ckp gp BUFx2_ASAP7_75t_R
xbgn 0 vdd ckn gn BUFx2_ASAP7_75t_R
xline gp gn 0 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 d0 d8 vreg vdd 0 dll_line
Cr0 r0 0 {4f*cap_scale}
Cr1 r1 0 {4f*cap_scale}
Cr2 r2 0 {4f*cap_scale}
Cr3 r3 0 {4f*cap_scale}
Cr4 r4 0 {4f*cap_scale}
Cr5 r5 0 {4f*cap_scale}
Cr6 r6 0 {4f*cap_scale}
Cr7 r7 0 {4f*cap_scale}
Cr8 r8 0 {4f*cap_scale}

* No operating point converges with the line in the deck, so the run starts with uic. vreg and the
* filter voltage are preset. The regulator itself still needs about 8 ns to start from zero.
.ic v(vreg)=0.5 v(vctrl)={vc}
.options method=trap rshunt=1e9
.control
set num_threads=1
set noaskquit



tran 1p 14n 0 1p uic
if length(time) < 2
  echo "Error: transient did not start"
  quit 1
end
let tend = time[length(time)-1]
if tend < 13.9n
  echo "Error: transient stopped at $&tend"
  quit 1
end
meas tran vreg_idle avg v(vreg) from=2n to=2.9n
meas tran vreg_run avg v(vreg) from=7n to=8.9n
meas tran vreg_min min v(vreg) from=3n to=6n
meas tran ripple_pp pp v(vreg) from=8n to=8.9n
meas tran iline avg i(Vddl) from=7n to=8.9n
meas tran icp_run avg i(Vicp) from=7n to=8.9n
meas tran vreg_after avg v(vreg) from=12.5n to=13.9n
meas tran vreg_peak max v(vreg) from=9n to=13n
let droop_mv = (vreg_idle - vreg_min)*1000
let step_mv = (vreg_after - vreg_run)*1000
let over_pct = (vreg_peak - vreg_after)/(vreg_after - vreg_run)*100
let iline_ua = -iline*1e6
let icp_run_ua = icp_run*1e6
echo "vreg_idle = $&vreg_idle"
echo "vreg_run = $&vreg_run"
echo "supply_ua_run = $&iline_ua"
echo "icp_ua_run = $&icp_run_ua"
echo "ripple_mv_pp = $&ripple_pp"
echo "load_step_droop_mv = $&droop_mv"
echo "vctrl_step_response_mv = $&step_mv"
echo "vctrl_step_overshoot_pct = $&over_pct"
wrdata ldo_tran.txt v(vreg) v(vctrl) v(xldo.gate)
quit
.endc
.end
