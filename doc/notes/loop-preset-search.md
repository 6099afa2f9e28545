# Loop: preset search at ff_cold and 3 GHz

The loop bench used to look for a 20 ps slow start on the first line edge, between `vmid` - 0.1 V and `vmid` +
0.1 V. At ff_cold and 3 GHz only band 3 can reach 333 ps, and only near the bottom of the window, so the run
stopped with no figure. The first edge also misled the search. Right after a release the regulator has not yet
drooped under the running line, so the first edges run up to a tenth faster than the settled line. At ff_cold,
band 3 at `vlo` gave 310 ps on its first edge and 352 ps settled.

The bench now picks the band that holds one period furthest from its ends on the settled delay, with the ends
at `vlo` and `vhi` as dll_bias gives them at the corner, and `vmid` added for a band that loses edges at an
end. The start is 20 ps slow where the band reaches that far, or else 20 ps fast, and `start_side` says which.
We interpolate the level on 1/delay, which is nearly linear in `vctrl`, where the delay itself bends by 20 mV
or more across the window.

The search does not run every band at both ends. Each band bit adds load to every stage, so at any `vctrl` a
higher band is slower. A band's shortest delay can then be no shorter than a lower band's delay at `vhi`, and
its longest no longer than a higher band's delay at `vlo`. That bounds the margin a band could still reach
before it has run, and a band whose bound is no better than the best band so far is left out. The search
starts with both ends of band 1 at 4 GHz or band 2 at 3 GHz and then runs one end at a time. It makes the same
choice as the full scan of eight points, and at the six corner and frequency runs it took three to five line
runs. Where the points it has run show the bands out of order, every band runs at both ends.

One more line run at the first estimate of the level follows, and the final level is interpolated between it
and the nearest point on the other side of the target. It replaced the pair of runs 10 mV either side of the
estimate. At tt and 4 GHz the level came out at 0.2325 V against 0.2326 V from the pair, and the first edge
started 20.16 ps slow against 20.14 ps (schematic, loop bench runs of commits 078af6e and 27ec5f9).

With the full scan, an earlier version of the cells at ff_cold and 3 GHz started in band 3 at 0.2168 V (first
edge 10.1 ps slow) and locked with a static phase error of 1.36 ps (1.42 ps between `d0` and `d8`).
