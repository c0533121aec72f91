* a thick-oxide device in the stacked cell
.SUBCKT LS_STK_1 A Y VDD VDDH VSS
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 XA XB VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
.ENDS
