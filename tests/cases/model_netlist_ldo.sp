* regulator output with its series resistor, for the model bench's netlist reader
.subckt dll_ldo vctrl vreg icp b0 b1 nbias vdd vss
Cout vesr vss {2.6p*cap_scale} $ output capacitor
Resr vreg vesr {70*res_scale} $ series resistor
Rfix vreg vfb 12k
.ends dll_ldo
