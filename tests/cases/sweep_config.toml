# Benches and project rows for the sweep tool's tests
include = "tests/cases/sweep_limits.toml"

[[bench]]
name = "window"
command = "python3 benches/window.py"

[[bench]]
name = "falselock"
command = "python3 benches/falselock.py"

[[bench]]
name = "line"
command = "python3 benches/line.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "no process corner"

[[spec]]
name = "falselock_threshold"
figure = "falselock.threshold_periods"
min = 1.25
max = 1.5
unit = "T"

[[spec]]
name = "window_threshold"
figure = "window.offset_mv"
max = 20
unit = "mV"

[[spec]]
name = "pairing_wrong_direction"
figure = "pairing.wrong_direction"
max = 0
