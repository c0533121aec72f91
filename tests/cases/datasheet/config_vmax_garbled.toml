include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "stress_vgs_vmax_LS_STK_1"
figure = "stress_LS_STK_1.vgs"
max = 1.32
unit = "V"
at = {vdd = 1.22, vddh = 2.44, temp = [-40, cold]}
about = "largest |Vgs| at the maximum supply"

[[spec]]
name = "stress_vgd_vmax_LS_STK_1"
figure = "stress_LS_STK_1.vgd"
max = 1.32
unit = "V"
at = {vdd = 1.22, vddh = 2.44, temp = [-40, cold]}
about = "largest |Vgd| at the maximum supply"

[[spec]]
name = "stress_vds_vmax_LS_STK_1"
figure = "stress_LS_STK_1.vds"
max = 1.32
unit = "V"
at = {vdd = 1.22, vddh = 2.44, temp = [-40, cold]}
about = "largest |Vds| at the maximum supply"
