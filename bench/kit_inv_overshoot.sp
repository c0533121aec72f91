sg13g2_inv_1 output overshoot from ideal input ramps at typ

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear
.temp 25

* 18.6 ps is the kit's fastest 20 to 80 % transition, a 31 ps ramp from 0 to 100 %
vdd vdd 0 1.2
va1 a1 0 pulse(0 1.2 1n 18.6p 18.6p 2n 4n)
va2 a2 0 pulse(0 1.2 1n 31p 31p 2n 4n)
x1 y1 a1 vdd 0 sg13g2_inv_1
x2 y2 a2 vdd 0 sg13g2_inv_1
c1 y1 0 1f
c2 y2 0 1f

.tran 1p 6n
.meas tran y_max_18p6 max v(y1)
.meas tran y_min_18p6 min v(y1)
.meas tran y_max_31p max v(y2)
.meas tran y_min_31p min v(y2)
.end
