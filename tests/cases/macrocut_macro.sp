* a small parent for the macro cutter's tests
.subckt capvane a b c vdd vss
xone a c b vdd vss dll_probe
xtwo b c vdd vss dll_floating
Rload b vss 1k
Cwa a vss {0.15f*wire_scale}
.ends capvane
