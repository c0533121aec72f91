kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["TEMPLATE_DH", "LS_STK_1", "LS_UP_HV_1"]

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 2.4, vddio = 3.3}

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 2.16, vddio = 3.0}

[[spec]]
name = "stress_vgs_LS_UP_HV_1"
figure = "stress_LS_UP_HV_1.vgs"
max = 1.32
unit = "V"
about = "largest |Vgs| of any thin-oxide device"

[[spec]]
name = "stress_hv_vgs_LS_UP_HV_1"
figure = "stress_LS_UP_HV_1.hv_vgs"
max = 3.63
unit = "V"
stretch = true
about = "largest |Vgs| of any thick-oxide device"

[[spec]]
name = "stress_hv_vgd_LS_UP_HV_1"
figure = "stress_LS_UP_HV_1.hv_vgd"
max = 3.63  # 3.3 V plus 10 %
unit = "V"
stretch = true
about = "largest |Vgd| of any thick-oxide device"

[[spec]]
name = "stress_hv_vds_LS_UP_HV_1"
figure = "stress_LS_UP_HV_1.hv_vds"
max = 3.63
unit = "V"
stretch = true
about = "largest |Vds| of any thick-oxide device"
