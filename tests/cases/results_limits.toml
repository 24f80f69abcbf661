# limits for the results-table tests: one row of each kind of bound
[[spec]]
name = "range_high"
figure = "tune.f_max_ghz"
min = 3.4
unit = "GHz"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 13
unit = "mW"
