Window comparator trip points against vlo and vhi
.include corner.inc

Vdd vdd 0 {vdd}
Vwin vddwin 0 {vdd}
Vctrl vctrl 0 0.3
xbias nbias vlo vmid vhi vpre 0 0 vdd 0 dll_bias
xwin vctrl vlo vhi nbias vc_low vc_high vddwin 0 dll_vwin
Cvpre vpre 0 {0.5f*wire_scale}
Clow vc_low 0 {1f*wire_scale}
Chigh vc_high 0 {1f*wire_scale}

* sweep vctrl rail to rail
.param sweep_step=0.1m
.csparam dc_stop={vdd}
.csparam dc_step={sweep_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vctrl 0 $&dc_stop $&dc_step
wrdata window_dc.txt v(vc_low) v(vc_high) v(vlo) v(vhi) i(vwin) i(vctrl)
.endc
.end
