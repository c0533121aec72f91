LS_UP_HV_1 supply order

* Y must stay under 0.1 x VDDIO whenever VDDIO is up or rising and VDD is at 0. Each supply ramps
* in 10 us, and A is held low or tied to VDD, as a driving gate on VDD that holds a 1 leaves it.
vss vss 0 0

* vddio ramped up, vdd absent throughout
vdd_absent vdd_absent 0 0
vddio_ramp vddio_ramp 0 pwl(0 0 1u 0 11u {vddio})
xramp 0 y_ramp vdd_absent vddio_ramp vss LS_UP_HV_1
cramp y_ramp 0 20f

* vddio first: vddio up at 1 to 11 us, vdd up at 20 to 30 us and removed at 40 to 50 us
vddio_first vddio_first 0 pwl(0 0 1u 0 11u {vddio})
vdd_second vdd_second 0 pwl(0 0 20u 0 30u {vdd} 40u {vdd} 50u 0)
xupper_a0 0 y_upper_a0 vdd_second vddio_first vss LS_UP_HV_1
xupper_a1 vdd_second y_upper_a1 vdd_second vddio_first vss LS_UP_HV_1
cupper_a0 y_upper_a0 0 20f
cupper_a1 y_upper_a1 0 20f

* vdd first: vdd up at 1 to 11 us, vddio up at 20 to 30 us, vdd removed at 40 to 50 us
vdd_first vdd_first 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 50u 0)
vddio_second vddio_second 0 pwl(0 0 20u 0 30u {vddio})
xlower_a0 0 y_lower_a0 vdd_first vddio_second vss LS_UP_HV_1
xlower_a1 vdd_first y_lower_a1 vdd_first vddio_second vss LS_UP_HV_1
clower_a0 y_lower_a0 0 20f
clower_a1 y_lower_a1 0 20f

* vddio up, vdd absent, the latch started with Q low and with Q high
vddio_held vddio_held 0 {vddio}
xheld_q0 0 y_held_q0 vdd_absent vddio_held vss LS_UP_HV_1
xheld_q1 0 y_held_q1 vdd_absent vddio_held vss LS_UP_HV_1
.nodeset v(xheld_q0.q)=0 v(xheld_q0.qb)={vddio}
.nodeset v(xheld_q1.q)={vddio} v(xheld_q1.qb)=0

.control
op
let limit = 0.1 * v(vddio_held)
let held_wrong = (v(y_held_q0) gt limit) + (v(y_held_q1) gt limit)
set held_wrong = "$&held_wrong"
set limit = "$&limit"
let y_q0 = v(y_held_q0)
let y_q1 = v(y_held_q1)
let q_q0 = v(xheld_q0.q)
let q_q1 = v(xheld_q1.q)
echo held with vdd absent y is $&y_q0 from q low and $&y_q1 from q high and q ends at $&q_q0 and $&q_q1

tran 20n 60u

* each case's highest Y while vdd is absent
meas tran y_ramp max v(y_ramp) from=0 to=60u
meas tran y_upper_a0_before max v(y_upper_a0) from=0 to=20u
meas tran y_upper_a1_before max v(y_upper_a1) from=0 to=20u
meas tran y_upper_a0_after max v(y_upper_a0) from=50u to=60u
meas tran y_upper_a1_after max v(y_upper_a1) from=50u to=60u
meas tran y_lower_a0_after max v(y_lower_a0) from=50u to=60u
meas tran y_lower_a1_after max v(y_lower_a1) from=50u to=60u

* y with both supplies up, for the record
meas tran y_upper_a1_both find v(y_upper_a1) at=38u
meas tran y_lower_a1_both find v(y_lower_a1) at=38u
echo both supplies up with a high y is $&y_upper_a1_both with vddio first and $&y_lower_a1_both with vdd first

let ramp_wrong = y_ramp gt $limit
let upper_a0_wrong = (y_upper_a0_before gt $limit) + (y_upper_a0_after gt $limit) gt 0
let upper_a1_wrong = (y_upper_a1_before gt $limit) + (y_upper_a1_after gt $limit) gt 0
let lower_a0_wrong = y_lower_a0_after gt $limit
let lower_a1_wrong = y_lower_a1_after gt $limit
let wrong_outputs = $held_wrong + ramp_wrong + upper_a0_wrong + upper_a1_wrong + lower_a0_wrong + lower_a1_wrong
print wrong_outputs
.endc
