# Window bench: time step collapse at the comparator trip

The window bench's kick run charges a 150 fF filter with a constant current through both trip points. With a
0.2 ns step limit it stopped with "timestep too small" at tt, 40.66 ns into the run, just as `vctrl` crossed
`vlo`, naming `nbias`. Gear integration and extra wire loads on `nbias`, `vlo` and `vhi` failed at the same
time. A 20 ps limit runs through at every corner in about 20 s, so the bench uses it.
