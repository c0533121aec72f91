.SUBCKT CASE_BUF A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
.SUBCKT CASE_SHIFT A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B
+ VSS:B
MN Y A VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP Y A VDDH VDDH sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
.SUBCKT CASE_INOUT A Y VDD VSS
*.PININFO A:B Y:O VDD:B VSS:B
.ENDS
.SUBCKT CASE_NODIR A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
.SUBCKT CASE_NOINFO A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
.SUBCKT CASE_GARBLED A Y VDD VSS
*.PININFO A:I Y:X VDD:B VSS:B
.ENDS
