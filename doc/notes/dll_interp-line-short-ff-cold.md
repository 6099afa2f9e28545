# dll_interp: DNL at ff_cold follows a line held short of one period

At ff_cold the interpolator bench reads a DNL of 0.88 LSB at 3 GHz (code 58) and 0.60 LSB at 4 GHz (code
57), with no reversal. Every large step lies in the pair from ip7 to the next ip0, and the DNL of that pair
adds up to about 1.4 LSB at 3 GHz. The line was held at 324.6 ps instead of 333.3 ps (and 246.4 ps instead
of 250 ps), so the gap from ip7 to the next ip0 is about 8 ps wider than an eighth of a period. The bench
finds vctrl by a straight line between two bias levels (vlo and vmid here), and the line delay bends strongly
between them, so the error comes from the bench's operating point and not from the interpolator.

The fix is to run one more line deck at the interpolated vctrl and correct it once by the secant, which adds
about 50 s of CPU a frequency. It has not been run yet, so the ff_cold DNL figures are not yet trusted.
