[[spec]]
name = "order_LS_UP_HV_1"
figure = "order_LS_UP_HV_1.wrong_outputs"
max = 0
about = "outputs not low while VDDIO is up and VDD is absent, over both supply orders"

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
max = 3.6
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
