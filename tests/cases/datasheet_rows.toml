# Rows for the datasheet table tests

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vcc = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40
params = {vcc = 1.2}

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85
params = {vcc = 1.2}

[[spec]]
name = "unit_error"
about = "Unit current error"
figure = "macro.unit_error_pct"
min = -4
max = 4
unit = "%"

[[spec]]
name = "impedance_stretch"
about = "Base-line impedance"
figure = "zbl.z_max_ohm"
max = 10
unit = "ohm"
stretch = true
