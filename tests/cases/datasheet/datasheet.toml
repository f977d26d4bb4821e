# Datasheet cases
include = "tests/cases/datasheet/limits.toml"
