LS_STK_1 kick capacitor gate current, one device at its static bias
.lib cornerMOSlv.lib mos_tt
.temp 25
vg g 0 1.2
vsd sd 0 0
xc sd g sd 0 sg13_lv_nmos w=7u l=1u ng=1
.control
set num_threads=1
op
print -i(vg)
.endc
.end
