kind = "cells"

[library]
cells = ["CASE_SHIFT"]

[[rebuilt]]
committed = "lib/*.lib"
