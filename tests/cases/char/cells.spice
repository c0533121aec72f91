* case cells, extracted by Magic
.subckt CASE_BUF A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt CASE_SHIFT A Y
+ VDD VDDH VSS
X0 Y A VDD VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDDH VDDH sg13_lv_pmos w=1u l=0.13u
.ends
.subckt CASE_INOUT A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt CASE_NODIR A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt CASE_NOINFO A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt CASE_GARBLED A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
