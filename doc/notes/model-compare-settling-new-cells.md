# Model: compare bench settling on the new cells

The compare bench releases the line of the whole macro at its lock point, enables the PFD 7 cycles later and
lengthens the input period by 10 ps another 8 cycles on, then compares the transistor step response with the
model's. After the new first stage, restorers, level-shift regulator and fifth filter gate went in, the
clean-clone run of 668552e gave no figure at tt or ss_hot. At tt the loop had not settled before the step,
and at ss_hot the regulator lag fit stopped on its bound. The two causes are unrelated.

## The PFD release at tt

In that run the line sat at 249.85 ps for six edges, and from the edge after the enable the delay climbed by
38 ps (254, 266, 277, 288 ps) and was still 9 ps long when the step came. We cut the bench's own deck after six
cycles past the enable and saved the detector nodes (schematic, commit 95de21c, tt, band 1, `vctrl` 0.3337 V).
The enable then reaches the PFD (`pfd_en` at the macro pin) at 2264.8 ps, 23 ps before restored tap 8 rises at
2287.7 ps. DN is armed by `en` at once, so that tap 8 edge sets DN at 2312.4 ps. UP is armed only through the
enable flop, and `refen` (2287.4 ps) rises together with restored tap 0, so the flop's output rises only after
tap 0's next fall (2456.7 ps). UP then comes on the following reference edge at 2566.2 ps. The DN pulse lasts
264 ps, a whole period, and `vctrl` drops from 0.3337 V to 0.2712 V by 2.8 ns.

At ff_cold the same enable reached the PFD about 8 ps before tap 8 but after the arming window had closed, so DN
waited for the next tap 8 edge and the release was clean. Both corners sit on the edge of the same race.

The PFD does what the architecture asks of it for a release on an empty line, where reference edge n+1
must pair with tap 8 of edge n. With the line already running in lock, an enable that arrives between
restored tap 0's fall and just before the next tap 8 edge lets one tap 8 edge through whose reference is a
cycle away. The bench released the PFD on the input's fall, which at tt lands right on that race.

## Fix in the bench

`pfd_en` now rises 75 ps after the input's fall (`COMPARE_ENABLE_DELAY` in `benches/model.py`), so it reaches
the PFD inside restored tap 0's high phase and after the tap 8 edge that goes with it. The same cut deck with
the later enable gave a clean first pair at every corner:

| corner | band, `vctrl` | `pfd_en` after restored tap 8 rises | `refen` before restored tap 0 falls | first UP and DN |
|---|---|---|---|---|
| tt | 1, 0.3337 V | 52.1 ps | 62.2 ps | 2561.5 and 2559.9 ps |
| ss_hot | 0, 0.3717 V | 29.2 ps | 78.6 ps | 2593.2 and 2591.1 ps |
| ff_cold | 3, 0.3207 V | 66.7 ps | 51.2 ps | 2540.6 and 2539.8 ps |

`vctrl` moved by less than 0.6 mV over the three cycles after the enable at every corner. The line delay was
flat to 0.05 ps from the second edge after the release at tt and from the third at ss_hot and ff_cold, so the
hold of 7 cycles still covers the regulator's start. The settling check (1 ps over the last four edges) and
every other rule of the bench are unchanged.

## The same release in the chip

The sequencer raises `pfd_en` one divided cycle after `line_en`, so in the chip the PFD is also released on a
running line, at a phase set by the logic's clock-to-output timing rather than by the line. It does so only in
its restart and force-up states, with `fu_en` held, and force-up holds DN low, so the one-period DN pulse above
cannot reach the pump there. What we have not run on transistors is the release of force-up after such an
enable. The pairing bench releases `pfd_en` together with `line_en`, and the loop bench starts from a preset
with the PFD already enabled, so neither covers it. It stays listed in `signoff/pending`.

## Regulator lag at ss_hot

At ss_hot the compare band is band 0 near the top of the window (0.3717 V), where the regulator's AC run under
the running line puts its pole at 1569 MHz. Refitting the stepped line of the clean-clone run with the search
widened puts the least squared miss at about 54 ps of lag (0.202 ps² at 50 ps, 0.208 ps² at 60 ps), past the
old 50 ps bound, and the fitted gain hardly moves with it (474 against 466 ps/V at no lag).

The regulator alone shows the same lag. We stepped `vctrl` of one `dll_ldo` down by 10 mV, loaded as the
regulator's AC run loads it (the line's resistance and switched capacitance), and read `vreg`:

| corner, point | AC pole | 10% | 50% | 63% | 90% | 95% | lag beside the AC pole | free fit (lag, time constant) |
|---|---|---|---|---|---|---|---|---|
| ss_hot, band 0 at 0.3717 V | 1569 MHz | 52 ps | 121 ps | 154 ps | 340 ps | 510 ps | 49 ps | 36 ps, 126 ps |
| tt, band 1 at 0.3351 V | 5844 MHz | 31 ps | 60 ps | 71 ps | 101 ps | 110 ps | 37 ps | 34 ps, 30 ps |

At ss_hot the response starts later than the AC pole suggests and then settles slowly, as the series
resistor's zero near 0.6 GHz would make it, so the fit needs more lag there. The model bench's point at ss_hot
(band 0 at `vmid`, pole 875 MHz) fitted 29.8 ps, so the lag grows towards `vhi`. The regulator's own step and the
stepped line agree on the lag, so the search now reaches 100 ps (`LAG_MAX` in `benches/modelfit.py`), about twice
what we measured. A lag on either end still fails the fit, and the test of that rule now uses 130 ps.

## Results

All figures come from `signoff sim signoff/capvane.toml compare --corner CORNER` on the schematic, with
`CAPVANE_JOBS=2`, at commit ab3488e, one corner at a time on the shared machine.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `compare_band`, `compare_vctrl_v` | 1, 0.3337 | 0, 0.3726 | 3, 0.3207 |
| `regulator_pole_mhz`, `regulator_lag_ps` | 5843.8, 29.6 | 1569.1, 54.1 | 11464.4, 0.8 |
| `transistor_static_before_ps` | -0.355 | -0.075 | -0.218 |
| `tau_cycles_transistor`, `tau_cycles_model` | 2.942, 2.883 | 2.922, 3.011 | 3.989, 3.815 |
| `area_tau_cycles_transistor`, `area_tau_cycles_model` | 2.968, 2.855 | 2.767, 2.925 | 3.837, 3.783 |
| `step_error_pct` | 2.00 | 3.04 | 4.37 |
| `area_tau_error_pct` | 3.80 | 5.70 | 1.41 |
| `rms_difference_ps` | 0.058 | 0.158 | 0.080 |
| `cpu_s` | 777.5 | 718.5 | 1220.8 |

The last four delays before the step were 249.682, 249.673, 249.669 and 249.556 ps at tt and 249.957, 249.947,
249.940 and 249.857 ps at ss_hot, with no move at the enable. At ff_cold, where the old release was already
clean, every figure but `cpu_s` is the clean-clone run's to the last digit. The clean-clone run took 824.1 s of
CPU at tt and 1375.3 s at ff_cold, and stopped after 392.0 s at ss_hot, before its transistor step.
