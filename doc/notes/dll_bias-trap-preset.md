# dll_bias: trap stops at the preset gate

In the dll_bias testbench, trap integration stops with a time step too small at the moment the pump's preset gate switches onto the 150 fF filter, at every corner and with rshunt, reltol or a series resistor on the capacitor. Gear runs further but still stops at tt and ff_cold. The cause is not found yet. The DC figures (nbias, unit current, ladder taps) come from the operating point and are not affected.
