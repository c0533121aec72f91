kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["CASE_SHIFT", "CASE_BUF"]

# corners
[[corner]]
name = "fast_1p32V_m40C"   # cold end
process = "ff"
vdd = 1.32
temp = -40
params = {vddh = 2.64, vddio = 3.6}

[[rebuilt]]
committed = "lib/*.lib"
built = "build/lib/*.lib"

[[corner]]
# resistors and capacitors at their worst
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[cell]]
name = "CASE_SHIFT"
bias = {VDDH = "vddh"}
