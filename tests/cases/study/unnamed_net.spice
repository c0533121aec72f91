* LS_STK_1, extracted by Magic
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 JA VDD a_40_12# VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends LS_STK_1
