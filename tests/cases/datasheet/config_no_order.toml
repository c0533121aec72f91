include = "tests/cases/datasheet/limits.toml"

[library]
layout = "mag/{cell}.mag"

