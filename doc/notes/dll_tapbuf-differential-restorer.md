# dll_tapbuf: the restorer follows the tap crossing

Each restorer is now a PMOS differential pair with its own tail and resistor loads, read by a low-threshold
inverter and an output inverter. The pair's tail current moves from one 20k load to the other as `inp` and
`inn` cross, so the edge is timed where both taps are steepest, and a device's threshold offset moves it by
that offset over the slope of the tap difference. The old DCVS shifter flipped near the top of the rising
tap on the difference of two nearly equal currents, which is where its input NMOS offset cost the most.

| device | role | size |
|---|---|---|
| `Ntail1`, `Ntail2` | tail, gate at `vss` | 2 x 1 fin rvt |
| `Npa1`, `Npa2`, `Npb1`, `Npb2` | input pair | 2 x 1 fin slvt a side |
| `Rla`, `Rlb` | loads to `vss` | 20k each, scaled by `res_scale` |
| `Nip`, `Nin1` to `Nin3` | first inverter on `xb` | 1 fin rvt against 3 x 1 fin slvt |
| `Ndp`, `Ndn` | same gate load on `xa` | 1 fin rvt, 3 fins slvt |
| `Nop1` to `Nop3`, `Non` | output inverter | 3 x 1 fin lvt, 2 fins lvt |

The tail's gate sits at `vss`, so it runs in triode with about 0.5 V of overdrive and needs no bias. Its
offset then hardly moves the current. The pair's output only swings to about 0.45 V, because the tail and
the input device need the rest of VDD. A 1-fin rvt pull-up against three slvt pull-downs puts the first
inverter's threshold near the middle of that swing (note "dll_tapbuf: the first inverter tripped at the top
of the pair's swing"). Every matched device is built from repeated one-fin instances, which average their
own offsets. The pair has two fins a side, which keeps the tap load close to the old 2-fin input NMOS.

## Offset sensitivity

A short dev deck holds `vreg` fixed (0.50 V in band 1 at tt, 0.53 V in band 0 at ss_hot, 0.46 V in band 2
at ff_cold, each about 31.2 ps a stage), drives ten line stages with every tap loaded by two restorers and
the next stage, and puts the restorer under test on tap 3 with a phase buffer, two 1-fin inverters and 1 fF
of wire behind it. Each device group gets +10 mV on one instance in turn, and the change in the delay from the
tap crossing to the phase pin's rising edge is scaled by the root of the group's instance count. The deck
was a development script of our own and is not in the repository.

| device group | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|
| tail | 0.08 | 0.14 | 0.05 |
| input pair, falling side (`Npa`) | 0.07 | 0.06 | 0.08 |
| input pair, rising side (`Npb`) | 0.27 | 0.27 | 0.27 |
| first inverter (`Nip`, `Nin`) | 0.20 | 0.34 | 0.14 |
| output inverter (`Nop`, `Non`) | 0.13 | 0.21 | 0.09 |
| sigma of one restorer | 0.37 | 0.51 | 0.33 |
| two restorers of one interval | 0.53 | 0.72 | 0.46 |
| old cell, one restorer (tt only) | 1.44 | | |

The budget for the two restorers of one interval is 0.8 ps. The ff_cold `Npa` entry is from the same deck
without the two new wire loads on `tail` and `dmid`, because its run in the final deck failed to measure.
The rising side carries more than the falling side, because the triode tail lets the current of the side
that turns on follow its own gate more than the pair's difference.

## Spacing

The spacing bench (`signoff sim signoff/capvane.toml spacing --corner C --out build/tapbuf-...`, schematic)
ran on commit 8a31c5a at tt (`build/tapbuf-b7-tt`) and on f09fe2f, with the same cell, at ss_hot and ff_cold
(`build/tapbuf-b7-spacing-ss_hot`, `build/tapbuf-b7-spacing-ff_cold`). The line stages and phase buffers are
unchanged, so the worst seed still misses 4 ps at ss_hot, where six seeds are not held inside the window by
any band as before.

| corner | worst error (ps) | seed | interval | sigma (ps) | seeds locked | before: worst, sigma (ps) |
|---|---|---|---|---|---|---|
| tt | 3.48 | 1105 | ph7 to ph0 | 1.18 | 20 | 7.00, 2.24 |
| ss_hot | 4.16 | 1105 | ph7 to ph0 | 1.50 | 14 | 5.22, 1.93 |
| ff_cold | 3.10 | 1105 | ph7 to ph0 | 1.07 | 20 | 8.80, 2.76 |

Per interval, the worst error over the seeds and the spread of the interval over the seeds (ps):

