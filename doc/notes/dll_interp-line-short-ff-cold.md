# dll_interp: DNL at ff_cold follows a line held short of one period

At ff_cold the interpolator bench reads a DNL of 0.88 LSB at 3 GHz (code 58) and 0.60 LSB at 4 GHz (code
57), with no reversal. Every large step lies in the pair from ip7 to the next ip0, and the DNL of that pair
adds up to about 1.4 LSB at 3 GHz. The line was held at 324.6 ps instead of 333.3 ps (and 246.4 ps instead
of 250 ps), so the gap from ip7 to the next ip0 is about 8 ps wider than an eighth of a period. The bench
finds vctrl by a straight line between two bias levels (vlo and vmid here), and the line delay bends strongly
between them, so the error comes from the bench's operating point and not from the interpolator.

The bench now takes the straight-line vctrl only as a start. It runs its own deck at code 0 for a few cycles,
reads d8 - d0 as the loop would, and corrects vctrl by secant steps until d8 - d0 is within 0.2 ps of one
period, and the run fails when the measurement run holds it more than 0.5 ps away. At ff_cold the first short
run read 324.24 ps at 3 GHz and 246.33 ps at 4 GHz, and the third 333.27 and 250.00 ps. The measurement run
then held 333.26 and 249.99 ps, and the DNL is 0.48 LSB at 3 GHz (code 50) and 0.31 LSB at 4 GHz (code 17),
with no reversal (interpolator bench, schematic, `signoff sim` at ff_cold).
