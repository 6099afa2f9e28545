# dll_tapbuf: the first inverter tripped at the top of the pair's swing

The first PMOS-pair restorer read `xb` with a plain lvt inverter, one fin each side, behind 10k or 16k loads
and a 2-fin tail. Its timing did not follow the tap crossing. The pair's output only reaches about 0.45 V,
because the tail and the input device need the rest of VDD, and an lvt inverter at 0.7 V trips near 0.4 V.
The inverter thus switched at the top of the `xb` edge, where it flattens into the RC settling of the load,
and its NMOS, with at most 0.45 V of gate drive, pulled `mid` down slowly. At 10k the output never switched at
all, since `xb` stopped at 0.34 V.

One device at a time at +10 mV in the dev deck (tt, band 1, `vreg` 0.5 V, restorer on tap 3), with 16k loads:

| device | delay change at the phase pin (ps) |
|---|---|
| first inverter NMOS | 1.32 |
| tail | 0.46 |
| input device on the rising side (`Npb`, each of two) | 0.31 |
| output PMOS | 0.41 |
| sigma of one restorer | 1.56 |

A 3-fin tail with 12k loads was worse (1.96 ps), because the inverter's share grew with the faster pair. The
first inverter is now a 1-fin rvt PMOS against three one-fin slvt NMOS, which puts its threshold near the
middle of the `xb` swing where the edge is steepest, and the loads went to 20k. The same deck then gave 0.37 ps
for one restorer (note "dll_tapbuf: the restorer follows the tap crossing").
