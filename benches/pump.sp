Pump currents against the filter voltage in every band
.include corner.inc

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
xlowbuf 0 vbench low_src low BUFx2_ASAP7_75t_R_sch
xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch

* filter voltage swept over the window
* 241 points, so a current read between two of them is off by far less than the mismatch we judge
.param sweep_low=0.2
.param sweep_high=0.45
.param sweep_points=241
.param sweep_step={(sweep_high-sweep_low)/(sweep_points-1)}
Vsweep sweep 0 {(sweep_low+sweep_high)/2}

* one pump a band steers its source into the filter node, another its sink
* band 0, up
Vmup0 sweep vctrlup0 0
xldoup0 vctrlup0 vregup0 icpup0 low low nbiasup0 vdd 0 dll_ldo
xbiasup0 nbiasup0 vloup0 vmidup0 vhiup0 vpreup0 low low vdd 0 dll_bias
xcpup0 high low low high vctrlup0 icpup0 low low nbiasup0 vpreup0 low vdd 0 dll_cp
* band 0, dn
Vmdn0 sweep vctrldn0 0
xldodn0 vctrldn0 vregdn0 icpdn0 low low nbiasdn0 vdd 0 dll_ldo
xbiasdn0 nbiasdn0 vlodn0 vmiddn0 vhidn0 vpredn0 low low vdd 0 dll_bias
xcpdn0 low high high low vctrldn0 icpdn0 low low nbiasdn0 vpredn0 low vdd 0 dll_cp
* band 1, up
Vmup1 sweep vctrlup1 0
xldoup1 vctrlup1 vregup1 icpup1 high low nbiasup1 vdd 0 dll_ldo
xbiasup1 nbiasup1 vloup1 vmidup1 vhiup1 vpreup1 low low vdd 0 dll_bias
xcpup1 high low low high vctrlup1 icpup1 high low nbiasup1 vpreup1 low vdd 0 dll_cp
* band 1, dn
Vmdn1 sweep vctrldn1 0
xldodn1 vctrldn1 vregdn1 icpdn1 high low nbiasdn1 vdd 0 dll_ldo
xbiasdn1 nbiasdn1 vlodn1 vmiddn1 vhidn1 vpredn1 low low vdd 0 dll_bias
xcpdn1 low high high low vctrldn1 icpdn1 high low nbiasdn1 vpredn1 low vdd 0 dll_cp
* band 2, up
Vmup2 sweep vctrlup2 0
xldoup2 vctrlup2 vregup2 icpup2 low high nbiasup2 vdd 0 dll_ldo
xbiasup2 nbiasup2 vloup2 vmidup2 vhiup2 vpreup2 low low vdd 0 dll_bias
xcpup2 high low low high vctrlup2 icpup2 low high nbiasup2 vpreup2 low vdd 0 dll_cp
* band 2, dn
Vmdn2 sweep vctrldn2 0
xldodn2 vctrldn2 vregdn2 icpdn2 low high nbiasdn2 vdd 0 dll_ldo
xbiasdn2 nbiasdn2 vlodn2 vmiddn2 vhidn2 vpredn2 low low vdd 0 dll_bias
xcpdn2 low high high low vctrldn2 icpdn2 low high nbiasdn2 vpredn2 low vdd 0 dll_cp
* band 3, up
Vmup3 sweep vctrlup3 0
xldoup3 vctrlup3 vregup3 icpup3 high high nbiasup3 vdd 0 dll_ldo
xbiasup3 nbiasup3 vloup3 vmidup3 vhiup3 vpreup3 low low vdd 0 dll_bias
xcpup3 high low low high vctrlup3 icpup3 high high nbiasup3 vpreup3 low vdd 0 dll_cp
* band 3, dn
Vmdn3 sweep vctrldn3 0
xldodn3 vctrldn3 vregdn3 icpdn3 high high nbiasdn3 vdd 0 dll_ldo
xbiasdn3 nbiasdn3 vlodn3 vmiddn3 vhidn3 vpredn3 low low vdd 0 dll_bias
xcpdn3 low high high low vctrldn3 icpdn3 high high nbiasdn3 vpredn3 low vdd 0 dll_cp

.csparam dc_start={sweep_low}
.csparam dc_stop={sweep_high+sweep_step/2}
.csparam dc_step={sweep_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep $&dc_start $&dc_stop $&dc_step
wrdata pump.txt i(vmup0) i(vmdn0) i(vmup1) i(vmdn1) i(vmup2) i(vmdn2) i(vmup3) i(vmdn3)
.endc
.end
