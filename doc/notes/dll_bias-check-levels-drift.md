# dll_bias: check levels against the line's temperature drift

At a fixed band and `vctrl` the line slows by about a fifth from -40 to 125 °C. We measured it through the
regulator at tt and 0.7 V with the line characterisation at 4 GHz (2.5 ps step), at five levels from `vlo` to
`vhi` in every band:

| band | delay at vmid, -40 / 25 / 125 °C (ps) | drift at vmid (ps) | share of the 25 °C delay | drift near vhi (ps) | drift near vlo (ps) |
|---|---|---|---|---|---|
| 0 | 202.7 / 225.5 / 247.8 | 45.1 | 20.0% | 45.1 | 24.3 |
| 1 | 243.5 / 269.3 / 294.4 | 50.8 | 18.9% | 53.1 | 21.8 |
| 2 | 273.2 / 301.3 / 328.4 | 55.2 | 18.3% | 58.5 | 21.4 |
| 3 | 312.7 / 343.7 / 373.2 | 60.5 | 17.6% | 65.8 | 17.7 |

Near `vlo` the supply sits close to the threshold and the delay hardly moves with temperature, but near
`vhi` it grows by 24%. K is also smallest there (246 to 469 ps/V against 515 to 1498 ps/V at `vlo`), so the
top check level has to move furthest. Dividing 45 ps by K at `vhi` in band 0 gives 0.18 V. Because K rises
quickly away from `vhi`, we worked the levels out on the measured curves instead: the high check level is
where band 0 at -40 °C is as slow as it is at `vhi` and 125 °C (0.309 V at 0.7 V), and the low check level is
where band 0 at 125 °C is as fast as it is at `vlo` and -40 °C (0.2475 V). Band 0 is the worst band at both
ends, and the high check level would sit 16 mV below `vmid`. A ladder with these two taps (25 uA, 28k in all)
precharged the filter to 90% in 3.7 ns at tt and 5.4 ns at ss_hot, but dll_bias keeps its checks at `vlo`
and `vhi`, for the reason below.

## Band overlap

The band overlap does not cover the drift. With both checks at these levels, the delays that each band
would accept at tt are:

| search at | band 0 (ps) | band 1 (ps) | band 2 (ps) | band 3 (ps) | overlap 0/1, 1/2, 2/3 (ps) |
|---|---|---|---|---|---|
| -40 °C | 210 to 252 | 254 to 309 | 285 to 351 | 327 to 408 | -2.0, 23.3, 23.7 |
| 25 °C | 233 to 274 | 279 to 333 | 313 to 376 | 358 to 432 | -5.7, 19.9, 18.3 |
| 125 °C | 254 to 286 | 303 to 343 | 338 to 385 | 384 to 439 | -16.8, 5.6, 0.7 |

A 4 GHz input searched at 125 °C, or an input between 286 and 303 ps, would end with `search_fail`. The
band steps must widen (or the bands must grow in number) before these levels can be used, or the search must
take less than the full drift and rely on a band move when `vctrl` reaches the window's ends.
