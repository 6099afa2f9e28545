# dll_interp: converter trip point skewed the steps at ss_hot

With a 2-fin PMOS mirror in the differential to single-ended converter, `qd` sat at about 0.2 V while the following inverter trips near VDD/2. The decision then happened at a code-dependent difference on xl/xr instead of at zero, and at ss_hot 4 GHz the first step of each pair was 7.3 ps and the last 1.1 ps (DNL 0.87 LSB). Widening the mirror to 6 fins lifts `qd` to the inverter threshold. The step skew at ss_hot still follows this balance, so a mirror change should be checked at all three corners.
