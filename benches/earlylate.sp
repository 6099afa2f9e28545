Early/late flop and PFD on the same detector taps
.include corner.inc

* skew is d8 minus d0 at the sources, so a positive skew means tap 8 late
.param period=250p
.param skew=0
.param start=100p
.param edge=15p
.param cycles=3

* the restorers' inputs swing to vline, vreg at the corner's lock point, which the script sets
.param vline=0.5

.csparam tstop={start+(cycles-1)*period+0.7*period}

* supplies: the cells' own, the tap drivers' at the line level, the control drivers'
Vdd vdd 0 {vdd}
Vline vline 0 {vline}
Vbench vbench 0 {vdd}

* differential taps 0 and 8 through kit buffers on the line supply
Vt0p s0p 0 PULSE(0 {vline} {start} {edge} {edge} {period/2-edge} {period})
Vt0n s0n 0 PULSE({vline} 0 {start} {edge} {edge} {period/2-edge} {period})
Vt8p s8p 0 PULSE(0 {vline} {start+skew} {edge} {edge} {period/2-edge} {period})
Vt8n s8n 0 PULSE({vline} 0 {start+skew} {edge} {edge} {period/2-edge} {period})
xb0p 0 vline s0p tap0p BUFx2_ASAP7_75t_R_sch
xb0n 0 vline s0n tap0n BUFx2_ASAP7_75t_R_sch
xb8p 0 vline s8p tap8p BUFx2_ASAP7_75t_R_sch
xb8n 0 vline s8n tap8n BUFx2_ASAP7_75t_R_sch

* detector restorers, as in dll_line
xd0 tap0p tap0n d0 vline vdd 0 dll_tapbuf
xd8 tap8p tap8n d8 vline vdd 0 dll_tapbuf

* PFD controls: enabled, reference open, no force-up
Ven en_src 0 {vdd}
Vrefen refen_src 0 {vdd}
Vfu fu_src 0 0
xenbuf 0 vbench en_src en BUFx2_ASAP7_75t_R_sch
xrefenbuf 0 vbench refen_src refen BUFx2_ASAP7_75t_R_sch
xfubuf 0 vbench fu_src fu BUFx2_ASAP7_75t_R_sch

* the PFD on d0 and d8, and the flop at the far ends of its own routes from dll_line.sp
xpfd d0 d8 en refen fu up upb dn dnb vdd 0 dll_pfd
xflr d0 d8 e0 e8 0 dll_flop_routes
xel e0 e8 early_late vdd 0 dll_earlylate

* pump steering gates, as in dll_cp
Nlup vdd upb vdd vdd pmos_slvt l=20n nfin=16 $ 16 fins: the pump's source switch to the filter
Nlui vdd up vdd vdd pmos_slvt l=20n nfin=16 $ 16 fins: the pump's source switch to the idle node
Nldn 0 dn 0 0 nmos_slvt l=20n nfin=12 $ 12 fins: the pump's sink switch to the filter
Nldi 0 dnb 0 0 nmos_slvt l=20n nfin=12 $ 12 fins: the pump's sink switch to the idle node

* logic input on early_late
xlogic 0 vdd early_late logic_in BUFx2_ASAP7_75t_R_sch

* wire loads, as in the macro and dll_line
Cwtap0p tap0p 0 {0.15f*wire_scale}
Cwtap0n tap0n 0 {0.15f*wire_scale}
Cwtap8p tap8p 0 {0.15f*wire_scale}
Cwtap8n tap8n 0 {0.15f*wire_scale}
Cwd0 d0 0 {1f*wire_scale}
Cwd8 d8 0 {1f*wire_scale}
Cwup up 0 {0.15f*wire_scale}
Cwupb upb 0 {0.15f*wire_scale}
Cwdn dn 0 {0.15f*wire_scale}
Cwdnb dnb 0 {0.15f*wire_scale}
Cwel early_late 0 {0.15f*wire_scale}
Cwlogic logic_in 0 {0.15f*wire_scale}

* Against 0.5 ps, a 1 ps step limit moved the PFD's zero by 0.004 ps and the flop's threshold by less than
* 0.001 ps at tt, for 40% less CPU a run.
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d0) v(d8) v(up) v(dn) v(early_late)
tran 0.1p $&tstop 0 1p uic
wrdata earlylate.txt v(d0) v(d8) v(up) v(dn) v(early_late)
.endc
.end
