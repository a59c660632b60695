include = "tests/cases/characteristics/limits.toml"

[[cell]]
name = "dial_inpair"
layout = "build/gds/dial_inpair.gds"

[[bench]]
name = "main"
deck = "bench/main.sp"

[[bench]]
name = "ratio"
deck = "bench/ratio.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"

[[spec]]
name = "agreement"
figure = "model.noise_agreement_db"
max = 1.0
unit = "dB"
corners = ["tt", "ff_hot"]

[[spec]]
name = "switched"
figure = "model.noise_switched_pa"
max = 35
stretch = true
unit = "pA rms"
