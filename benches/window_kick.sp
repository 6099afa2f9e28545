Window comparator kick into the filter
.include corner.inc

Vdd vdd 0 {vdd}
xbias nbias vlo vmid vhi vpre 0 0 vdd 0 dll_bias
xwin vctrl vlo vhi nbias vc_low vc_high vdd 0 dll_vwin
Cvpre vpre 0 {0.5f*wire_scale}
Clow vc_low 0 {1f*wire_scale}
Chigh vc_high 0 {1f*wire_scale}

* filter ramped up from vstart to vpeak and down again
* A constant current stands in for a slow drift of the pump, so a kick shows as a step on the ramp.
.param vstart=0.12
.param vpeak=0.53
.param slope=2e6
.param filter=150f
.param ramp_time={(vpeak-vstart)/slope}
.param ramp={filter*slope*cap_scale}
Cfilt vctrl 0 {filter*cap_scale}
Cwvctrl vctrl 0 {0.5f*wire_scale}
Iramp 0 vctrl PWL(0 {ramp} {ramp_time} {ramp} {ramp_time+1n} {-ramp} {2*ramp_time+1n} {-ramp})
.ic v(vctrl)={vstart}

* A 0.2 ns limit collapsed the step at the vlo trip, 20 ps ran through, and 40 ps runs through at tt, ss_hot and
* ff_cold with the kicks within 0.01 uV of 20 ps
.param max_step=40p
.csparam tstop={2*ramp_time}
.csparam tstep={max_step/4}
.csparam tmax={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
wrdata window_kick.txt v(vctrl) v(vc_low) v(vc_high)
.endc
.end
