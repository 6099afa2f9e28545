# dll_stage: slow bands lose edges at 4 GHz and low vreg

In bands 1 to 3 at low vreg the line drops pulses at 4 GHz. At ss_hot, band 1, vreg 0.45 V, tap 4 still toggles every period but only swings to 0.39 V, and tap 8 rises once in 1.35 ns, so the delay bench reports one period too many or no edge at all. The stage edges there are about as slow as the 125 ps half period, so each stage shrinks the swing until the pulse disappears. It shows wherever the line delay goes above about 330 ps. It is not fixed yet. Stronger cross-coupling or a smaller load with a steeper vreg range are the next things to try.
