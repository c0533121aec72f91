include = "tests/cases/datasheet/limits.toml"

[library]
layout = "mag/{cell}.mag"

# a bench of the same name as the row, which is no spec row
[[bench]]
name = "order_LS_UP_HV_1"
deck = "bench/order_LS_UP_HV_1.sp"

[[spec]]
name = "order_LS_UP_HV_1"
figure = "order_LS_UP_HV_1.wrong_outputs"
max = 0
about = outputs not low while VDDIO is up and VDD is absent, over both supply orders
