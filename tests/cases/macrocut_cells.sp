* two small leaf cells for the macro cutter's tests
.subckt dll_probe in en out vdd vss
Nip mid in vdd vdd pmos_lvt l=20n nfin=2
Nin mid in vss vss nmos_lvt l=20n nfin=3
Nop out mid vdd vdd pmos_lvt l=20n nfin=4
Non out mid vss vss nmos_lvt l=20n nfin=4
Npass mid en out vss nmos_lvt l=20n nfin=1
.ends dll_probe

.subckt dll_floating in out vdd vss
Nib out in vss deep nmos_lvt l=20n nfin=1
.ends dll_floating
