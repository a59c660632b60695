include = "tests/cases/plots/config_base.toml"

[[bench]]
name = "model"
command = "python3 model/dial_model.py"