| corner | | ph0-1 | ph1-2 | ph2-3 | ph3-4 | ph4-5 | ph5-6 | ph6-7 | ph7-0 |
|---|---|---|---|---|---|---|---|---|---|
| tt | worst | 2.15 | 1.97 | 2.11 | 2.40 | 2.30 | 3.20 | 2.62 | 3.48 |
| tt | spread | 1.09 | 1.17 | 0.92 | 1.08 | 1.19 | 1.17 | 1.21 | 1.40 |
| ss_hot | worst | 3.33 | 2.69 | 3.04 | 3.43 | 2.71 | 2.64 | 2.64 | 4.16 |
| ss_hot | spread | 1.53 | 1.36 | 1.34 | 1.33 | 1.47 | 1.24 | 1.49 | 1.80 |
| ff_cold | worst | 2.15 | 1.96 | 1.87 | 1.76 | 2.10 | 2.87 | 2.76 | 3.10 |
| ff_cold | spread | 0.99 | 1.07 | 0.90 | 0.90 | 1.02 | 1.02 | 1.06 | 1.37 |

The wrap interval is the widest at every corner, because it also carries the two detector restorers, whose
offset the loop turns into a shift of every phase against tap 0.

## Other blocks

The line bench at tt (`build/tapbuf-b7-line-tt`, f09fe2f, schematic) gives 175.4 ps at the fast end (row
`line_delay_min`, at most 250) and 488.0 ps at the slow end (`line_delay_max`, at least 333), against 176.1 and
472.5 ps in the CI run of f5214bf with the old restorer. The slow end gained, so the tap load at low `vreg` is
a little heavier than before. At ss_hot (`build/tapbuf-b7-line-ss_hot`) the fast end is 232.9 ps against
233.7 ps and the slow end 582.2 ps against 556.5 ps, and at ff_cold (`build/tapbuf-b7-line-ff_cold`) they are
137.9 ps against 138.4 ps and 365.4 ps against 352.4 ps, so both ends gained margin at every corner.

The PFD bench at ss_hot (`build/tapbuf-b7-pfd-ss_hot`, f09fe2f), which drives the PFD through two restorers,
gives a reset overlap of 9.72 ps (row `pfd_overlap`, at most 10) against 9.71 ps before, with up and down
pulses measured at zero and at 5 ps of error either way, so the restored low time lets the PFD re-arm.
In the dev deck at ss_hot the phase pin's duty cycle is 0.54 at 4 GHz.

Every restorer now draws a static tail current of 24.5 uA at tt (18.1 uA at ss_hot, 33.9 uA at ff_cold, one
cell at its DC point). The 20 restorers add 0.49 mA, or 0.34 mW at tt. The loop bench at tt
(`build/tapbuf-b7-loop-tt`, f09fe2f) gives 1.140 mW of analog power at 4 GHz (row `analog_power`, at most
3 mW) against 0.867 mW before.

The same loop run gives a static phase error of 1.76 ps at 4 GHz and 1.71 ps at 3 GHz (at most 5 ps), against
0.26 and 0.40 ps before, while the detector outputs `d0` and `d8` are 0.42 and 0.61 ps from one period. The
bench measures the line on `tap0p` and `tap8p` alone at `vreg`/2. The restorers now time on the crossing of
each tap pair, so a change along the line in how the two halves of a pair line up moves the restored edges
against that single-ended measure. The interpolator bench at tt (`build/tapbuf-b7-interp-tt`, f09fe2f) reads
the same shift as a detector tap skew of 1.86 ps (row `detector_tap_skew`, at most 0.5 ps), which misses
(note "dll_tapbuf: detector tap skew read against one half of the tap"). Its other rows at tt were 0.16 and
0.37 LSB of DNL at 3 and 4 GHz, no reversal, and 5.38 LSB for the first edge after a code change, which
missed before as well.

## Cost

| | per cell | 20 cells |
|---|---|---|
| transistors, old | 8 | 160 |
| transistors, new | 16 | 320 |
| resistors and wire capacitors, new | 2 and 5 | 40 and 100 |

The spacing bench printed 488, 495 and 702 s of CPU at tt, ss_hot and ff_cold, against 319, 285 and 347 s
in the CI run of f5214bf, with about the same runs a seed (1.60, 1.35 and 1.75). The line bench printed 362,
410 and 549 s against 637 s for all three corners, the loop bench 568 s at tt for both frequencies against
1,077 s for all six runs, and the interpolator bench 1,699 s at tt against 981 s. The machine was shared
with other runs, which raises CPU seconds, so these ratios are upper bounds. In the dev deck with 17
restorers the new cell took 1.53 to 1.55 times the CPU of the old one in back-to-back runs, with the same
1,688 time points and about the same Newton iterations (5,806 against 5,869), so the extra time goes on
evaluating the extra devices. A 13-transistor variant (one 2-fin tail, two `Nin`, two `Nop`) raised one
restorer's sigma to 0.46 ps at tt. The spacing bench now exceeds its 1,500 s allowance over the three
corners, and the line bench its 1,000 s.

## Open items

The dummy stage's stand-in loads in `dll_line` (`Nlbp`, `Nldp`, `Nlbn`, `Nldn`) still model the old 2-fin
input NMOS. They should become two 1-fin slvt PMOS gates a restorer, so that tap 8's load keeps matching
tap 0's. The detector tap skew row (interpolator bench) covers it.
