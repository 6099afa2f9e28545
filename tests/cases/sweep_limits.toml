# Corners and rows for the sweep tool's tests, in the form of the locked limits
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = {res_scale = 1.2, cap_scale = 1.2, wire_scale = 1.0}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = {res_scale = 0.8, cap_scale = 0.8, wire_scale = 1.0}

[[spec]]
name = "line_delay_max"
figure = "line.delay_max_ps"
min = 333
unit = "ps"

[[spec]]
name = "interp_dnl_4g"
figure = "interp.dnl_4g_lsb"
max = 0.5
unit = "LSB"
corners = ["tt"]
reason = "typical only"
