# dll_pfd runt on the first reference edge at ss_hot

At ss_hot the enable flop's q rose about 60 ps after the falling ref edge, and the 1-fin arming PMOS pair then charged the armed node to only 0.46 V before the next rising edge. The first UP was a 0.3 V runt and the reference input in effect opened one cycle late. The arming pair is now 2 fins and the slave's output stage lvt, and the first UP comes from the intended edge at both corners.
