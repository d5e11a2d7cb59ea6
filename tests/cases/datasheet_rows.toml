# Rows for the datasheet table tests

[[corner]]
name = "tt"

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
