LS_UP_HV_1 supply order sketch, thick-oxide level-up shifter with and without the VDD sense

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.options method=gear

* shifter, q follows A and qb drives the output inverter
.subckt ls_up_hv a y q qb vdd vddio vss
XMN0 an a vss vss sg13_lv_nmos w=2.0u l=0.13u
XMP0 an a vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMN1 qb a vss vss sg13_hv_nmos w=2.0u l=0.45u
XMN2 q an vss vss sg13_hv_nmos w=2.0u l=0.45u
XMP1 qb q vddio vddio sg13_hv_pmos w=0.35u l=0.45u
XMP2 q qb vddio vddio sg13_hv_pmos w=0.35u l=0.45u
XMN3 y qb vss vss sg13_hv_nmos w=2.0u l=0.45u
XMP3 y qb vddio vddio sg13_hv_pmos w=4.0u l=0.45u
.ends

* vdd sense, pulls q low while VDD is absent
* two diode-connected PMOS drop the source of the sense pull-up to about a threshold above VDD,
* so the ratioed sense inverter draws nanoamperes rather than microamperes while VDD is present
.subckt vdd_sense q vdd vddio vss
XMP4 up1 up1 vddio vddio sg13_hv_pmos w=0.3u l=0.45u
XMP5 up2 up2 up1 vddio sg13_hv_pmos w=0.3u l=0.45u
XMP6 vdd_off vdd up2 vddio sg13_hv_pmos w=0.3u l=0.45u
XMN4 vdd_off vdd vss vss sg13_hv_nmos w=1.0u l=0.45u
XMN5 q vdd_off vss vss sg13_hv_nmos w=0.6u l=0.45u
.ends

.subckt plain a y q qb vdd vddio vss
X1 a y q qb vdd vddio vss ls_up_hv
C1 y vss 20f
.ends

.subckt held a y q qb vdd vddio vss
X1 a y q qb vdd vddio vss ls_up_hv
X2 q vdd vddio vss vdd_sense
C1 y vss 20f
.ends

* vdd absent, vddio at 3.3 V, both latch states
Vdd_absent vdd_absent 0 0
Vio_off_plain_q1 vio_off_plain_q1 0 3.3
Vio_off_plain_q0 vio_off_plain_q0 0 3.3
Vio_off_held_q1 vio_off_held_q1 0 3.3
Vio_off_held_q0 vio_off_held_q0 0 3.3
Xoff_plain_q1 0 y_off_plain_q1 q_off_plain_q1 qb_off_plain_q1 vdd_absent vio_off_plain_q1 0 plain
Xoff_plain_q0 0 y_off_plain_q0 q_off_plain_q0 qb_off_plain_q0 vdd_absent vio_off_plain_q0 0 plain
Xoff_held_q1 0 y_off_held_q1 q_off_held_q1 qb_off_held_q1 vdd_absent vio_off_held_q1 0 held
Xoff_held_q0 0 y_off_held_q0 q_off_held_q0 qb_off_held_q0 vdd_absent vio_off_held_q0 0 held
.ic v(q_off_plain_q1)=3.3 v(qb_off_plain_q1)=0 v(q_off_plain_q0)=0 v(qb_off_plain_q0)=3.3
.ic v(q_off_held_q1)=3.3 v(qb_off_held_q1)=0 v(q_off_held_q0)=0 v(qb_off_held_q0)=3.3
.nodeset v(q_off_plain_q1)=3.3 v(qb_off_plain_q1)=0 v(q_off_plain_q0)=0 v(qb_off_plain_q0)=3.3
.nodeset v(q_off_held_q1)=3.3 v(qb_off_held_q1)=0 v(q_off_held_q0)=0 v(qb_off_held_q0)=3.3

* vddio ramp, vdd held at 0
Vio_ramp_plain vio_ramp_plain 0 pwl(0 0 10u 0 110u 3.3)
Vio_ramp_held vio_ramp_held 0 pwl(0 0 10u 0 110u 3.3)
Xramp_plain 0 y_ramp_plain q_ramp_plain qb_ramp_plain vdd_absent vio_ramp_plain 0 plain
Xramp_held 0 y_ramp_held q_ramp_held qb_ramp_held vdd_absent vio_ramp_held 0 held

* normal operation, A low to 200 us, high to 400 us, low to 600 us, high after
Vdd_run vdd_run 0 1.2
Va_run a_run 0 pwl(0 0 200u 0 200.1u 1.2 400u 1.2 400.1u 0 600u 0 600.1u 1.2)
Vio_run_plain vio_run_plain 0 3.3
Vio_run_held vio_run_held 0 3.3
Xrun_plain a_run y_run_plain q_run_plain qb_run_plain vdd_run vio_run_plain 0 plain
Xrun_held a_run y_run_held q_run_held qb_run_held vdd_run vio_run_held 0 held

