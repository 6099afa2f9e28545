# Loop: preset search at ff_cold and 3 GHz

The loop bench used to look for a 20 ps slow start on the first line edge, between `vmid` - 0.1 V and
`vmid` + 0.1 V. At ff_cold and 3 GHz only band 3 can reach 333 ps, and only near the bottom of the window, so
the run stopped with no figure. The first edge also misled the search. Right after a release the regulator has
not yet drooped under the running line, so the first edges run up to a tenth faster than the settled line. At
ff_cold, band 3 at `vlo` gave 310 ps on its first edge and 352 ps settled.

The bench now runs every band at `vlo` and `vhi` as dll_bias gives them at the corner, adds `vmid` for a band
that loses edges at an end, and picks the band that holds one period furthest from its ends on the settled
delay. The start is 20 ps slow where the band reaches that far, or else 20 ps fast, and `start_side` says
which. The preset level comes from two more points 10 mV either side of a first estimate. We interpolate on
1/delay, which is nearly linear in `vctrl`, where the delay itself bends by 20 mV or more across the window.

With this search, ff_cold at 3 GHz started in band 3 at 0.2168 V (first edge 10.1 ps slow) and locked with a
static phase error of 1.36 ps (1.42 ps between `d0` and `d8`).
