# dll_line: extracted kit buffer stalls the transient

With the kit's extracted `BUFx2_ASAP7_75t_R` (the `.sp` view) driving `gp`, `gn`, `b0` and `b1`, a 0.3 ns transient of a four-stage line took 34 Newton iterations a time point and almost four minutes, and ngspice also cannot read the `.sp` view directly because its devices start with `M`. The sub-ohm extraction resistors make the matrix badly conditioned. The dev testbench therefore uses the same four buffer devices from the `.cdl` view with `N` names (written by `benches/dev/dll_line_tb.py` as `kit.sp`), which brings a step back to about two iterations.
