* LS_STK_1, extracted by Magic
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 MA__label5xt1 VDD JA__a_62_118t0 VSS__label4xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 MA__label5xt2 XA__a_180_40t1 MA__label5xt3 VSS__label4xt1 sg13_lv_nmos ad=1.19p pd=7.68u as=0.63p ps=3.86u w=3.5u l=1u
+ pre_layout=0
X2 VDDH__label3xt0 XB XA__a_180_40t0 VDDH sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=1u pre_layout=0
X3 XB XA__a_180_40t2 VDDH__label3xt1 VDDH sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=1u pre_layout=0
X4 MA__label5xt3 XA__a_180_40t1 MA__label5xt4 VSS__label4xt1 sg13_lv_nmos ad=0.63p pd=3.86u as=1.19p ps=7.68u w=3.5u l=1u pre_layout=0
Rw0 MA MA__label5xt1 12.4
Rw1 MA MA__label5xt2 8.15
Rw2 MA__label5xt2 MA__label5xt3 31.2
Rw3 MA__label5xt3 MA__label5xt4 30.9
Rw4 JA JA__a_62_118t0 6.02
Rw5 VSS VSS__label4xt0 17.6
Rw6 VSS VSS__label4xt1 9.05
Rw7 XA XA__a_180_40t0 14.3
Rw8 XA XA__a_180_40t1 7.71
Rw9 XA__a_180_40t0 XA__a_180_40t2 22.8
Rw10 VDDH VDDH__label3xt0 5.49
Rw11 VDDH VDDH__label3xt1 5.73
Cw0 MA__label5xt2 VSS 3.1e-16
Cw1 XA XB 1.2e-16
Cw2 JA VDD 8.4e-17
Cw3 XA__a_180_40t1 MA__label5xt3 2.3e-16
.ends LS_STK_1
