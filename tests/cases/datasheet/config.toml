include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "gain"
deck = "bench/gain.sp"
as_printed = ["a", "b"]

[[spec]]
name = "im3_dies"
figure = "im3.im3_dbc"
max = -45
unit = "dBc"
samples = 3
corners = ["slow_cold"]

[[spec]]
name = "step"
figure = "dac.step_mv"
min = 0.855
max = 1.045 # within 10%
unit = "mV"
