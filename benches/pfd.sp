* dll_pfd bench: detector restorers into the PFD, pump switch gates as its load
.include corner.inc

* err is fb's lag behind ref on the first edge, and fb's period is longer by step, so the lag grows by step a cycle
.param fin=4e9
.param err=0
.param step=0
.param cycles=8

* the restorers' inputs swing to vline, vreg at the corner's lock point, which the script sets
.param vline=0.5
.param vchannel=0.33
.param per={1/fin} t0=100p
* enable before the first tap edge, refen while ref is high, so the PFD opens on the second edge
.param ten={t0-0.2*per} trefen={t0+0.3*per} tstop={t0+(cycles+0.7)*per}
.csparam tstop={tstop}

* supplies: the macro's, the drivers' and the line swing into the restorers
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vline vline 0 {vline}

* line taps at vreg swing, 15 ps edges through kit buffers
Vrefp refp_src 0 PULSE(0 {vline} {t0} 15p 15p {per/2-15p} {per})
Vrefn refn_src 0 PULSE({vline} 0 {t0} 15p 15p {per/2-15p} {per})
Vfbp fbp_src 0 PULSE(0 {vline} {t0+err} 15p 15p {(per+step)/2-15p} {per+step})
Vfbn fbn_src 0 PULSE({vline} 0 {t0+err} 15p 15p {(per+step)/2-15p} {per+step})
xrefp 0 vline refp_src tap0p BUFx2_ASAP7_75t_R_sch
xrefn 0 vline refn_src tap0n BUFx2_ASAP7_75t_R_sch
xfbp 0 vline fbp_src tap8p BUFx2_ASAP7_75t_R_sch
xfbn 0 vline fbn_src tap8n BUFx2_ASAP7_75t_R_sch

* detector restorers d0 and d8, and the early/late flop behind its own routes from dll_line.sp
xd0 tap0p tap0n ref vline vdd 0 dll_tapbuf
xd8 tap8p tap8n fb vline vdd 0 dll_tapbuf
xflr ref fb e0 e8 0 dll_flop_routes
xel e0 e8 early_late vdd 0 dll_earlylate
Cwd0 ref 0 {1f*wire_scale}
Cwd8 fb 0 {1f*wire_scale}
Cel early_late 0 1f

* controls: enable, then refen while ref is high, force-up held low
Ven en_src 0 PULSE(0 {vdd} {ten} 10p 10p 1 2)
Vrefen refen_src 0 PULSE(0 {vdd} {trefen} 10p 10p 1 2)
Vfu fu_src 0 0
xen 0 vbench en_src en BUFx2_ASAP7_75t_R_sch
xrefen 0 vbench refen_src refen BUFx2_ASAP7_75t_R_sch
xfu 0 vbench fu_src fu BUFx2_ASAP7_75t_R_sch

xpfd ref fb en refen fu up upb dn dnb vdd 0 dll_pfd

* pump steering switches of dll_cp as gate load, channels held near a mid-window filter voltage
Vchannel channel 0 {vchannel}
Nsup channel upb channel vdd pmos_slvt l=20n nfin=16 $ 16 fins: gate of the pump's Nsup
Nsui channel up channel vdd pmos_slvt l=20n nfin=16 $ 16 fins: gate of the pump's Nsui
Nsdn channel dn channel 0 nmos_slvt l=20n nfin=12 $ 12 fins: gate of the pump's Nsdn
Nsdi channel dnb channel 0 nmos_slvt l=20n nfin=12 $ 12 fins: gate of the pump's Nsdi

* wires from the PFD to the pump, as in the macro
Cwup up 0 {0.15f*wire_scale}
Cwupb upb 0 {0.15f*wire_scale}
Cwdn dn 0 {0.15f*wire_scale}
Cwdnb dnb 0 {0.15f*wire_scale}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(dn) v(upb) v(dnb)
tran 0.1p $&tstop 0 5e-13 uic
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(upb) v(dnb)
.endc
.end
