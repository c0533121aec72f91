* case cells for the deck, one device each
.subckt LS_STK_1 A Y VDD VDDH VSS
X0 Y A VDDH VDDH sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_LevelUp o i iovdd vss vdd
X0 o i vss vss sg13_hv_nmos w=1.9u l=0.45u
.ends
.subckt LS_UP_HV_1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1.9u l=0.45u
.ends
