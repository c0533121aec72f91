LS_UP_HV_1 thick-oxide stress at typ, 50 ps edges and 20 fF, against stress_LS_UP_HV_1

* The differences are taken from the saved node voltages after the run, not from behavioural
* sources as the stress bench does, so that the two ways can be compared.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.options method=gear

.subckt LS_UP_HV_1 A Y VDD VDDIO VSS
XMN0 AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMP0 AN A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMCAN AN VDD AN VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
XMN1 QB A VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
XMN2 Q AN VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
XMP1 QB Q VDDIO VDDIO sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
XMP2 Q QB VDDIO VDDIO sg13_hv_pmos m=1 w=300.00n l=600.00n ng=1
XMN3 Y QB VSS VSS sg13_hv_nmos m=1 w=450.00n l=450.00n ng=1
XMP3 Y QB VDDIO VDDIO sg13_hv_pmos m=1 w=900.00n l=450.00n ng=1
XMP4 UP1 UP1 VDDIO VDDIO sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
XMP5 UP2 UP2 UP1 VDDIO sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
XMP6 VDDOFF VDD UP2 VDDIO sg13_hv_pmos m=1 w=300.00n l=1.00u ng=1
XMN4 VDDOFF VDD VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
XMN5 Q VDDOFF VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
.ends

x1 a y vdd vddio vss LS_UP_HV_1
vvss vss 0 0
vvdd vdd 0 1.2
vvddio vddio 0 3.3
va a 0 pwl(0 0 5n 0 5.05n 1.2 25n 1.2 25.05n 0 45n 0 45.05n 1.2 65n 1.2 65.05n 0)
cload y 0 20f

.control
tran 5p 85n

* pairs of the checked devices
let mp1_vgs = abs(v(x1.q) - v(vddio))
let mp1_vgd = abs(v(x1.q) - v(x1.qb))
let mp2_vds = abs(v(x1.q) - v(vddio))
let mn2_vds = abs(v(x1.q) - v(vss))
let mn3_vgd = abs(v(x1.qb) - v(y))
let mp3_vds = abs(v(y) - v(vddio))
let mp6_vds = abs(v(x1.vddoff) - v(x1.up2))

meas tran check_mp1_vgs max mp1_vgs
meas tran check_mp1_vgd max mp1_vgd
meas tran check_mp2_vds max mp2_vds
meas tran check_mn2_vds max mn2_vds
meas tran check_mn3_vgd max mn3_vgd
meas tran check_mp3_vds max mp3_vds
meas tran check_mp6_vds max mp6_vds
.endc
.end
