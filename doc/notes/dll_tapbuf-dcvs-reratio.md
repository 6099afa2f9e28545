# dll_tapbuf: a re-ratioed DCVS shifter stays single-ended

The old restorer was a DCVS shifter whose 2-fin input NMOS, with its gate at `vreg`, fought a 1-fin PMOS
pull-up. We tried keeping that structure and moving its trip point down the rising tap: three one-fin input
devices a side, each pull-up made of two one-fin rvt PMOS in series, and an output PMOS of three one-fin
instances (commit 2e3b444). It missed, and the PMOS pair with resistor loads replaced it (note "dll_tapbuf:
the restorer follows the tap crossing").

The trip point did move. One device at a time at +10 mV, in a short dev deck of ten line stages at a fixed
`vreg` of 0.5 V (tt, band 1, 31.6 ps a stage) with the restorer on tap 3 and the phase buffer's load behind
it, the delay to the phase pin moved as follows:

| device group | old cell, one device (ps) | DCVS attempt, one instance (ps) | DCVS attempt, whole group (ps) |
|---|---|---|---|
| input NMOS on the rising side (`Nna`) | 1.30 | 0.25 | 0.44 |
| pull-up on the rising side (`Npa`) | 0.43 | 0.08 | 0.12 |
| output PMOS (`Nop`) | 0.42 | 0.10 | 0.17 |
| sigma of one restorer | 1.44 | | 0.49 |

The changes add in quadrature over every instance for the sigma. The input NMOS still carries
most of the variance, because the cell trips when `inp` alone passes a level set by that device's threshold,
not where `inp` crosses `inn`. The complementary input (`Nnb`) moved the edge by 0.007 ps. Three fins a side
also load every tap more than the old two, which made a stage 1.1 ps slower in the dev deck.

On the spacing bench (`signoff sim signoff/capvane.toml spacing --corner tt --out build/tapbuf-a2-tt`,
schematic, commit 2e3b444) the worst of the 19 seeds that locked was 3.77 ps (seed 1112, interval 5), the
sigma of one interval 1.42 ps and the nominal error 0.51 ps. Seed 1107 was not held by any band: band 0 gave
254.5 ps at `vhi`, because the heavier taps slowed the line. The PMOS pair gave 3.48 ps, a sigma of 1.18 ps and
all 20 seeds locked on the same bench, so the DCVS attempt was dropped.
