# Loop model

`capvane_model.sv` is a real-number model of the whole macro that runs in Icarus 13 (`iverilog -g2012`) and
Verilator 5 (`--binary --timing`). It is evaluated once per rising edge of `clk_in`. An open line gate
launches the edge into the line, the PFD pairs reference edge n+1 with tap 8 of edge n, and the pump moves
`vctrl` by (I_up·t_up − I_dn·t_dn)/C, where both times include the PFD's reset overlap. The line delay
follows `vctrl` through the regulator's pole, averaged over each edge's own transit, and `vreg` falls no
faster than the line's current can pull it down. The charge lands a little after tap 0, so the edge that
is already in the line gets only part of a correction. The first and leading stages also run on `vreg`, so
tap 0 moves by a measured share of the line's own move, and tap 0 and tap 8 both shift in that first cycle.

The model starts with an empty filter (`vctrl` = 0), so the logic must preset it before it enables the
PFD. As in the circuit, a tap 8 edge that reaches an enabled PFD after the gate has shut holds DN until
`pfd_en` falls, so `pfd_en` must fall before `line_en`.

## Ports

| port | dir | type | function |
|---|---|---|---|
| clk_in | in | logic | input clock |
| band, line_en, pfd_en, fu_en, preset_en, preset_sel, icode, bypass | in | logic | controls from the logic |
| clk_div | out | logic | `clk_in` divided by eight, in every mode |
| early_late | out | logic | restored tap 8 rose before restored tap 0 (line too fast) |
| fl_active | out | logic | line delay above the false-lock threshold |
| vc_low, vc_high | out | logic | `vctrl` below `vlo` or above `vhi` |
| clk_out | out | logic | interpolated phase, or `clk_in` in bypass |
| vctrl | out | real | filter voltage (V) |
| delay_ps | out | real | tap 0 to tap 8 delay of the latest edge (ps) |
| error_ps | out | real | `delay_ps` minus the latest input period (ps) |

## Parameters

The model reads `name value` lines from the file given by `+params=FILE` at time 0 and stops with `$fatal`
when the file or a parameter is missing. Lines starting with `#` are comments. Every figure comes from a
simulation at the corner that the model bench (`benches/model.py`) runs itself, except the design values in
the last row.

| parameter | unit | source |
|---|---|---|
| `line_points_bB`, `line_vctrl_v_bB_K`, `line_delay_ps_bB_K` | V, ps | line runs at 4 GHz through the regulator, read off a monotone cubic at 8 points (the logic's testbench reads at most 8); in the compare bench the step band holds its measured points |
| `pump_points`, `pump_vctrl_v_K`, `pump_up_ua_bB_K`, `pump_dn_ua_bB_K` | V, µA | DC sweep of the pump across the window |
| `filter_points`, `filter_vctrl_v_K`, `filter_ff_K` | V, fF | AC runs of the filter node with the pump idle, across the window |
| `leak_points`, `leak_vctrl_v_K`, `leak_na_K` | V, nA | operating points with the pump idle, current into the filter |
| `regulator_points`, `regulator_vctrl_v_K`, `regulator_gain_K`, `regulator_pole_mhz_K` | V, V/V, MHz | AC run of the regulator under the running line's load |
| `regulator_lag_ps` | ps | two 10 mV `vctrl` steps under the running line, read with the AC run's pole: how long after a step `vreg` starts to follow |
| `regulator_fall_mv_per_ns_K`, `regulator_drop_mv_K` | mV/ns, mV | the running line's current over the regulator's output capacitor, and times that capacitor's series resistor |
| `lead_share` | | tap 0's move over the line's in the step run |
| `pfd_points`, `pfd_error_ps_K`, `pfd_gain_K` | ps, A/A | PFD and pump at the step's band and level, charge per ps of error over the pump's DC current at 1, 3 and 8 ps |
| `pfd_overlap_ps` | ps | the same run at zero error |
| `charge_delay_ps` | ps | tap 0 to the pump's charge: the PFD's delay in the same run, plus the detector restorer's design value |
| `preset_low_v`, `preset_mid_v`, `preset_high_v`, `preset_tau_ns` | V, ns | bias operating point and a preset transient |
| `window_low_v`, `window_high_v` | V | bias operating point |
| `vdd_v` | V | the corner's supply |
| `earlylate_offset_ps`, `falselock_threshold_periods`, `insertion_ps`, `output_ps` | ps, periods | design values |

The line is measured in stairs. One transient a band holds the line on its own regulator while `vctrl` rises
through five levels from `vlo` to `vhi`, and every stair's delay is taken from three edges near its end. At
ss_hot the regulator closed only about half of the remaining gap every cycle after a 60 mV rise in a trial
stair run, so where the three edges still close in by a steady ratio, the stair is taken at the end of that
settling. The compare bench
runs its step band the same way from `vmid` towards one period, and then along the step's path in 5 mV
stairs from 30 mV under the lock point to 5 mV over it. The model reads its table on straight lines, so those
path points go in as they are.

The regulator's pole and fall rate take the line's own load. Each stair meters the current that the line draws
from `vreg`, and the regulator's AC run loads `vreg` with that current's resistance and switched capacitance,
as the regulator bench does. The same current sets how fast `vreg` can fall once the pass device is off. The
output capacitor sits behind its series resistor, so `vreg` first drops by the current times that resistor
(about 10 mV at every corner) and then falls at the current over the capacitor. The step run gives only the
lag beside that pole, because at ff_cold every edge after a step already sees the whole move, and a step run
alone cannot tell a fast pole from a short lag there. Only the edge in flight at a step carries the lag, so the
run steps `vctrl` twice, once on a clock edge and once half a period later, and for any line longer than half a
period one of the two lands inside an edge's transit (in band 0 at ff_cold the first one misses). The fit stops
with an error when the lag ends on either edge of its search range (0 to 50 ps), since the pole and the step run
then disagree.

Near lock the PFD and pump give more charge per picosecond of error than further out. At tt in band 0 at
`vmid` the model bench's PFD run gives 1.45, 1.50 and 1.32 times the pump current at 1, 3 and 8 ps (schematic,
`signoff sim` of the model bench). The model therefore takes the gain against the size of the error, on straight
lines between those points and flat beyond them.

## Parameter files

The model bench writes `params.txt` into its run folder. Its first line names the generator and the command
that made it, and its second line is the cells' fingerprint from `benches/cellhash.py` (`# cells_sha256` and
the SHA-256 over every file in `cells/`), so a bench that reads the file can tell whether the cells have
changed since. `params/tt.txt`, `params/ss_hot.txt` and `params/ff_cold.txt` are such files, copied
unchanged from the model bench's run folder at each corner (`make model CORNER=ss_hot`, for example). The
logic's bench uses `params/tt.txt`. Whenever a cell changes, the three files should be made again.

## Testbench

`capvane_tb.sv` closes the model around `rtl/capvane_logic.sv`. With `+scenario=run` it releases reset,
waits for lock, steps the input period by `+step_ps` for the bandwidth, and goes through 1 µs of standby.
With `+scenario=below` it runs the band search on an input below the line's range, and with
`+scenario=step` it drives the controls itself, as the compare bench drives the transistor macro. Each run
writes one line per input cycle to `+log=FILE` for the bench's analysis.
