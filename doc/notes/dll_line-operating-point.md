# dll_line: operating point fails with kit buffers and at ff_cold

The line bench failed its operating point (gmin and source stepping both gave up, with NaN node voltages) as soon as a kit buffer and an extra supply were in the deck, and again at ff_cold with the parasitic-free buffers. The floating load-bank nodes behind open switches and the two latch states of each stage leave the first Newton steps with nearly singular matrices. `.options rshunt=1e9` in the testbench fixes it and adds under 1 nA a node, so the figures do not move.
