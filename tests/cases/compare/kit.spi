* case cells as the kit's SPICE netlist gives them
.subckt sg13g2_LevelUp vdd iovdd vss i o
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_i_inv i_n i vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends sg13g2_LevelUp
.subckt CASE_CALLS a y vdd vss
Xinv a y vdd vss sg13g2_inv_1
.ends CASE_CALLS
