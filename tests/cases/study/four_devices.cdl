.SUBCKT LS_STK_1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN2A JA VDD MA VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MCKA MA XA MA VSS sg13_lv_nmos m=1 w=7.00u l=1.00u ng=1
MP2A XA XB VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MP2B XB XA VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
.ENDS
