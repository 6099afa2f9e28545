* Test input for the logic bench: a cell folder whose fingerprint a parameter file can carry
.subckt dll_pair a b
R1 a b {1k*res_scale}
C1 b 0 {1f*cap_scale}
.ends
