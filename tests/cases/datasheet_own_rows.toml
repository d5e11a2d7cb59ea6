# Rows of the project's own for the README tests

[[spec]]
name = "edge_peak"
about = "Largest current of units 0 and 1 through each mode edge"
figure = "macro.edge_peak_pct"
min = -25
max = 25
unit = "%"

[[spec]]
name = "supply_current"
about = "VDD current, high mode"
figure = "macro.idd_ma"
max = 5
unit = "mA"
