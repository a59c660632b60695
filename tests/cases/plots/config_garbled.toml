include = "tests/cases/plots/config_base.toml"

[[bench]
name = "model"
