# Benches: band bits of the plain line deck

The first plain line deck drove each band bit through a kit buffer of its own, as the macro benches drive
their controls. The generated deck before it took a bit at 1 from one shared buffer and a bit at 0 from an
ideal 0 V source. At tt the change moved line delays by up to 10 fs (band 3 at vmid, 328.50 against
328.51 ps), K by 0.1 ps/V and the mean of `vreg` by up to 0.1 mV, with no row affected. An ammeter added in
series with the line's supply alone moved nothing but the mean of `vreg`, by 10 µV.

The deck now wires the bits as before, choosing the instance lines with `.if (band == N)` blocks, and the
operating-point deck ties its bits to vdd or ground the same way. With that, every figure of the line bench at
tt is the same as from the generated deck. The mean of `vreg` is a plain average of the output points, so it
can still move by up to 20 µV when the points fall differently, while the time-weighted mean and the delays
stay the same.
