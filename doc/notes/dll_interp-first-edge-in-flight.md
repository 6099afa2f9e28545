# dll_interp: an edge in flight at a pair-crossing code change moves by several LSB

The interpolator bench now steps the code between 31 and 32 and between 63 and 0 at eight offsets across the
input cycle at 4 GHz, because the logic can change it at any phase of the selected pair. Each change is judged
on the first edge launched after it, against the new code's held edge, and on an edge launched before it that
reaches clk_out after it, by how far that edge falls outside the span of the old and new held edges. The
table gives the larger of the two for the worst change of each kind (interpolator bench, schematic,
`signoff sim`).

| change | tt | ss_hot | ff_cold |
|---|---|---|---|
| 32 to 31 (LSB) | 5.23 | 5.90 | 4.23 |
| 63 to 0 (LSB) | 4.83 | 5.58 | 3.85 |
| 0 to 63 (LSB) | 4.51 | 5.41 | 4.13 |
| 31 to 32 (LSB) | 1.58 | 2.95 | 0.83 |
| sweep, 4 GHz (LSB) | 0.46 | 2.01 | 0.13 |
| sweep, 3 GHz (LSB) | 0.15 | 0.61 | 0.13 |

An LSB is 3.9 ps at 4 GHz, so 5.23 LSB is 20 ps. In an earlier run of the same deck at tt (whole macro, line
2 ps short of lock, not a sign-off run) the large figures came from edges in flight: 5.28 LSB after 32 to 31,
4.81 after 63 to 0 and 4.79 after 0 to 63, while the first edges launched after those changes stayed within
1.9 LSB. The sweep's changes land where no selected phase moves, so only the summing node's memory shows
there, and at ss_hot that is still 2 LSB.

Every named change switches all six code bits, so the last mux level and the lower levels change together.
The likely cause is the one found in the review of the changed plan: for a moment the muxes pass a phase of
another pair, up to half a period away, to a summing node that is already forming an edge. The mux outputs
were not saved, so this is not confirmed. The cure is the even and odd muxes of the plan, where only the mux
that carries no weight changes its select at a pair boundary. The cell is not changed yet, so the row
`interp_first_edge` stays pending.
