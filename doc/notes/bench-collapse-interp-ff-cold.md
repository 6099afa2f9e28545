# Benches: the interpolator's 4 GHz run still collapses at ff_cold

After the dummy's bare restorer outputs went (notes "Benches: time step collapse at the dummy's restorer
outputs" and "dll_line: load-only restorer stand-ins"), the line, spacing, regulator, model, compare, loop, PFD
and early/late benches ran without a collapse at the corners tried. The interpolator bench at ff_cold did not.
Its 4 GHz measurement run (`signoff sim signoff/capvane.toml interp --corner ff_cold`, schematic, c20d062 with
one job) stopped at 45.54 ns of 52 ns with "timestep too small" on `clk_in`, after singular-matrix warnings
naming the internal drain of `nxfl_acp`, one of the false-lock detector's input devices that the cut macro
keeps as a load. `spicerun.run` then ran the whole run again at 1 ps.

| corner | 4 GHz run points | bench `cpu_s` |
|---|---|---|
| tt (545a1f6, merged netlist, full stand-ins) | 23,951 | 1,298.8 |
| ss_hot | 23,832 | 1,118.7 |
| ff_cold | 55,126 (1 ps rerun) | 2,121.6 |

The figures are the 1 ps run's, so they stand. A static check of the flattened cut macro (every net against
the gates and capacitors on it) finds no net without either, apart from `clk_div` and `clk_out`, which the
bench loads with 3 fF and 10 fF. The CI run of c20d062 collapsed at the same 45.54 ns, and its partial waveform shows what happened there. In the last 10 ps before the collapse all six icode pins rose together, from -0.03 V to between 0.30 and 0.67 V, so the run stopped inside a named change in which every code bit switches. The interpolator's phase inputs `ip5` to `ip7` stood at 0.77 V then, above the 0.735 V supply. The cause is not found yet. Reproducing it costs a 45 ns run of the macro, so
the next step is to save the nodes near 45.5 ns in that run and look for the edge that the last step crossed,
as was done for `dld` and `dlb`.

## Cure

The saved run stopped inside the rise of the six code pins, which carried no capacitor and which the bench's
kit buffers switched in under 3 ps at ff_cold. A deck cut down to the interpolator reproduced the collapse
when the code sources were moved a few picoseconds, and with 0.5 fF on each pin it ran at every offset
tried. `dll_interp` now gives each code input that wire load, and the 4 GHz run at ff_cold completes at its
own 2.5 ps step (note "Benches: time step collapse on the interpolator's code edges").
