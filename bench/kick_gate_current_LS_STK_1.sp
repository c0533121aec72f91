LS_STK_1 kick capacitors alone, at the leakage bench's node voltages with A at VDD
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vxa=1.19998 vma=2.0556e-5 vxb=2.3997 vmb=1.20001

* mcka
vxa xa 0 {vxa}
vma ma 0 {vma}
xcka ma xa ma 0 sg13_lv_nmos w=8.86u l=1u ng=1

* mckb
vxb xb 0 {vxb}
vmb mb 0 {vmb}
xckb mb xb mb 0 sg13_lv_nmos w=9.66u l=1u ng=1

.control
set num_threads=1
op
let mcka_gate_na = -1e9 * i(vxa)
let mcka_sd_na = -1e9 * i(vma)
let mckb_gate_na = -1e9 * i(vxb)
let mckb_sd_na = -1e9 * i(vmb)
print mcka_gate_na mcka_sd_na mckb_gate_na mckb_sd_na
.endc
.end
