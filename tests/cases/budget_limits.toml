kind = "models"
kit = "sky130"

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
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "opamp_dc_gain_mismatch"
figure = "opamp_gain.gain_db"
min = 90
samples = 10
unit = "dB"

[[spec]]
name = "f3db_default_tt"
figure = "trim.untrimmed_pct"
min = -5
max = 5
corners = ["tt"]
reason = "typical only"
unit = "%"

[[spec]]
name = "f3db_untrimmed_spread"
figure = "trim.untrimmed_pct"
min = -25
max = 25
stretch = true
unit = "%"
