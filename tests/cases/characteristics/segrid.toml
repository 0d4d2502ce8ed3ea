include = "tests/cases/characteristics/segrid.limits.toml"

[[spec]]
name   = "range_in_phase1"
figure = "range.edge_margin_ns"
min    = 0
unit   = "ns"
