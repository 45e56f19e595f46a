include = "tests/cases/budget/counted.toml"

[library]
cells = ["C2_X1"]
