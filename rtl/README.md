# Capvane logic

The logic runs on `clk_div`, the input divided by eight (375 to 500 MHz), and holds the start-up sequencer, the
lock detector and the register block. It sees the analog macro through four flags, each passed through a
two-flop synchroniser, and drives the macro's controls from registers. `capvane_logic` is the top,
`capvane_sequencer` holds the sequence and the lock detector, and `capvane_sync` is the synchroniser.

## Start-up

After reset the filter is preset to vmid with the line gate shut. The sequencer then picks a band with the
filter preset, restarts the line, enables the PFD with force-up held and tracks.

Every band decision is a vote. After a band or preset change we wait `SETTLE_CYCLES` and then take eight
samples of `early_late`, where a sample with `fl_active` high counts as too slow. Five or more fast samples mean
too fast, and anything else means too slow. The binary search tries band 2 at vmid and then band 3 or band 1,
which gives the band whose delay at vmid sits just below the period. That band is checked at the high check
level (it must not be too slow there) and at the low check level (it must not be too fast). A failed check moves
one band the way it points and the checks start again, at most once in each direction. `search_fail` is set only
when band 0 is too slow at the high check level or band 3 is too fast at the low one, and the sequencer then
stops in its fail state with no lock.

For example, at 3.0 GHz with the typical parameters (`model/params/tt.txt`, the model bench's fit committed in
ddcebfd), band 2 at vmid is fast (285 ps against 333 ps) and so is band 3 (325 ps), so the search gives band 3,
which passes both checks (255 ps at the high level, 482 ps at the low one). The logic bench's `cold_3g0` case
at tt ends in band 3 (CI run of 3723df8).

The restart presets vmid, shuts the line gate for at least three cycles (and at least `SETTLE_CYCLES` when the
preset is applied), opens it, and enables the PFD one cycle later, at which point the preset is released.
Force-up is released once the synchronised `fl_active` has been low for eight samples. If that has not
happened within 64 samples, the sequencer moves one band faster and checks again, or stops with `search_fail`
when the band is 0 or overridden.

| state | code | line_en | pfd_en | fu_en | preset |
|---|---|---|---|---|---|
| reset and idle | 0 | 0 | 0 | 0 | vmid |
| binary search | 1 | 1 | 0 | 0 | vmid |
| band checks | 2 | 1 | 0 | 0 | high, then low check level |
| restart | 3 | after the gate has been shut | one cycle after line_en | 1 | vmid, when preset |
| force-up | 4 | 1 | 1 | 1 | released |
| tracking | 5 | 1 | 1 | 0 | released |
| standby or bypass | 6 | 0 | 0 | 0 | released, then vmid after `HOLD_CYCLES` |
| search failed | 7 | 0 | 0 | 0 | vmid |

Two rules hold in every state, because the output flops enforce them. pfd_en rises only a cycle after line_en,
and line_en falls only a cycle after pfd_en. The band output moves only while pfd_en has been low for a cycle.

## Lock detector

Lock is declared in tracking once the early/late bit has changed sign since tracking began, or after 64 samples
without a change, and only while both window comparators (`vc_low`, `vc_high`) are low and `search_fail` is
clear. In a quiet lock the bit can rest on one side, because the static error and the flop's offset are fixed,
so a bit that stays put never drops lock. Lock is lost on `fl_active` in tracking, or on `vc_low` or `vc_high`
held for 16 samples in a row. A loss sets the sticky `lock_lost` and starts a new search.

## Standby and bypass

Writing MODE to standby or bypass disables the PFD and shuts the line gate one cycle later, keeps the band and
leaves the filter holding. Bypass also sets `bypass`, which gives `clk_out` the receiver's ungated clock. The
sequencer counts the cycles spent there. Once the hold has lasted more than `HOLD_CYCLES` (64 divided cycles,
shorter than the 213 ns that the model bench's leakage run gives for the filter at ss_hot), the filter is preset
to vmid while the line is still stopped. Writing MODE back to run then restarts the line in the kept band
without a search and without a preset of its own, so a long standby costs no extra relock time. When no search has completed (the
mode was entered during one, or BAND was written meanwhile), leaving runs the search.

## Registers

| address | name | bits | access | function |
|---|---|---|---|---|
| 0 | MODE | [1:0] | read, write | 0 run, 1 bypass, 2 standby (3 acts as standby) |
| 1 | BAND | [1:0] value, [2] override | read, write | a write restarts the search; reads the band in use unless overridden |
| 2 | ICODE | [5:0] | read, write | interpolator code, [5:3] phase pair and [2:0] weight |
| 3 | STATUS | [0] lock, [1] lock_lost, [2] search_fail, [4:3] band, [7:5] state | read; a write clears lock_lost | |

An overridden band skips the binary search, and gets the high and low checks. A failed check sets
`search_fail` but the sequence goes on in that band, so no lock is claimed and a band that stays too slow ends
in the force-up timeout.

## Parameters

| parameter | value | meaning |
|---|---|---|
| HOLD_CYCLES | 64 | standby or bypass cycles after which the filter is preset to vmid, below the 79 divided cycles of a 3 GHz input that the filter holds at ss_hot (model bench at ss_hot on the schematic, leakage 3.5 nA) |
| SETTLE_CYCLES | 16 | wait before each vote and before a preset restart |

## Verification

`benches/logic.py` lints the RTL with `verilator --lint-only -Wall`, runs the reset test (`tb/reset_tb.sv`) in
Icarus, and runs each case of `tb/capvane_tb.sv` around the loop model in its own Icarus run, once with each of
the tt, ss_hot and ff_cold fits in `model/params/`. Every case also checks the sequence rules above on every
divided cycle. The bench prints `failures` (failed checks over all cases and fits) with `failures_tt`,
`failures_ss_hot` and `failures_ff_cold` beside it, and `unknown_outputs` (logic outputs that are X or Z in reset
and after it).

A case takes its periods and its expected outcome from the fit it runs with. A period is expected to lock when
some band's fitted points cover it between the check levels, and to end in `search_fail` when no band reaches
it even with the model's extrapolated band ends. A case whose outcome depends on the extrapolation prints
`not run` with its reason, and the bench counts these in `not_run`. The bench stops with an error before it
runs anything when a parameter file has no `# cells_sha256` line or was fitted to other cells than those in
`cells/`.

| case | what it runs |
|---|---|
| cold_3g0, cold_3g5, cold_4g0 | cold start to lock, band covering the input, static error within 5 ps |
| edge_bN_fast/slow_minus/plus | input 2% either side of each band's delay at the high and low check levels (at its last fitted point when the level lies beyond it), lock or search_fail as the bands predict |
| below_range | period 20% above band 3's delay at vlo, search_fail and no lock |
| standby_1us, standby_20us | standby in lock, order of pfd_en and line_en, relock without a search, vmid preset only after the long one |
| bypass | clk_out follows clk_in, then relock without a search |
| standby_in_search | standby during the checks, search on the way back |
| registers_search, registers_lock | register writes and reads during the search and in lock, clk_out phase against ICODE |
| frequency_step | 4.0 to 3.0 GHz and back, each step lost and relocked or tracked as the locked band's fit predicts |
| override_fit, override_slow | an overridden band that fits, and one too slow at the high check level whose force-up times out |
| lock_window | early/late bit pinned on each side, short and long excursions above the window, fl_active in tracking |
