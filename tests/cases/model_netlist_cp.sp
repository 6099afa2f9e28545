* netlist excerpt with the pump's filter capacitor
.subckt dll_bias nbias vlo vmid vhi vpre s0 s1 vdd vss
Cfilt vlo vss {1p*cap_scale}
.ends dll_bias
.subckt dll_cp up upb dn dnb vctrl icp b0 b1 nbias vpre pre_en vdd vss
Cidle idle vss {20f*cap_scale}
Cfilt vctrl vss {150f*cap_scale}
.ends
