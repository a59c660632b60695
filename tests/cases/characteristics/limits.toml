kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105

[[spec]]
name = "gain_error"
figure = "main.gain_error_pct"
max = 7
unit = "%"
about = "largest transimpedance error"

[[spec]]
name = "ratio"
figure = "ratio.ratio"
min = 9.9
max = 10.1
samples = 3
corners = ["tt", "ss_hot"]
