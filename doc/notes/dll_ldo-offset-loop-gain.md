# dll_ldo: loop gain after the level shift

Replacing the feedback divider by the level shift (note "dll_ldo: offset through a level shift") raised the regulator's feedback factor from 0.5 to about 0.8, so its own loop gain and crossover grew by about 1.7 at every corner. Two netlists met the offset row and missed a regulator row.

The first (18f397e) kept 2.6 pF and 70 ohm on `vreg`. At ff_cold the closed-loop bandwidth doubled to 11 to 13 GHz and the phase margin fell to 39.4 degrees (band 3 at `vmid`). Its level shift also ran near the slvt ZTC point, where the smaller current at ss_hot (resistors at 1.2) lowered `vreg` at `vlo` by 5 to 6 mV against the old cell. Band 3 at `vlo` then lost edges at ss_hot, so K was not measured there and the bench printed no bandwidth ratio.

The second (6b1d83f) ran the followers a little above the ZTC point (14k instead of 24k), which lifted `vreg` at ss_hot `vlo` back to 0.389 V, and put 4.4 pF with 41 ohm on `vreg` to cut the crossover. The phase margin at ff_cold came back to 56.3 degrees, but at ss_hot the bandwidth at `vlo` fell to 174 MHz (band 3) and 191 MHz (band 0), where the amplifier has least gain, and the ratio to the loop's 106 MHz was 1.64.

## Figures

Regulator bench (`signoff sim signoff/capvane.toml regulator --corner C`), schematic:

| netlist | corner | bandwidth ratio (at least 2) | phase margin, deg (at least 45) |
|---|---|---|---|
| bd3d212, before | tt | 11.21 | 68.65 |
| bd3d212, before | ss_hot | 3.695 | 97.83 |
| bd3d212, before | ff_cold | 39.38 | 52.07 |
| 18f397e, 2.6 pF, 70 ohm | tt | 41.28 | 54.26 |
| 18f397e | ss_hot | none (band 3 lost edges at `vlo`) | 76.24 |
| 18f397e | ff_cold | 72.98 | 39.40 |
| 6b1d83f, 4.4 pF, 41 ohm | ss_hot | 1.639 | 92.22 |
| 6b1d83f | ff_cold | 42.40 | 56.26 |

Both met the offset row (regoffset bench, worst of 20 seeds): 19.77, 19.88 and 19.67 mV at tt, ss_hot and ff_cold for 18f397e, and 20.56, 21.34 and 20.09 mV for 6b1d83f.

## Fix

The capacitor sits between the two: 3.4 pF with 54 ohm keeps the same zero. A lower loop gain from a smaller amplifier tail was tried in DC and lost regulation at ss_hot `vlo`, where the load diodes then sit 60 mV below the level the gate driver needs.

## With the new line loads

The new restorers and stages load the line more, and with them 3.4 pF and 54 ohm left 1.948 of bandwidth ratio at
ss_hot (`signoff sim signoff/capvane.toml regulator --corner ss_hot`, schematic, the cells of 32e6059). Two
smaller capacitors were run at ss_hot and ff_cold on copies of those cells:

| output network | ss_hot ratio | ss_hot phase margin (deg) | ff_cold ratio | ff_cold phase margin (deg) |
|---|---|---|---|---|
| 3.4 pF, 54 ohm | 1.948 | 89.44 | 47.31 | 50.59 |
| 3.0 pF, 75 ohm | 2.130 | 88.61 | 64.49 | 41.53 |
| 3.1 pF, 59 ohm | 2.124 | 88.16 | 51.98 | 48.01 |

The larger resistor costs phase at ff_cold, so the cell keeps the zero of 70 ohm and 2.6 pF and takes 3.1 pF with
59 ohm. Both ends are now within 10% of their limits, so a further load on the line needs a faster amplifier
at ss_hot `vlo` rather than another capacitor.
