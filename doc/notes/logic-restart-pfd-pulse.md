# Logic: pfd_en dropped for a cycle after every restart

The restart opened the line gate once the gate had been shut for three cycles (and the preset had settled). That
shut count restarts as soon as the line runs, so the open condition fell again one cycle later. pfd_en rose,
fell for one cycle and rose again when the sequencer reached the force-up state, and the PFD saw two enables
where it should see one. The first testbench missed it because no rule looked at the width of a pfd_en pulse.
It showed up when the line gate was made to follow its request directly, which took the interlock out.

The sequencer now latches the open gate for the rest of the restart (`restart_open`), and the testbench fails
any pfd_en pulse shorter than four divided cycles.
