False-lock detector against the line delay at three duty cycles and two input frequencies
.include corner.inc
.options method=trap

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* tap source edges, reset release and first tap 0 edge
.param edge=15p
.param release=100p
.param first_edge=250p

* controls: fu_en high, line_en released before the first tap edge
Vfuen fu_en_src 0 {vdd}
xfuenbuf 0 vbench fu_en_src fu_en BUFx2_ASAP7_75t_R_sch
Vlineen line_en_src 0 PULSE(0 {vdd} {release} {edge} {edge} 1 2)
xlineenbuf 0 vbench line_en_src line_en BUFx2_ASAP7_75t_R_sch

* Each case has its own input period and high time, and tap 6 rises 6/8 of its line delay after tap 0.
* The script sets them as 7-digit numbers. The same edges computed here at full precision collapsed the
* time step of the run at 1.95 T at tt.

* d40
.param period_d40=250p
.param high_d40=85p
.param tap6_d40=562.5p
Vt0_d40 t0_d40_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {high_d40} {period_d40})
xt0_d40 0 vbench t0_d40_src t0_d40 BUFx2_ASAP7_75t_R_sch
Cwt0_d40 t0_d40 0 {1f*wire_scale}
Vt6_d40 t6_d40_src 0 PULSE(0 {vdd} {tap6_d40} {edge} {edge} {high_d40} {period_d40})
xt6_d40 0 vbench t6_d40_src t6_d40 BUFx2_ASAP7_75t_R_sch
Cwt6_d40 t6_d40 0 {1f*wire_scale}
xfl_d40 t0_d40 t6_d40 line_en fu_en fl_d40 fu_d40 vdd 0 dll_falselock
Cfl_d40 fl_d40 0 {1f*cap_scale}
Cfu_d40 fu_d40 0 {1f*cap_scale}

* d50
.param period_d50=250p
.param high_d50=110p
.param tap6_d50=562.5p
Vt0_d50 t0_d50_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {high_d50} {period_d50})
xt0_d50 0 vbench t0_d50_src t0_d50 BUFx2_ASAP7_75t_R_sch
Cwt0_d50 t0_d50 0 {1f*wire_scale}
Vt6_d50 t6_d50_src 0 PULSE(0 {vdd} {tap6_d50} {edge} {edge} {high_d50} {period_d50})
xt6_d50 0 vbench t6_d50_src t6_d50 BUFx2_ASAP7_75t_R_sch
Cwt6_d50 t6_d50 0 {1f*wire_scale}
xfl_d50 t0_d50 t6_d50 line_en fu_en fl_d50 fu_d50 vdd 0 dll_falselock
Cfl_d50 fl_d50 0 {1f*cap_scale}
Cfu_d50 fu_d50 0 {1f*cap_scale}

* d60
.param period_d60=250p
.param high_d60=135p
.param tap6_d60=562.5p
Vt0_d60 t0_d60_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {high_d60} {period_d60})
xt0_d60 0 vbench t0_d60_src t0_d60 BUFx2_ASAP7_75t_R_sch
Cwt0_d60 t0_d60 0 {1f*wire_scale}
Vt6_d60 t6_d60_src 0 PULSE(0 {vdd} {tap6_d60} {edge} {edge} {high_d60} {period_d60})
xt6_d60 0 vbench t6_d60_src t6_d60 BUFx2_ASAP7_75t_R_sch
Cwt6_d60 t6_d60 0 {1f*wire_scale}
xfl_d60 t0_d60 t6_d60 line_en fu_en fl_d60 fu_d60 vdd 0 dll_falselock
Cfl_d60 fl_d60 0 {1f*cap_scale}
Cfu_d60 fu_d60 0 {1f*cap_scale}

* 3g_d50
.param period_3g_d50=333.3333p
.param high_3g_d50=151.6667p
.param tap6_3g_d50=562.5p
Vt0_3g_d50 t0_3g_d50_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {high_3g_d50} {period_3g_d50})
xt0_3g_d50 0 vbench t0_3g_d50_src t0_3g_d50 BUFx2_ASAP7_75t_R_sch
Cwt0_3g_d50 t0_3g_d50 0 {1f*wire_scale}
Vt6_3g_d50 t6_3g_d50_src 0 PULSE(0 {vdd} {tap6_3g_d50} {edge} {edge} {high_3g_d50} {period_3g_d50})
xt6_3g_d50 0 vbench t6_3g_d50_src t6_3g_d50 BUFx2_ASAP7_75t_R_sch
Cwt6_3g_d50 t6_3g_d50 0 {1f*wire_scale}
xfl_3g_d50 t0_3g_d50 t6_3g_d50 line_en fu_en fl_3g_d50 fu_3g_d50 vdd 0 dll_falselock
Cfl_3g_d50 fl_3g_d50 0 {1f*cap_scale}
Cfu_3g_d50 fu_3g_d50 0 {1f*cap_scale}

.param stop=2.25n
.param max_step=1p
.csparam tstop={stop}
.csparam tmax={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fl_d40) v(fu_d40) v(fl_d50) v(fu_d50) v(fl_d60) v(fu_d60) v(fl_3g_d50) v(fu_3g_d50)
tran 0.5e-12 $&tstop 0 $&tmax uic
wrdata falselock.txt v(fl_d40) v(fu_d40) v(fl_d50) v(fu_d50) v(fl_d60) v(fu_d60) v(fl_3g_d50) v(fu_3g_d50)
.endc
.end
