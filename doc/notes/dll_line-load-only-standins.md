# dll_line: load-only restorer stand-ins

Of the 24 restorers in `dll_line`, 11 drive something: the output restorers `xb0` to `xb8` and the detector
restorers `xd0` and `xd8`. The other 13 (`xz1` to `xz7`, `xzpre`, `xbpre`, `xzfirst`, `xbfirst`, `xldum` and
`xlbum`) are there only so that every tap pair sees the same load, Miller charge of the input pair included.
They are now `dll_tapload`, the input half of `dll_tapbuf`: the same tail, input pair and 20k loads, so `xa`
and `xb` swing as in the whole restorer, and the first and balancing inverters' gates as MOS capacitors
(drain and source on their rail). It has no output, so nothing in it switches rail to rail. It is real
hardware, a layout dummy beside each tap.

The tail and input pair keep `dll_tapbuf`'s one-fin instances and device names, so a mismatch seed draws them
the same offsets as before. The three `Nin` gates are one 3-fin capacitor (`Nin`), like `Ndn`, because a
capacitor's offset does not matter.

| | transistors |
|---|---|
| `dll_tapbuf` | 16 |
| `dll_tapload` | 10 |
| `dll_line`, flattened | 868 before, 790 now |
| `capvane`, flattened with its phase buffers | 1,655 before, 1,577 now |

The counts come from `benches/mismatch.py` (`flatten`) on the cells and the kit's `BUFx2_ASAP7_75t_R`, as the
spacing bench flattens them. The wire loads on the old stand-ins' outputs (`zpre`, `bpre`, `zfirst`,
`bfirst`, `z1` to `z7`) went with those nodes. The dummy stage's restorer outputs `dld` and `dlb` no longer
exist either.

## How close the load is

`benches/dev/dll_tapload_tb.sp` drives four copies of a five-stage slice of the line in band 0 from a fixed
`vreg`. The first tap of each copy carries an output restorer plus one extra load: a whole restorer (a, the
reference), `dll_tapload` (b), the input half with its inverters kept and their outputs open (c), or nothing
(d). The deck was run with each corner's header from the CI run of 668552e, at a 0.5 ps step limit, on the
cells of ce3f0de (schematic).

| corner, `vreg` | tap crossing, b / c / d (fs) | next stage's output, b / c / d (fs) |
|---|---|---|
| tt, 0.40 V | -1.5 / +0.2 / -1,215 | +13.7 to +19.0 / -3.3 to +2.0 / -2,126 |
| tt, 0.55 V | -0.6 / +0.1 / -618 | +11.0 / -1.2 / -981 |
| ss_hot, 0.40 V | -1.0 / +0.1 / -1,398 | +18.0 to +24.0 / -3.8 to +2.2 / -2,191 |
| ss_hot, 0.55 V | -0.7 / +0.1 / -787 | +9.9 to +11.2 / -2.8 to -1.6 / -1,174 |
| ff_cold, 0.40 V | -1.4 / +0.2 / -1,084 | +9.1 to +12.2 / -2.5 to +0.6 / -2,024 |
| ff_cold, 0.55 V | -0.5 / +0.1 / -514 | +10.2 to +10.9 / -0.8 to 0.0 / -851 |

The tap itself crosses within 1.5 fs of its time with a whole restorer. The stage after it is 9 to 24 fs
slower, about 1% of what the whole load is worth there. The capacitors lack the inverters' Miller
charge, so the tap's halves take a slightly different shape after the crossing, which the next stage's
inverters see. The stage after that shows the same shift and adds nothing, so the effect does not build up
beyond one stage.

In the line this makes every stage whose input tap carries a stand-in about 15 fs slower. Taps 1 to 7 do,
tap 0 does not, so stage 1 is the one left out. The line bench's deck at tt, band 0, `vctrl` 0.2 V (its point
p0, rerun with all taps saved) gives these shifts of each stage's delay, rising and falling output:

| stage | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| shift (fs) | -0.9 / -3.2 | +17.3 / +14.8 | +14.2 / +18.5 | +20.9 / +11.1 | +13.1 / +15.7 | +16.8 / +13.6 | +21.5 / +18.9 | +24.0 / +6.6 |

Swapping only `xz1` to `xz7` gives the whole 129 / 92 fs on tap 0 to tap 8. The first stages' stand-ins move
every tap alike, and the dummy stage's move tap 8 by less than 1 fs.

## Benches

Every run below is `signoff sim signoff/capvane.toml BENCH --corner C --out build/si-BENCH-C` with
`CAPVANE_JOBS=2`, schematic, on ce3f0de (the line at tt on a78f12a, whose cells differ only in comments). The
reference is the CI run of 668552e with the whole restorers. That run's time step collapsed in many decks,
which were then run again at a 1 ps limit, while no deck collapsed on the new cells. Where that happened the
comparison below also gives the new deck rerun at 1 ps, so both sides use the same step.

