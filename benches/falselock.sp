False-lock detector against the line delay, one input frequency and duty cycle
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

* Tap 6 rises 6/8 of the line delay after tap 0. The script sets every time as a 7-digit number, because
* the same edges computed here at full precision collapsed the time step of a run at 1.95 T at tt.
.param period=250p
.param high=110p
.param tap6=562.5p
Vt0 t0_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {high} {period})
xt0 0 vbench t0_src t0 BUFx2_ASAP7_75t_R_sch
Cwt0 t0 0 {1f*wire_scale}
Vt6 t6_src 0 PULSE(0 {vdd} {tap6} {edge} {edge} {high} {period})
xt6 0 vbench t6_src t6 BUFx2_ASAP7_75t_R_sch
Cwt6 t6 0 {1f*wire_scale}
xfl t0 t6 line_en fu_en fl fu vdd 0 dll_falselock
Cfl fl 0 {1f*cap_scale}
Cfu fu 0 {1f*cap_scale}

.param stop=1.8n
.param max_step=5p
.csparam tstop={stop}
.csparam tmax={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fl) v(fu)
tran 0.5e-12 $&tstop 0 $&tmax uic
wrdata falselock.txt v(fl) v(fu)
.endc
.end
