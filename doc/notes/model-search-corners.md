# Model: band search fails at ss_hot and 4 GHz and at ff_cold and 3 GHz

Closed around the logic, the model locks at tt at both ends of the input range, but at two corners the band
search sets `search_fail` and claims no lock, so the loop never starts.

| corner | input | failing check | line delay there | needed |
|---|---|---|---|---|
| ss_hot | 4 GHz, after 151 ns | band 0 at the high check level, 0.294 V | 304.7 ps | at most 250 ps |
| ff_cold | 3 GHz, after 266 ns | band 3 at the low check level, 0.260 V | about 309 ps | at least 333 ps |

At ss_hot band 0 reaches 250 ps only near 0.41 V and gives 246.6 ps at `vhi`, and at ff_cold band 3 gives
363.7 ps even at `vlo`. The check levels sit inside the window by the delay drift between -40 and 125 °C,
and at these corners that margin leaves no band that covers the input. The line's range per band, or the
check levels, must change, and neither has been changed yet.
