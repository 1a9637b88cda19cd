# A made-up configuration for tests/test_side_by_side.py: two rows, one with a max and one with a min.
[[spec]]
name = "err"
figure = "bench.err_mv"
max = 10

[[spec]]
name = "pm"
figure = "bench.pm_deg"
min = 60
