include = "tests/cases/characteristics/limits.toml"

[[spec]]
name = "agreement"
figure = "model.noise_agreement_db"
max = 1.0
unit = "dB"

[[spec]]
name = "switched"
figure = "model.noise_switched_pa"
max = 35
stretch = true
unit = "pA rms"
