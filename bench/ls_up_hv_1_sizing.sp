LS_UP_HV_1 sizing sweep on the schematic beside sg13g2_LevelUp, typ, 0.1 ns input transition, 20 fF

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.temp 25
.option method=gear reltol=1e-4

* the circuit of cdl/LS_UP_HV_1.cdl with its widths and latch lengths as parameters, and without
* MCAN, which ls_up adds
.subckt ls_up_core a y an vdd vddio vss wn0=0.3 wp0=0.3 wn1=2.0 wn2=2.0 wp1=0.3 wp2=0.3 lp1=0.45 lp2=0.6 wn3=0.45 wp3=0.9
xmn0 an a vss vss sg13_lv_nmos w={wn0*1u} l=0.13u
xmp0 an a vdd vdd sg13_lv_pmos w={wp0*1u} l=0.13u
xmn1 qb a vss vss sg13_hv_nmos w={wn1*1u} l=0.45u
xmn2 q an vss vss sg13_hv_nmos w={wn2*1u} l=0.45u
xmp1 qb q vddio vddio sg13_hv_pmos w={wp1*1u} l={lp1*1u}
xmp2 q qb vddio vddio sg13_hv_pmos w={wp2*1u} l={lp2*1u}
xmn3 y qb vss vss sg13_hv_nmos w={wn3*1u} l=0.45u
xmp3 y qb vddio vddio sg13_hv_pmos w={wp3*1u} l=0.45u
xmp4 up1 up1 vddio vddio sg13_hv_pmos w=0.3u l=0.45u
xmp5 up2 up2 up1 vddio sg13_hv_pmos w=0.3u l=0.45u
xmp6 vddoff vdd up2 vddio sg13_hv_pmos w=0.3u l=1.0u
xmn4 vddoff vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xmn5 q vddoff vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends

.subckt ls_up a y vdd vddio vss wn0=0.3 wp0=0.3 wn1=2.0 wn2=2.0 wp1=0.3 wp2=0.3 lp1=0.45 lp2=0.6 wn3=0.45 wp3=0.9
x1 a y an vdd vddio vss ls_up_core wn0={wn0} wp0={wp0} wn1={wn1} wn2={wn2} wp1={wp1} wp2={wp2} lp1={lp1} lp2={lp2} wn3={wn3} wp3={wp3}
xmcan an vdd an vss sg13_lv_nmos w=0.3u l=0.5u
.ends

* A rises at 2 ns and falls at 12 ns, 0.1 ns from 20 to 80 %
va a 0 pwl(0 0 2n 0 2.1667n 1.2 12n 1.2 12.1667n 0)

* each variant has supplies of its own, so that its energy is read apart
vdd_drawn vdd_drawn 0 1.2
vio_drawn vio_drawn 0 3.3
x_drawn a y_drawn vdd_drawn vio_drawn 0 ls_up
vdd_sketch vdd_sketch 0 1.2
vio_sketch vio_sketch 0 3.3
x_sketch a y_sketch an_sketch vdd_sketch vio_sketch 0 ls_up_core wn0=2.0 wp0=4.0 wp1=0.35 wp2=0.35 lp2=0.45 wn3=2.0 wp3=4.0
vdd_inv06 vdd_inv06 0 1.2
vio_inv06 vio_inv06 0 3.3
x_inv06 a y_inv06 vdd_inv06 vio_inv06 0 ls_up wp0=0.6
vdd_pair1 vdd_pair1 0 1.2
vio_pair1 vio_pair1 0 3.3
x_pair1 a y_pair1 vdd_pair1 vio_pair1 0 ls_up wn1=1.0 wn2=1.0
vdd_pair3 vdd_pair3 0 1.2
vio_pair3 vio_pair3 0 3.3
x_pair3 a y_pair3 vdd_pair3 vio_pair3 0 ls_up wn1=3.0 wn2=3.0
vdd_long vdd_long 0 1.2
vio_long vio_long 0 3.3
x_long a y_long vdd_long vio_long 0 ls_up lp1=1.0 lp2=1.0
vdd_mp1 vdd_mp1 0 1.2
vio_mp1 vio_mp1 0 3.3
x_mp1 a y_mp1 vdd_mp1 vio_mp1 0 ls_up wp1=0.4
vdd_out vdd_out 0 1.2
vio_out vio_out 0 3.3
x_out a y_out vdd_out vio_out 0 ls_up wn3=0.9 wp3=1.8
vdd_nocap vdd_nocap 0 1.2
vio_nocap vio_nocap 0 3.3
x_nocap a y_nocap an_nocap vdd_nocap vio_nocap 0 ls_up_core
vdd_short vdd_short 0 1.2
vio_short vio_short 0 3.3
x_short a y_short vdd_short vio_short 0 ls_up lp2=0.45
vdd_kit vdd_kit 0 1.2
vio_kit vio_kit 0 3.3
x_kit vdd_kit vio_kit 0 a y_kit sg13g2_LevelUp

cl_drawn y_drawn 0 20f
cl_sketch y_sketch 0 20f
cl_inv06 y_inv06 0 20f
cl_pair1 y_pair1 0 20f
cl_pair3 y_pair3 0 20f
cl_long y_long 0 20f
cl_mp1 y_mp1 0 20f
cl_out y_out 0 20f
cl_nocap y_nocap 0 20f
cl_short y_short 0 20f
cl_kit y_kit 0 20f

.control
set num_threads=1
tran 1p 24n
foreach case drawn nocap short sketch inv06 pair1 pair3 long mp1 out kit
  meas tran rise trig v(a) val=0.6 rise=1 targ v(y_$case) val=1.65 rise=1
  meas tran fall trig v(a) val=0.6 fall=1 targ v(y_$case) val=1.65 fall=1
  meas tran q_io integ i(vio_$case) from=1n to=23n
  meas tran q_dd integ i(vdd_$case) from=1n to=23n
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  let e_io = -q_io*3.3e15
  let e_dd = -q_dd*1.2e15
  echo "sizing $case rise $&rise_ps ps fall $&fall_ps ps vddio $&e_io fJ vdd $&e_dd fJ"
end
.endc

.end
