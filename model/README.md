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
when the file or a parameter is missing. Lines starting with `#` are comments. The model bench
(`benches/model.py`) writes the file for its corner into its run folder. `params/tt.txt` is that file from
a typical run, which the logic's bench uses.

| parameter | unit | source |
|---|---|---|
| `line_points_bB`, `line_vctrl_v_bB_K`, `line_delay_ps_bB_K` | V, ps | line runs at 4 GHz through the regulator, resampled on a monotone cubic; in the compare bench the step band's curve takes the step run's slope at its level |
| `pump_points`, `pump_vctrl_v_K`, `pump_up_ua_bB_K`, `pump_dn_ua_bB_K` | V, µA | pump sweep across the window |
| `regulator_points`, `regulator_vctrl_v_K`, `regulator_gain_K` | V, V/V | AC run of the regulator with a resistor drawing the line's current |
| `regulator_pole_mhz_K` | MHz | the AC run's shape, scaled to a 10 mV `vctrl` step under the running line |
| `regulator_lag_ps` | ps | the same step run: how long after the step `vreg` starts to follow |
| `lead_share` | | tap 0's move over the line's in the same step run |
| `regulator_fall_mv_per_ns_K` | mV/ns | `vreg` over the stand-in resistor and the regulator's output capacitor |
| `pfd_overlap_ps`, `pfd_gain_ratio` | ps, A/A | PFD with the pump as load at 0 and ±8 ps, charge per ps over the DC pump current |
| `charge_delay_ps` | ps | tap 0 to the pump's charge: the PFD's delay, plus the detector restorer's design value |
| `leak_points`, `leak_vctrl_v_K`, `leak_na_K` | V, nA | operating points with the pump idle, current into the filter |
| `preset_low_v`, `preset_mid_v`, `preset_high_v`, `preset_tau_ns` | V, ns | bias operating point and a preset transient |
| `window_low_v`, `window_high_v` | V | bias operating point |
| `filter_points`, `filter_vctrl_v_K`, `filter_ff_K` | V, fF | AC run of the filter node with the pump idle, across the window |
| `vdd_v` | V | the corner's supply |
| `earlylate_offset_ps`, `falselock_threshold_periods`, `insertion_ps`, `output_ps` | ps, periods | design values |

## Testbench

`capvane_tb.sv` closes the model around `rtl/capvane_logic.sv`. With `+scenario=run` it releases reset,
waits for lock, steps the input period by `+step_ps` for the bandwidth, and goes through 1 µs of standby.
With `+scenario=below` it runs the band search on an input below the line's range, and with
`+scenario=step` it drives the controls itself, as the compare bench drives the transistor macro. Each run
writes one line per input cycle to `+log=FILE` for the bench's analysis.
