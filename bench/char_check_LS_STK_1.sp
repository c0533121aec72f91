* LS_STK_1 at one point of its Liberty grid, 0.0966 ns input transition and 0.0234 pF
xdut a y vdd vddh vss LS_STK_1
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
cy y 0 23.4f

* rail to rail in 0.161 ns, which is 0.0966 ns from 20 to 80 %. A falls 60 ns after it rises,
* once the latch has settled, so both edges start from rest.
va a 0 pwl(0 0 1n 0 1.161n {vdd} 61n {vdd} 61.161n 0)

.option klu method=gear reltol=1e-4
.tran 5p 121n 0 5p

.meas tran delay_rise trig v(a) val={vdd/2} rise=1 targ v(y) val={1.5*vdd} rise=1
.meas tran delay_fall trig v(a) val={vdd/2} fall=1 targ v(y) val={1.5*vdd} fall=1
.meas tran t20_rise when v(y)={1.2*vdd} rise=1
.meas tran t80_rise when v(y)={1.8*vdd} rise=1
.meas tran t80_fall when v(y)={1.8*vdd} fall=1
.meas tran t20_fall when v(y)={1.2*vdd} fall=1
.meas tran q_vdd_rise integ i(vvdd) from=0 to=61n
.meas tran q_vddh_rise integ i(vvddh) from=0 to=61n
.meas tran q_vdd_fall integ i(vvdd) from=61n to=121n
.meas tran q_vddh_fall integ i(vvddh) from=61n to=121n
.meas tran q_a_rise integ i(va) from=0 to=61n
.meas tran q_a_fall integ i(va) from=61n to=121n

* the high latch node XB after Y rises, and the current from VDDH meanwhile
.meas tran xb_3n find v(xdut.xb) at=3n
.meas tran xb_31n find v(xdut.xb) at=31n
.meas tran i_vddh_3n find i(vvddh) at=3n
.meas tran i_vddh_31n find i(vvddh) at=31n
.end
