* netlist excerpt whose pump has no filter capacitor
.subckt dll_cp up upb dn dnb vctrl icp b0 b1 nbias vpre pre_en vdd vss
Cidle idle vss {20f*cap_scale}
.ends
