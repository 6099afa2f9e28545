* Capvane spacing: regulator and bias operating point with per-device threshold offsets at a held vctrl
.include corner.inc

.param vhold=0.35
.param b0=0
.param b1=0
.param line_load=3300

* Instance names follow the macro, so each device draws the offset it has in the macro. The pump is idle,
* and spacing_pump_loads holds the devices that the spacing deck's cut leaves of it.
.subckt spacing_regulator vctrl vreg icp nbias band0 band1 vdd vss
xldo vctrl vreg icp band0 band1 nbias vdd vss dll_ldo
xbias nbias vlo vmid vhi vpre vss vss vdd vss dll_bias
xcp vss vdd vss vdd vctrl icp band0 band1 nbias vpre vss vdd vss spacing_pump_loads
.ends spacing_regulator

Vdd vdd 0 {vdd}
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vhold vctrl 0 {vhold}

* The running line draws about 150 uA from vreg, so a resistor stands for it.
Rline vreg 0 {line_load}

* spacing_flat is spacing_regulator flattened by the script, every transistor with its own threshold offset.
xdut vctrl vreg icp nbias band0 band1 vdd 0 spacing_flat

.control
set num_threads=1
op
print all
.endc
.end
