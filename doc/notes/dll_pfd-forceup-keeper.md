# dll_pfd force-up lost to the keeper

With a 1-fin two-high force-up stack, UP settled at 0.44 V (tt) and 0.11 V (ss_hot) under fu=1, because the 40 nm keeper PMOS on the set node was as strong as the stack. The stack is 2 fins again and UP is at the rail under force-up at both corners.
