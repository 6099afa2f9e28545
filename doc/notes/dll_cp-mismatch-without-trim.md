# dll_cp: up/down mismatch without the sink trim

With the sink mirrored only through the NMOS diode, the up and down currents matched at mid-window but
parted towards the window edges: 14.5% worst at tt, 36.6% at ss_hot (band 0, vhi) and 7.9% at ff_cold.
Longer channels did not help, because the ASAP7 models lose about 8% of drain current per 0.25 V of drain
voltage at every length from 40 to 160 nm. We now take a quarter of the sink from trim fingers whose gate is
driven by an amplifier that holds a quarter-size replica branch (source, both switches, sink) at vctrl, so
the sink follows the source at every vctrl.
