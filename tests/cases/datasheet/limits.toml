# three corners and a few rows
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "gain.conv_db"
min = -15
unit = "dB"
about = "gain"

[[spec]]
name = "leakage"
figure = "trim.after_db"
min = 40
unit = "dB"
samples = 3
corners = ["tt", "fast_hot"]
reason = "trimmed at each process"

[[spec]]
name = "before"
figure = "trim.before_db"
unit = "dB"
stretch = true
samples = 3
corners = ["tt"]

[[spec]]
name = "noise"
figure = "noise.input_nv"
max = 30
unit = "nV/rtHz"
at = {temp = [125]}

[[spec]]
name = "agreement"
figure = "model.im3_error_db"
max = 2
unit = "dB"
