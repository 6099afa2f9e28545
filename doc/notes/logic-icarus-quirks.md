# Logic testbench: two Icarus 13 quirks

The conditional operator on strings (`text == "" ? a : b`) returned an empty string, so the testbench's list of
failed checks came out empty. We use if and else for strings.

In the testbench's monitor, `$isunknown` on the concatenation of every logic output reported an unknown value
while every bit printed as 0 or 1. We compare the XOR reduction of the outputs with `1'bx` instead. The reset
test checks each output with `$isunknown` on its own and is not affected.
