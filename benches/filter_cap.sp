Filter node capacitance in every band with the pump steered idle
.include corner.inc

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
xlowbuf 0 vbench low_src low BUFx2_ASAP7_75t_R_sch
xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch

* filter held at one level, read far below the loop's bandwidth
.param level=0.3
.param cap_hz=10meg
Vsweep sweep 0 dc {level} ac 1

* band 0
Vmc0 sweep vctrl0 0
xldo0 vctrl0 vreg0 icp0 low low nbias0 vdd 0 dll_ldo
xbias0 nbias0 vlo0 vmid0 vhi0 vpre0 low low vdd 0 dll_bias
xcp0 low high low high vctrl0 icp0 low low nbias0 vpre0 low vdd 0 dll_cp

* band 1
Vmc1 sweep vctrl1 0
xldo1 vctrl1 vreg1 icp1 high low nbias1 vdd 0 dll_ldo
xbias1 nbias1 vlo1 vmid1 vhi1 vpre1 low low vdd 0 dll_bias
xcp1 low high low high vctrl1 icp1 high low nbias1 vpre1 low vdd 0 dll_cp

* band 2
Vmc2 sweep vctrl2 0
xldo2 vctrl2 vreg2 icp2 low high nbias2 vdd 0 dll_ldo
xbias2 nbias2 vlo2 vmid2 vhi2 vpre2 low low vdd 0 dll_bias
xcp2 low high low high vctrl2 icp2 low high nbias2 vpre2 low vdd 0 dll_cp

* band 3
Vmc3 sweep vctrl3 0
xldo3 vctrl3 vreg3 icp3 high high nbias3 vdd 0 dll_ldo
xbias3 nbias3 vlo3 vmid3 vhi3 vpre3 low low vdd 0 dll_bias
xcp3 low high low high vctrl3 icp3 high high nbias3 vpre3 low vdd 0 dll_cp

.csparam ac_hz={cap_hz}

.control
set num_threads=1
ac lin 1 $&ac_hz $&ac_hz
let cap_b0 = imag(i(vmc0))/(2*pi*$&ac_hz)
let cap_b1 = imag(i(vmc1))/(2*pi*$&ac_hz)
let cap_b2 = imag(i(vmc2))/(2*pi*$&ac_hz)
let cap_b3 = imag(i(vmc3))/(2*pi*$&ac_hz)
print cap_b0
print cap_b1
print cap_b2
print cap_b3
.endc
.end
