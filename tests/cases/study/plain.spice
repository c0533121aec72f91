* LS_STK_1, extracted by Magic
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 JA VDD MA VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 MA XA MA VSS sg13_lv_nmos ad=2.35p pd=14.7u as=2.35p ps=14.7u w=7u l=1u pre_layout=0
X2 XA XB VDDH VDDH sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=1u pre_layout=0
X3 XB XA VDDH VDDH sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=1u pre_layout=0
Cw0 MA VSS 3.1e-16
.ends LS_STK_1
