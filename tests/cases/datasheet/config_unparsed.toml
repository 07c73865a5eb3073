include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "step"
figure = "dac.step_mv"
min = 0.855 mV
