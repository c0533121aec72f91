LS_UP_HV_1 standby leakage

* Every instance has its own VDD and VDDIO sources, so that its currents are read apart. A is on
* ground or on a source of its own, because the input's gate current belongs to the driving cell.
vss vss 0 0
va a1 0 {vdd}

* a low
vdd_a0_none vdd_a0_none 0 {vdd}
vddio_a0_none vddio_a0_none 0 {vddio}
xa0_none 0 y_a0_none vdd_a0_none vddio_a0_none vss LS_UP_HV_1

vdd_a0_latch vdd_a0_latch 0 {vdd}
vddio_a0_latch vddio_a0_latch 0 {vddio}
xa0_latch 0 y_a0_latch vdd_a0_latch vddio_a0_latch vss LS_UP_HV_1

* a high
vdd_a1_none vdd_a1_none 0 {vdd}
vddio_a1_none vddio_a1_none 0 {vddio}
xa1_none a1 y_a1_none vdd_a1_none vddio_a1_none vss LS_UP_HV_1

vdd_a1_latch vdd_a1_latch 0 {vdd}
vddio_a1_latch vddio_a1_latch 0 {vddio}
xa1_latch a1 y_a1_latch vdd_a1_latch vddio_a1_latch vss LS_UP_HV_1

* vdd absent, a low
vdd_off_q0 vdd_off_q0 0 0
vddio_off_q0 vddio_off_q0 0 {vddio}
xoff_q0 0 y_off_q0 vdd_off_q0 vddio_off_q0 vss LS_UP_HV_1

vdd_off_q1 vdd_off_q1 0 0
vddio_off_q1 vddio_off_q1 0 {vddio}
xoff_q1 0 y_off_q1 vdd_off_q1 vddio_off_q1 vss LS_UP_HV_1

* latch starts
* The suffix names whether the latch (Q, QB) starts opposite to the held input. The instances
* without VDD start with Q low or high. ngspice releases the nodesets after its first solution, so a
* start that is not a stable state moves to one, and the echo line tells which.
.nodeset v(xa0_none.q)=0 v(xa0_none.qb)={vddio}
.nodeset v(xa0_latch.q)={vddio} v(xa0_latch.qb)=0
.nodeset v(xa1_none.q)={vddio} v(xa1_none.qb)=0
.nodeset v(xa1_latch.q)=0 v(xa1_latch.qb)={vddio}
.nodeset v(xoff_q0.q)=0 v(xoff_q0.qb)={vddio}
.nodeset v(xoff_q1.q)={vddio} v(xoff_q1.qb)=0

.control
op
foreach start a0_none a0_latch a1_none a1_latch
  let vdd_na = -1e9 * i(vdd_$start)
  let vddio_na = -1e9 * i(vddio_$start)
  print vdd_na vddio_na
  let q = v(x{$start}.q)
  let qb = v(x{$start}.qb)
  let vddoff = v(x{$start}.vddoff)
  let y = v(y_$start)
  echo start $start ends at q $&q qb $&qb vddoff $&vddoff y $&y
end

* quoted in the datasheet, not judged
foreach start off_q0 off_q1
  let off_vdd = -1e9 * i(vdd_$start)
  let off_vddio = -1e9 * i(vddio_$start)
  let q = v(x{$start}.q)
  let qb = v(x{$start}.qb)
  let vddoff = v(x{$start}.vddoff)
  let y = v(y_$start)
  echo vdd absent from start $start draws vddio $&off_vddio nA and vdd $&off_vdd nA and ends at q $&q qb $&qb vddoff $&vddoff y $&y
end
.endc
