# dll_interp: false reversals at ss_hot from a change during the edge

At ss_hot and 4 GHz the interpolator bench read a DNL of 2.38 LSB and 8 reversals. Every weight-7 code came
out about 9 ps late, so the step into it was 3.3 LSB and the step into the next pair's weight 0 went back by
about 1 LSB. A static-code run of dll_interp at ss_hot with ideal phases (codes 5 to 9) showed no reversal.
The change into the next code reached the tails about 90 ps after the lower phase rose that launched the
measured edge of the code before. At ss_hot the summing node (about 90 ps) had not crossed by then, and the
change moves every tail unit at once, so the measured edge was disturbed although all selected phases were
high. At ff_cold the same fixed placement landed 6.3 ps from a phase edge and the bench refused the run.

The change now lands 0.78 of a period after the lower phase of the new code rose, where every phase that the
codes on either side select is low. The place is computed per corner from the delay of tap 0 after the clock
source in the line decks, scaled by 1.52 to the buffered ip0, which lies within 4 ps of the ip0 delay that
the measurement deck then shows (173 ps planned against 177 ps at ss_hot and 4 GHz).

A first try at 0.72 of a period was refused at ss_hot (8.3 ps from a phase edge). The buffered phases are
high for 56% of a period there (53% at ff_cold, 54% at tt), so the upper phase falls later than a quarter
of the low time suggests. At 0.78 the least distance at ss_hot is 16.2 ps (4 GHz) and 19.8 ps (3 GHz), and
the weight-7 pattern is gone: the largest step at a weight-7 code is now 0.40 LSB above one LSB.
