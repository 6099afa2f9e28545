# Window comparators: random offset

The window bench holds only the systematic offset of `dll_vwin`, which is below 0.3 mV at every corner. A
fixed-seed check outside the bench (ten draws of a 10 mV threshold offset on every device of flattened copies,
tt, DC sweep at 1 mV steps) gave a sigma of 24.5 mV for the `vlo` comparator and 23.1 mV for the `vhi` one,
with a worst case of 37 mV. The input pair alone gives about 14 mV (two devices at 10 mV), so most of the rest
comes from the mirror, whose devices run in weak inversion with a transconductance close to the pair's.

So with mismatch the window edges can move by a tenth of the pump window. Running the mirrors in strong
inversion should bring the sigma towards the pair's 14 mV, and only an offset-stored (clocked) comparator
can go well below that. Neither has been tried.