| figure | limit | 668552e | now | moved |
|---|---|---|---|---|
| line tt, tap 0 to tap 8 delay over the 20 points (ps) | | 172.78 to 481.56 | 172.83 to 481.69 | +0.05 to +0.15 |
| line tt, `delay_min_ps`, `delay_floor_ps` | at most 250, at least 125 | 172.78 | 172.83 | +0.05 |
| line tt, `delay_max_ps` | at least 333 | 481.56 | 481.69 | +0.13 |
| line tt, `delay_min_offset_ps` / `delay_max_offset_ps` | at most 250 / at least 333 | 181.93 / 421.59 | 181.99 / 421.70 | +0.06 / +0.11 |
| line tt, `band_overlap_pct` | at least 10 | 77.81 | 77.82 | +0.01 |
| line ff_cold, the 6 points both ran at 3.125 ps (ps) | | | | +0.04 to +0.11 |
| line ff_cold, the 14 points the CI ran at 1 ps, new decks also at 1 ps (ps) | | | | +0.04 to +0.11 |
| line ff_cold, `delay_min_ps`, `delay_floor_ps` | at most 250, at least 125 | 137.99 | 138.03 | +0.04 |
| line ff_cold, `delay_max_ps` | at least 333 | 359.03 | 359.09 | +0.06 |
| line ff_cold, `delay_max_offset_ps` | at least 333 | 312.08 | 312.15 | +0.07, still missed |
| spacing tt, `error_ps` (seed 1118, interval 5 in both) | at most 4 | 2.471 | 2.444 | -0.027 |
| spacing tt, `sigma_ps` / `nominal_error_ps` | | 0.925 / 0.076 | 0.928 / 0.072 | |
| spacing tt, seeds locked | 20 | 20 | 20 | |
| spacing tt, intervals of seeds 1102, 1103, 1117, 1118, new decks at 1 ps (ps) | | | | -0.03 to +0.03 |
| interp tt, `tap_skew_ps` (3 GHz) | at most 0.5 | 0.196 | 0.198 | +0.002 |
| interp tt, tap skew of each code, 3 / 4 GHz (ps) | | | | -0.003 to +0.004 / -0.001 to 0 |
| interp tt, `dnl_3g_lsb` | at most 0.5 | 0.1587 | 0.1581 | -0.0006 |
| interp tt, `dnl_4g_lsb` (code 40 in both) | at most 0.5 | 0.4083 | 0.4285 | +0.0202 |
| interp tt, `dnl_4g_lsb`, both 4 GHz decks at 1 ps | at most 0.5 | 0.3646 | 0.3645 | -0.0001 |
| interp tt, every code's delay at 4 GHz, both decks at 1 ps (ps) | | | | +0.015 to +0.030 |

The line's delay rises by 0.03 to 0.07% at every point, as the stage shifts above predict. At the ff_cold points
where the CI used 1 ps and the new run 3.125 ps, the bench's own figures differ by up to +0.96 ps and its K by
up to 14 ps/V, which is the step and not the cell. With the decks at the CI's 1 ps the points moved by +0.04
to +0.11 ps like the rest. The same holds for the spacing bench: its intervals moved by up to 0.16 ps and a
seed's error by up to 0.084 ps on the seeds whose CI runs collapsed, and by 0.03 ps and 0.017 ps once the new
decks ran at the same 1 ps.

At 4 GHz every interpolator code moved by +0.013 to +0.031 ps, except codes 5, 6 and 37 to 40, which moved by
-0.166 to +0.218 ps in alternating directions from one code to the next. That is the bench's 2.5 ps step, not
the load. Both 4 GHz measurement decks (the CI's and ours, each with its own lock point) were run again at a
1 ps limit and read with the bench's own `measure_run`. There every code moved by +0.015 to +0.030 ps and
`dnl_4g_lsb` by -0.0001 LSB. Note that the 1 ps decks give 0.365 LSB where the bench's step gives 0.408 and
0.428, so the row's margin at 4 GHz depends on the step by about 0.05 LSB.

## CPU

| bench, corner | 668552e `cpu_s` | now `cpu_s` | decks that collapsed, before / now |
|---|---|---|---|
| line, tt | 477.5 | 458.2 | 0 / 0 |
| line, ff_cold | 1,010.9 | 423.7 | 14 / 0 |
| spacing, tt | 1,074.6 | 572.3 | 13 / 0 |
| interp, tt | 2,010.2 | 1,539.6 | 0 / 0 |
| model, tt | 955.6 | 409.6 | 3 / 0 |
| model, ss_hot | 457.6 | 342.8 | 0 / 0 |
| model, ff_cold | 1,231.8 | 473.5 | 5 / 0 |

Run side by side on this machine, the line bench's deck of p0 at tt took 19.3 s of CPU with the whole
restorers and 15.7 to 15.9 s with `dll_tapload`, about 18% less. The line bench at tt, where no deck collapsed
in either run, printed only 4% less, and the interpolator and the model at ss_hot, also without collapses,
23% and 25% less. The CI run and these runs saw different loads on the machine, so those ratios are a guide.
Most of the rest comes from decks that no longer collapse. The collapses were at the benches' own drivers
(`clk_in`, the clock's kit buffer, `band0`), not at a restorer, and we have not found why they stopped, so
another cell change could bring them back.

## What else was tried

The input half with the inverters kept as inverters (copy c above) matches the whole restorer to 4 fs at the
next stage. In the line deck of p0 at tt it moved tap 0 to tap 8 by +15 / -18 fs instead of +129 / +94 fs, but
its `mid` and `dmid` nodes swing rail to rail, and the deck took 17.8 s against 15.7 s with the capacitors.
We kept the capacitors because the 15 fs a stage is a small part of every margin above.

The dev testbench's restorer outputs (`aout`, `ro2`, `ro3`) later got 2 fF loads each, because a bare restorer
output is what collapsed the time step in the line (note "Benches: time step collapse at the dummy's restorer
outputs"). Rerun at tt with the CI header of f35fc88, every shift in it moved by 1 fs at most (copy b: tap -1.2
/ -1.4 fs, next stage +14.1 / +18.0 fs).
