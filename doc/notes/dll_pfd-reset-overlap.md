# dll_pfd reset overlap above the limit

The first reset loop (set node, OAI reset, disarm, pull-up fighting the still-armed stack) gave 25 to 27 ps of overlap at tt. The pull-up fought the evaluate stack until the disarm arrived, and the series PMOS of the OAI was slow on the set node's slow edge. We now disarm with a two-high NMOS stack driven by the inverted set nodes and pull the set node up through a PMOS gated by the armed node itself, which removed the fight. The overlap is now 14.6 ps at tt and 16.4 ps at ss_hot, still above 10 ps. Output stages of 2 fins gave 9.9 ps at tt but let the pulses collapse below vdd/2 at ss_hot for errors of 5 ps and more, and a separate light loop inverter with the outputs buffered from it swung between collapsed and 20 ps wide pulses at ss_hot, so neither is kept. The loop itself (three steps of about 7 ps at ss_hot on a heavily loaded set node) has to get shorter.
