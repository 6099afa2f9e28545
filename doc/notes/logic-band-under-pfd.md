# Logic: band changed with the PFD still enabled

On a loss of lock the sequencer starts a new search, which sets the band code to 2 in the same cycle. pfd_en is
a registered output and fell one cycle later, so the line ran with the PFD enabled in a new band for one
divided cycle (eight input cycles), and the pump corrected against a delay step it did not cause. The frequency
step and lock window cases of the testbench caught it.

The band output now follows the sequencer's band code only while pfd_en is low, so it moves one cycle after the
PFD has been disabled. The vote's settle time covers the extra cycle.
