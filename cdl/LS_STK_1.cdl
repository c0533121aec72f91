.SUBCKT LS_STK_1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MNINV AN A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPINV AN A VDD VDD sg13_lv_pmos m=1 w=220.00n l=130.00n ng=1
MN1A SA A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNSEQA MA MB SA VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1A MA A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MPSEQA MA MB VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MN1B SB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNSEQB MB MA SB VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1B MB AN VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MPSEQB MB MA VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MN2A JA VDD MA VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2B JB VDD MB VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3A JA VDD XA VDDH sg13_lv_pmos m=1 w=3.50u l=130.00n ng=1
MP3B JB VDD XB VDDH sg13_lv_pmos m=1 w=3.50u l=130.00n ng=1
MP2A XA XB VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MP2B XB XA VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MNKA XA XB VDD VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNKB XB XA VDD VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPQA VDD JA XA VDDH sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPQB VDD JB XB VDDH sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MCKA MA XA MA VSS sg13_lv_nmos m=1 w=5.76u l=1.60u ng=1
MCKB MB XB MB VSS sg13_lv_nmos m=1 w=5.76u l=1.68u ng=1
MPBUF XBN XB VDDH VDDH sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNBUF XBN XB VDD VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPOUT Y XBN VDDH VDDH sg13_lv_pmos m=1 w=2.00u l=130.00n ng=1
MNOUT Y XBN VDD VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
.ENDS