* vdd first, vdd up at 10 to 110 us, vddio up at 200 to 300 us
Vdd_first vdd_first 0 pwl(0 0 10u 0 110u 1.2)
Vio_first vio_first 0 pwl(0 0 200u 0 300u 3.3)
Xfirst_plain_a0 0 y_first_plain_a0 q_first_plain_a0 qb_first_plain_a0 vdd_first vio_first 0 plain
Xfirst_plain_a1 vdd_first y_first_plain_a1 q_first_plain_a1 qb_first_plain_a1 vdd_first vio_first 0 plain
Xfirst_held_a0 0 y_first_held_a0 q_first_held_a0 qb_first_held_a0 vdd_first vio_first 0 held
Xfirst_held_a1 vdd_first y_first_held_a1 q_first_held_a1 qb_first_held_a1 vdd_first vio_first 0 held

* vddio first, vddio up at 10 to 110 us, vdd up at 200 to 300 us and down at 500 to 600 us
Vdd_late vdd_late 0 pwl(0 0 200u 0 300u 1.2 500u 1.2 600u 0)
Vio_late_plain_a0 vio_late_plain_a0 0 pwl(0 0 10u 0 110u 3.3)
Vio_late_plain_a1 vio_late_plain_a1 0 pwl(0 0 10u 0 110u 3.3)
Vio_late_held_a0 vio_late_held_a0 0 pwl(0 0 10u 0 110u 3.3)
Vio_late_held_a1 vio_late_held_a1 0 pwl(0 0 10u 0 110u 3.3)
Xlate_plain_a0 0 y_late_plain_a0 q_late_plain_a0 qb_late_plain_a0 vdd_late vio_late_plain_a0 0 plain
Xlate_plain_a1 vdd_late y_late_plain_a1 q_late_plain_a1 qb_late_plain_a1 vdd_late vio_late_plain_a1 0 plain
Xlate_held_a0 0 y_late_held_a0 q_late_held_a0 qb_late_held_a0 vdd_late vio_late_held_a0 0 held
Xlate_held_a1 vdd_late y_late_held_a1 q_late_held_a1 qb_late_held_a1 vdd_late vio_late_held_a1 0 held

.control
set num_threads=1

* dc states with vdd absent
op
foreach case off_plain_q1 off_plain_q0 off_held_q1 off_held_q0
  let y = v(y_$case)
  let i_na = -1e9*i(vio_$case)
  echo "op $case y $&y V vddio $&i_na nA"
end

* the low latch node drifts up by leakage over about a second, so the run lasts 2 s
tran 10u 2

foreach case off_plain_q1 off_plain_q0 off_held_q1 off_held_q0 ramp_plain ramp_held
  meas tran y_max max v(y_$case) from=0.1u to=200u
  meas tran y_end find v(y_$case) at=2
  meas tran i_end find i(vio_$case) at=2
  let i_na = -1e9*i_end
  echo "tran $case y_max $&y_max V y_end $&y_end V vddio_end $&i_na nA"
end

foreach case run_plain run_held
  meas tran y_a0 find v(y_$case) at=190u
  meas tran y_a1 find v(y_$case) at=390u
  meas tran y_a0b find v(y_$case) at=590u
  meas tran y_a1b find v(y_$case) at=790u
  meas tran i_a0 find i(vio_$case) at=190u
  meas tran i_a1 find i(vio_$case) at=390u
  let i0_na = -1e9*i_a0
  let i1_na = -1e9*i_a1
  echo "tran $case y $&y_a0 $&y_a1 $&y_a0b $&y_a1b V vddio a0 $&i0_na nA a1 $&i1_na nA"
end

foreach case first_plain_a0 first_plain_a1 first_held_a0 first_held_a1
  meas tran y_max_vdd max v(y_$case) from=0.1u to=200u
  meas tran y_both find v(y_$case) at=450u
  meas tran y_end find v(y_$case) at=2
  echo "tran $case vdd_only_max $&y_max_vdd V both $&y_both V end $&y_end V"
end

foreach case late_plain_a0 late_plain_a1 late_held_a0 late_held_a1
  meas tran y_max_io max v(y_$case) from=0.1u to=200u
  meas tran y_both find v(y_$case) at=450u
  meas tran y_end find v(y_$case) at=2
  meas tran i_end find i(vio_$case) at=2
  let i_na = -1e9*i_end
  echo "tran $case vddio_only_max $&y_max_io V both $&y_both V vdd_removed $&y_end V vddio_end $&i_na nA"
end
meas tran vdd_rise_plain find v(vdd_late) when v(y_late_plain_a1)=1.65 rise=1
meas tran vdd_rise_held find v(vdd_late) when v(y_late_held_a1)=1.65 rise=1
meas tran vdd_fall_held find v(vdd_late) when v(y_late_held_a1)=1.65 fall=1
echo "tran late_a1 y crosses 1.65 V at vdd $&vdd_rise_plain (plain) $&vdd_rise_held (held) rising, $&vdd_fall_held (held) falling"
.endc

.end
