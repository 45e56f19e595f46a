include = "tests/cases/budget/include_self.toml"
