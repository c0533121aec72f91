* LS_STK_1 pieces with split and swapped fingers, a faulty gate and a device of another length
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 ja VDD xa VDDH sg13_lv_pmos ad=0.3325p pd=2.13u as=0.595p ps=4.18u w=1.75u l=0.13u pre_layout=0
X1 ja VSS ma VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 VDDH xb xa VDDH sg13_lv_pmos ad=55.5f pd=0.74u as=0.30275p ps=2.16u w=0.15u l=1u pre_layout=0
X3 ma xa ma VSS sg13_lv_nmos ad=0.5472p pd=3.26u as=2.8152p ps=35.94u w=2.88u l=1.6u pre_layout=0
X4 xa__t1 VDD ja VDDH sg13_lv_pmos ad=0.30275p pd=2.16u as=0.3325p ps=2.13u w=1.75u l=0.13u pre_layout=0
X5 ma__t2 xa ma VSS sg13_lv_nmos ad=0.9792p pd=6.44u as=0 ps=0 w=2.88u l=1.6u pre_layout=0
X6 ma xa ma VSS sg13_lv_nmos ad=1.19p pd=7.68u as=0 ps=0 w=3.5u l=0.5u pre_layout=0
Rw0 xa xa__t1 14.3
Rw1 ma ma__t2 8.15
Cw0 ja VSS 8.6e-17
.ends LS_STK_1
