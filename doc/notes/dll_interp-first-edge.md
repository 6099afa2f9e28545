# dll_interp: false reversal from an unsettled first edge

At ss_hot the first bench reported a reversal at the k=7 to k=0 wrap, with the k=7 phases about 19 ps late. The measured edge at k=7 was the first edge of p7 after the operating point, and the RC summing node (about 90 ps at ss_hot) had not yet reached its periodic state. The bench now measures from the third rising edge of p0, so every selected phase has switched at least twice before the measured edge.
