* LS_STK_1, extracted by Magic
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 JA VDD MA VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 MA XA MA VSS sg13_lv_nmos ad=2.38p pd=14.9u as=2.38p ps=14.9u w=7u l=1u pre_layout=0
