* hv_vgs of XOVER 10 mV over the thick-oxide limit at VDDIO 4.0 V, first
.subckt LS_UP_HV_1 A Y VDD VDDIO VSS
XOVER g100 g364 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XTHIN g050 g100 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XUNDER1 g100 g360 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XUNDER2 g350 g100 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Rup364 VDDIO g364 9
Rdown364 g364 VSS 91
Rup363 VDDIO g363 9.25
Rdown363 g363 VSS 90.75
Rup360 VDDIO g360 10
Rdown360 g360 VSS 90
Rup350 VDDIO g350 12.5
Rdown350 g350 VSS 87.5
Rup300 VDDIO g300 25
Rdown300 g300 VSS 75
Rup100 VDDIO g100 75
Rdown100 g100 VSS 25
Rup050 VDDIO g050 87.5
Rdown050 g050 VSS 12.5
Ry Y VSS 1k
.ends LS_UP_HV_1
