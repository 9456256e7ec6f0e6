include = "tests/cases/budget_limits.toml"
name = "budget_case"

[[spec]]
name = "model_a0"
figure = "model.model_a0_db"
min = 90
unit = "dB"

[[spec]]
name = "model_gbw"
figure = "model.model_gbw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "model_fp2"
figure = "model.model_fp2_mhz"
min = 5
unit = "MHz"
