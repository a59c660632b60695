kind = "models"

[[spec]]
name = "gain_error"
figure = "main.gain_error_pct"
max = 7
unit = "%"

[[spec]]
name = "ratio"
figure = "ratio.ratio"
min = 9.9
max = 10.1
samples = 3
