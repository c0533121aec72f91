.SUBCKT CASE_EXT A VDD VSS X
*.PININFO A:I X:O VDD:B VSS:B
MN1 X n1 VSS sub! sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 n1 A VSS sub! sg13_hv_nmos m=1 w=550.00n l=450.00n ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=2 w=560.00n l=130.00n ng=1
XR0 VSS sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
.SUBCKT CASE_WIDE A VDD VSS X
MN1 X n1 VSS sub! sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 n1 A VSS sub! sg13_hv_nmos m=1 w=550.00n l=450.00n ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT CASE_MORE A VDD VSS X
MN1 X n1 VSS sub! sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 X n1 VSS sub! sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 n1 A VSS sub! sg13_hv_nmos m=1 w=550.00n l=450.00n ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT CASE_PORTS A VDD VSS Z
MN1 Z n1 VSS sub! sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 n1 A VSS sub! sg13_hv_nmos m=1 w=550.00n l=450.00n ng=1
MP1 Z n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT CASE_RES A VSS
MN1 A A VSS sub! sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XR1 A VSS / rppd w=0.5u l=2u
.ENDS
