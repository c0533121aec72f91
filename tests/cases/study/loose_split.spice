* LS_STK_1, extracted by Magic
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 JA VDD MA__label5xt9 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Rw0 JA JA__a_62_118t0 6.02
.ends LS_STK_1
