* case cells, extracted by Magic
.subckt CASE_EXT X A VSS VDD
X0 X n1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u
X1 X n1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u
X2 VDD A n1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u
+ w=0.84u l=0.13u
X3 VSS A n1 VSS sg13_hv_nmos w=0.55u l=0.45u
C0 n1 X 0.25f
C1 A n1 0.5f
C2 n1 VSS 1.25f $ **FLOATING
.ends
.subckt CASE_DIODE A VSS
X0 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
D0 VSS A dantenna l=0.78u w=0.78u
.ends
.subckt CASE_OPEN A VSS
X0 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
