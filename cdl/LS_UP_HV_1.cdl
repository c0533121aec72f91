.SUBCKT LS_UP_HV_1 A Y VDD VDDIO VSS
*.PININFO A:I Y:O VDD:B VDDIO:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MCAN AN VDD AN VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MN1 QB A VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MN2 Q AN VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MP1 QB Q VDDIO VDDIO sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP2 Q QB VDDIO VDDIO sg13_hv_pmos m=1 w=300.00n l=600.00n ng=1
MN3 Y QB VSS VSS sg13_hv_nmos m=1 w=450.00n l=450.00n ng=1
MP3 Y QB VDDIO VDDIO sg13_hv_pmos m=1 w=900.00n l=450.00n ng=1
MP4 UP1 UP1 VDDIO VDDIO sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP5 UP2 UP2 UP1 VDDIO sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP6 VDDOFF VDD UP2 VDDIO sg13_hv_pmos m=1 w=300.00n l=1.00u ng=1
MN4 VDDOFF VDD VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN5 Q VDDOFF VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
.ENDS
