# dll_cp: source out of saturation at vhi, ss_hot

At ss_hot the first cut lost 26% of the up current between vlo and vhi (88 to 65 uA in band 0), and the
trim ran out of range, so the mismatch reached 10% at vhi. The 32-fin source and 8-fin steering switch left
too little of the 0.215 V between vdd and vhi for saturation. The source now has 48 fins (3 per unit, lower
current density and smaller saturation voltage) and the steering switches have 16 fins, which brings the
ss_hot drop to 16% and the mismatch under 1.2%.
