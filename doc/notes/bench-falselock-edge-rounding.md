# Benches: false-lock tap edges at full precision

When the false-lock deck moved into a plain deck, its tap sources first computed their delays and high times
in ngspice from the period, the duty cycle and the line ratio. The run at 1.95 T and tt then stopped with
"timestep too small" at 0.919 ns, naming the source of tap 6 in the 60% case, with the 1 ps step limit that
the bench always uses. The generated deck that it replaced had passed the same run, with every time written
out to 7 digits.

The script now hands the deck each case's period, high time and tap 6 delay as 7-digit numbers, exactly as
the generated deck wrote them, and the deck takes them as they are. At tt every threshold is then the same as
before the move (1.3809 T at 4 GHz, 1.3691 T at 3 GHz). The run shows how close to collapse these edges are,
so a change to the bench's timing needs the whole grid run at every corner. The line deck takes its clock
times from the script in the same way.
