.SUBCKT LS_STK_1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN2A JA VDD
+ A VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MCKA A Y A VSS sg13_lv_nmos m=1 w=1.00u l=1.00u ng=1
.ENDS
