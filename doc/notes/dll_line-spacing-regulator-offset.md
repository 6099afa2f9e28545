# dll_line: regulator offset moves the lock point

The regulator sets `vreg = V0 + G*vctrl`, and its offset reference, error amplifier and replica all carry
random offsets. With a 10 mV threshold offset on every device, an operating point of the regulator and bias
at the nominal lock (0.3425 V, band 1, tt) gives `vreg` from 0.308 to 0.639 V over the 20 seeds, against
0.509 V without mismatch. The detector delay `d8 - d0` moves by about 6.6 ps for every 10 mV of `vreg`.

The loop takes this up by moving `vctrl`, so the spacing bench places each seed's first run where its own
regulator gives the nominal lock's `vreg` and steps from there to its own lock. The cost is window. Two of
the 20 seeds lock outside `vlo` to `vhi` at tt, where the real loop would have to move to another band.
Seed 1102 locks at 0.145 V. Seed 1110 gives 0.308 V at the nominal lock and locks at 0.565 V, against a
`vhi` of about 0.45 V. Between 0.55 and 0.65 V its regulator's gain falls from 0.7 to 0.4, against 0.8 at
the nominal lock, so the loop gain there drops by up to half.

At ss_hot the same seed does not lock at all. Its regulator gives 0.296 V at the nominal lock (0.3866 V,
band 0), against 0.533 V without mismatch, and at 0.6275 V, the top of the window widened by 0.2 V, its
line is still 252.5 ps long. Band 0 is the fastest band, so the real loop has nowhere to go and this seed
would not lock at 4 GHz. Seed 1102 needs less than 0.13 V there, and its detector delay flattens at the
bottom (9.3 ps for the last 67 mV), so the spacing bench now allows four runs a seed.

The reference filters inside the regulator have 3.1 ns time constants. An earlier version of the bench
started every seed from the operating point without mismatch and measured after about 1.5 ns, so `vreg`
was still moving towards the seed's own level (0.425 to 0.641 V on the first ten seeds). Its figures were
taken off an unsettled line and are not comparable with the ones in the mismatch note.

The seed numbers above come from draws taken in netlist order. Each device's offset is now drawn from the
seed and the device's own name, so the same seed numbers give other draws and the cases above are gone.

## Seeds outside the window

The window comparator moves the band when `vctrl` leaves the pump window, so the spacing bench no longer
widens the window. A seed is searched inside `vlo` to `vhi` only. A run at `vhi` that is still longer than
one period moves the seed one band faster, and a run at `vlo` that is already shorter moves it one band
slower. A seed that the last possible band, or a band it has already left, cannot hold is counted in
`spacing.seeds_unlocked`, and the spacing error is taken over the other seeds.

| corner | seeds no band holds | seeds moved a band | from |
|---|---|---|---|
| tt | 0 | 1 (1107 to band 0, lock at 0.443 V) | spacing bench, signoff sim |
| ss_hot | 6 (1101, 1102, 1107, 1115, 1119, 1120) | 0 | spacing bench, signoff sim |
| ff_cold | 0 | 1 (1107 to band 2, lock at 0.452 V) | spacing bench, signoff sim |

At ss_hot the nominal line locks in band 0, the fastest band, and the six seeds are 1.95 to 92.19 ps longer
than one period at `vhi` (seed 1107 gives 342.19 ps there). These dies would not lock at 4 GHz, which the
row `spacing_seeds_locked` now reports.

A smaller offset would need the reference diode and the amplifier's input pair and mirrors built from several
parallel instances, each with its own draw. Nothing has been changed yet.
