include = "tests/cases/datasheet/config/small.limits.toml"

[[bench]]
name = "macro"
deck = "bench/macro.sp"

[[spec]]
name = "observe_tracking"
figure = "observe.err_mv"
max = 10
unit = "mV"
corners = ["tt"]
samples = 2
reason = "set at typical"
about = "observed node against TEST_OUT"
