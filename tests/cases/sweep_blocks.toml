# Blocks, benches and rows for the sweep tool's choice of each block's shortest bench
include = "tests/cases/sweep_limits.toml"

[library]
cells = ["dll_cp", "dll_ldo", "dll_stage", "dll_bias", "dll_interp"]

[[bench]]
name = "spacing"
command = "python3 benches/spacing.py"
minutes = 100

[[bench]]
name = "pump"
command = "python3 benches/pump.py"
minutes = 30

[[bench]]
name = "model"
command = "python3 benches/model.py"
minutes = 80

[[bench]]
name = "regulator"
command = "python3 benches/regulator.py"
minutes = 90

[[bench]]
name = "line"
command = "python3 benches/line.py"
minutes = 100

[[spec]]
name = "bandwidth_4g"
figure = "model.bw_fraction_4g"
min = 0.025
max = 0.1
cell = "dll_cp"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 10
unit = "%"
cell = "dll_cp"

[[spec]]
name = "lock_corners"
figure = "loop.locked"
min = 1
cell = "dll_cp"
at = {fin_ghz = [3.0, 4.0]}

[[spec]]
name = "regulator_bandwidth"
figure = "regulator.bandwidth_ratio"
min = 2
cell = "dll_ldo"

[[spec]]
name = "phase_spacing"
figure = "spacing.error_ps"
max = 4
unit = "ps"
cell = "dll_stage"

[[spec]]
name = "line_delay_floor"
figure = "line.delay_floor_ps"
min = 125
unit = "ps"
cell = "dll_stage"

[[spec]]
name = "interp_monotonic"
figure = "interp.reversals"
max = 0
cell = "dll_interp"
