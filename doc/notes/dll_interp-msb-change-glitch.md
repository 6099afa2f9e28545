# dll_interp: first edge after an icode5 change comes early at ss_hot

With the code change in the low time of the selected phases, the ss_hot run at 4 GHz reads one reversal and a
DNL of 1.22 LSB, both at code 32. Code 32 comes about 1 LSB early and code 33 is in line with its neighbours,
so only the first edge after the change from 31 to 32 is moved. Code 0 after the wrap from 63 lies 1.7 LSB
from code 0 at the start of the run (repeat_4g_lsb), and these are the two changes in which icode5 switches.
The other pair boundaries (codes 8, 16, 24, 40, 48, 56) step normally. At 3 GHz the same code reads -0.17 and
+0.30 LSB and the repeat is -0.51 LSB.

The likely cause is the last level of the transmission-gate phase mux. When c5 switches it connects `ma` to
the other half of the tree before c3 and c4 have turned that half to the new phase, so for a few ps `ma`
sees the phase chosen by the old c3 and c4 (p7 for code 31 to 32), which is high at that moment. The summing
node then starts its next edge from a disturbed level. The waveforms of `ma` were not saved, so this is not
yet confirmed.

A static-code run does not show this, and the bench holds each code for one cycle. Two ways remain open. The
bench can hold every code for two cycles and measure the second (CAPVANE_INTERP_CYCLES=2, about twice the
CPU), which gives the static DNL and the settle figure for the first edge. The cell can also switch the mux
glitch-free, for example by retiming c5 after c3 and c4, if on-the-fly code changes must not move an edge.

The bench now judges every code on the second of two held cycles and the first edge after a change on a row
of its own. The ss_hot run reads no reversal and a DNL of 0.75 LSB at 4 GHz (code 56), and the first edge
after the sweep's changes lies up to 2.0 LSB from its held edge (note "dll_interp: an edge in flight at a
pair-crossing code change moves by several LSB").
