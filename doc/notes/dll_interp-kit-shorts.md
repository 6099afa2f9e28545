# dll_interp: kit buffer operating point fails

A testbench with the kit's `BUFx2_ASAP7_75t_R` from `asap7sc7p5t_28_R.sp` failed its operating point ("timestep too small") at 25 C, 26 C and -40 C, and passed at 27 C and 125 C. The extracted cell holds two 1e-5 ohm resistors, and these shorts leave the matrix too badly conditioned for gmin and source stepping. We raise every resistor below 1 mohm to 1 mohm when the kit cells are copied with OSDI device names (`benches/dev/dll_interp_kit.py`), and after that the buffer solves at every corner.
