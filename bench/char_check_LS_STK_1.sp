* LS_STK_1 at one point of its Liberty grid, 0.0966 ns input transition and 0.0234 pF
xdut a y vdd vddh vss LS_STK_1
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
cy y 0 23.4f

* rail to rail in 0.161 ns, which is 0.0966 ns from 20 to 80 %. A falls 160 ns after it rises,
* so that the rise has a 150 ns window and both edges start from rest.
va a 0 pwl(0 0 1n 0 1.161n {vdd} 161n {vdd} 161.161n 0)

.option klu method=gear reltol=1e-4
.tran 5p 221n 0 5p

.meas tran delay_rise trig v(a) val={vdd/2} rise=1 targ v(y) val={1.5*vdd} rise=1
.meas tran delay_fall trig v(a) val={vdd/2} fall=1 targ v(y) val={1.5*vdd} fall=1
.meas tran t20_rise when v(y)={1.2*vdd} rise=1
.meas tran t80_rise when v(y)={1.8*vdd} rise=1
.meas tran t80_fall when v(y)={1.8*vdd} fall=1
.meas tran t20_fall when v(y)={1.2*vdd} fall=1
.meas tran q_vdd_rise integ i(vvdd) from=0 to=61n
.meas tran q_vddh_rise integ i(vvddh) from=0 to=61n
.meas tran q_vdd_fall integ i(vvdd) from=161n to=221n
.meas tran q_vddh_fall integ i(vvddh) from=161n to=221n
.meas tran q_a_rise integ i(va) from=0 to=61n
.meas tran q_a_fall integ i(va) from=161n to=221n

* the high latch node XB after Y rises, and the current from VDDH meanwhile
.meas tran xb_3n find v(xdut.xb) at=3n
.meas tran xb_31n find v(xdut.xb) at=31n
.meas tran i_vddh_3n find i(vvddh) at=3n
.meas tran i_vddh_31n find i(vvddh) at=31n
.meas tran xb_settle_10mv trig v(y) val={1.5*vdd} rise=1 targ v(xdut.xb) val={vddh-0.01} rise=1
.meas tran xb_settle_1mv trig v(y) val={1.5*vdd} rise=1 targ v(xdut.xb) val={vddh-0.001} rise=1

* VDDH energy of the rise from the start of the input ramp, over signoff's window of about 4 ns,
* until 40 ns after the ramp, the characteriser's window before it was lengthened to 80 ns, and
* over 150 ns. Leakage and the load's charge are included.
.meas tran q_vddh_rise_4n integ i(vvddh) from=1n to=5n
.meas tran q_vddh_rise_40n integ i(vvddh) from=1n to=41.161n
.meas tran q_vddh_rise_150n integ i(vvddh) from=1n to=151n
.meas tran e_vddh_rise_4n param='-vddh*q_vddh_rise_4n'
.meas tran e_vddh_rise_40n param='-vddh*q_vddh_rise_40n'
.meas tran e_vddh_rise_150n param='-vddh*q_vddh_rise_150n'
.end
