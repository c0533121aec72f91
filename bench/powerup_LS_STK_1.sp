LS_STK_1 power-up from the wrong latch state

* supplies from zero, vddh following twice vdd
vdd vdd 0 pwl(0 0 100n 0 1.1u {vdd})
vddh vddh 0 pwl(0 0 100n 0 1.1u {vddh})
vss vss 0 0

* a held low and a held high, each latch started opposite to its input
va0 a0 0 0
va1 a1 0 pwl(0 0 100n 0 1.1u {vdd})
x0 a0 y0 vdd vddh vss LS_STK_1
x1 a1 y1 vdd vddh vss LS_STK_1
c0 y0 0 20f
c1 y1 0 20f
.ic v(x0.xb)=0.3 v(x0.xa)=0 v(x1.xa)=0.3 v(x1.xb)=0

.options method=gear
.tran 1n 2.1u

.meas tran y_low find v(y0) at=2.1u
.meas tran y_high find v(y1) at=2.1u
.meas tran wrong_outputs param='(y_low > 1.1*vdd ? 1 : 0) + (y_high < vddh - 0.1*vdd ? 1 : 0)'
.end
