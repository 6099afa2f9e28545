Analog core operating point: bias, regulator and an idle pump
.include corner.inc

Vdd vdd 0 {vdd}

* The running line draws about 150 uA from vreg, so a resistor stands for it and the regulator starts near
* its running output.
.param band=0
.param vctrl=0.3
.param line_load=3300
Vctrl vctrl 0 {vctrl}
Rline vreg 0 {line_load}
xbias nbias vlo vmid vhi vpre vdd 0 vdd 0 dll_bias
* band bits (b0, b1) tied to vdd or ground
.if (band == 0)
xldo vctrl vreg icp 0 0 nbias vdd 0 dll_ldo
xcp 0 vdd 0 vdd vctrl icp 0 0 nbias vpre 0 vdd 0 dll_cp
.elseif (band == 1)
xldo vctrl vreg icp vdd 0 nbias vdd 0 dll_ldo
xcp 0 vdd 0 vdd vctrl icp vdd 0 nbias vpre 0 vdd 0 dll_cp
.elseif (band == 2)
xldo vctrl vreg icp 0 vdd nbias vdd 0 dll_ldo
xcp 0 vdd 0 vdd vctrl icp 0 vdd nbias vpre 0 vdd 0 dll_cp
.else
xldo vctrl vreg icp vdd vdd nbias vdd 0 dll_ldo
xcp 0 vdd 0 vdd vctrl icp vdd vdd nbias vpre 0 vdd 0 dll_cp
.endif

.control
set num_threads=1
op
print all
.endc
.end
