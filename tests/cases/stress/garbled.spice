* a line of XUNDER2 overwritten
.subckt LS_STK_1 A Y VDD VDDH VSS
XUNDER1 mid g130 VSS VSS sg13_lv_nmos w=0.15u l=1u
%%#@ mid g125 VSS VSS ~~ w=0.15u
Rup133 VDDH g133 10.7
Rdown133 g133 VSS 13.3
Rup132 VDDH g132 10.8
Rdown132 g132 VSS 13.2
Rup130 VDDH g130 11
Rdown130 g130 VSS 13
Rup125 VDDH g125 11.5
Rdown125 g125 VSS 12.5
Rup150 VDDH g150 9
Rdown150 g150 VSS 15
Rupmid VDDH mid 17.4
Rdownmid mid VSS 6.6
Ry Y VSS 1k
.ends LS_STK_1
