# dll_interp: 3 GHz bench run stopped at the line's release

The first 3 GHz run of the interpolator bench stopped with "timestep too small" at 666.67 ps, with the 2.5 ps
step limit and again with 1 ps. That instant is both the line's release (two periods) and a falling edge of
the clock source. The script wrote the release as a rounded number, while ngspice computed the clock edge from
the rounded period, so the two breakpoints lay about 1e-18 s apart and no step fitted between them. At 4 GHz
both are exactly 500 ps, which is why the tap skew bench never met this.

The deck now takes the release, the start of the first code window and the window length in periods of its
own `period` parameter, so breakpoints that should coincide are equal, and the 3 GHz run at tt goes through.
