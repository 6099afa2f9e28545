* Capvane spacing: regulator and bias operating point with per-device threshold offsets at a held vctrl
.include corner.inc

.param vhold=0.35
.param b0=0
.param b1=0
.param line_load=3300

* Instance names follow the macro, so each device draws the offset it has in the macro.
.subckt spacing_regulator vctrl vreg icp nbias band0 band1 vdd vss
xldo vctrl vreg icp band0 band1 nbias vdd vss dll_ldo
xbias nbias vlo vmid vhi vpre vss vss vdd vss dll_bias
xcp icp vdd spacing_pump_diode
Cwvreg vreg vss {2f*wire_scale}
Cwicp icp vss {0.5f*wire_scale}
Cwnbias nbias vss {2f*wire_scale}
.ends spacing_regulator

.subckt spacing_pump_diode icp vdd
Nrefd icp icp vdd vdd pmos_lvt l=40n nfin=12 $ 12 fins: the pump's reference diode, 4 units of 3 fins
.ends spacing_pump_diode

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
