# configuration for the results-table tests
include = "tests/cases/results_limits.toml"

[[spec]]
name = "function"
figure = "top.div_ratio"
min = 1.98
max = 2.02

[[spec]]
name = "search"
figure = "model.search_misses"
max = 0

[[spec]]
name = "pushing"
figure = "pushing.mhz_per_v"
max = 60
stretch = true
