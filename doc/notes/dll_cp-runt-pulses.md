# dll_cp: 10 ps pulses did not reach the switches

The first overlap transient drove the buffers with triangular pulses (10 ps edges, no flat top). Loaded by the
16-fin steering switches, the kit buffer turned them into runts of 20 mV, so the pump never switched and the
overlap step came out as zero. The bench now gives each input a 12 ps flat top and measures the pulse width at
the switch gates, so a runt shows in the log.
