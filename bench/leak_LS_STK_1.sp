LS_STK_1 standby leakage

* Every instance has its own VDD and VDDH sources, so that its currents are read apart. A is on
* ground or on a source of its own, because the input's gate current belongs to the driving cell.
vss vss 0 0
va a1 0 {vdd}

* a low
vdd_a0_none vdd_a0_none 0 {vdd}
vddh_a0_none vddh_a0_none 0 {vddh}
xa0_none 0 y_a0_none vdd_a0_none vddh_a0_none vss LS_STK_1

vdd_a0_latch vdd_a0_latch 0 {vdd}
vddh_a0_latch vddh_a0_latch 0 {vddh}
xa0_latch 0 y_a0_latch vdd_a0_latch vddh_a0_latch vss LS_STK_1

vdd_a0_nand vdd_a0_nand 0 {vdd}
vddh_a0_nand vddh_a0_nand 0 {vddh}
xa0_nand 0 y_a0_nand vdd_a0_nand vddh_a0_nand vss LS_STK_1

vdd_a0_both vdd_a0_both 0 {vdd}
vddh_a0_both vddh_a0_both 0 {vddh}
xa0_both 0 y_a0_both vdd_a0_both vddh_a0_both vss LS_STK_1

* a high
vdd_a1_none vdd_a1_none 0 {vdd}
vddh_a1_none vddh_a1_none 0 {vddh}
xa1_none a1 y_a1_none vdd_a1_none vddh_a1_none vss LS_STK_1

vdd_a1_latch vdd_a1_latch 0 {vdd}
vddh_a1_latch vddh_a1_latch 0 {vddh}
xa1_latch a1 y_a1_latch vdd_a1_latch vddh_a1_latch vss LS_STK_1

vdd_a1_nand vdd_a1_nand 0 {vdd}
vddh_a1_nand vddh_a1_nand 0 {vddh}
xa1_nand a1 y_a1_nand vdd_a1_nand vddh_a1_nand vss LS_STK_1

vdd_a1_both vdd_a1_both 0 {vdd}
vddh_a1_both vddh_a1_both 0 {vddh}
xa1_both a1 y_a1_both vdd_a1_both vddh_a1_both vss LS_STK_1

* vddh below vdd
* VDDH at 0 V and at 0.3 V, and at VDD less 0.3 V, the least that the supply rule allows. The
* figures carry the VDDH level in their names, so that the leakage rows, which read vdd_na and
* vddh_na, do not take them.
vdd_vddh_0v_a0 vdd_vddh_0v_a0 0 {vdd}
vddh_vddh_0v_a0 vddh_vddh_0v_a0 0 0
xvddh_0v_a0 0 y_vddh_0v_a0 vdd_vddh_0v_a0 vddh_vddh_0v_a0 vss LS_STK_1

vdd_vddh_0v_a1 vdd_vddh_0v_a1 0 {vdd}
vddh_vddh_0v_a1 vddh_vddh_0v_a1 0 0
xvddh_0v_a1 a1 y_vddh_0v_a1 vdd_vddh_0v_a1 vddh_vddh_0v_a1 vss LS_STK_1

vdd_vddh_0v3_a0 vdd_vddh_0v3_a0 0 {vdd}
vddh_vddh_0v3_a0 vddh_vddh_0v3_a0 0 0.3
xvddh_0v3_a0 0 y_vddh_0v3_a0 vdd_vddh_0v3_a0 vddh_vddh_0v3_a0 vss LS_STK_1

vdd_vddh_0v3_a1 vdd_vddh_0v3_a1 0 {vdd}
vddh_vddh_0v3_a1 vddh_vddh_0v3_a1 0 0.3
xvddh_0v3_a1 a1 y_vddh_0v3_a1 vdd_vddh_0v3_a1 vddh_vddh_0v3_a1 vss LS_STK_1

vdd_vddh_vdd_less_0v3_a0 vdd_vddh_vdd_less_0v3_a0 0 {vdd}
vddh_vddh_vdd_less_0v3_a0 vddh_vddh_vdd_less_0v3_a0 0 {vdd-0.3}
xvddh_vdd_less_0v3_a0 0 y_vddh_vdd_less_0v3_a0 vdd_vddh_vdd_less_0v3_a0 vddh_vddh_vdd_less_0v3_a0 vss LS_STK_1

vdd_vddh_vdd_less_0v3_a1 vdd_vddh_vdd_less_0v3_a1 0 {vdd}
vddh_vddh_vdd_less_0v3_a1 vddh_vddh_vdd_less_0v3_a1 0 {vdd-0.3}
xvddh_vdd_less_0v3_a1 a1 y_vddh_vdd_less_0v3_a1 vdd_vddh_vdd_less_0v3_a1 vddh_vddh_vdd_less_0v3_a1 vss LS_STK_1

* latch starts
* The suffix names what starts opposite to the held input: none, the VDDH latch (XA, XB), the
* NAND latch (MA, MB) or both. ngspice releases the nodesets after its first solution, so a start
* that is not a stable state moves to one, and the echo line tells which.
.nodeset v(xa0_none.xa)={vddh} v(xa0_none.xb)={vdd} v(xa0_none.ma)={vdd} v(xa0_none.mb)=0
.nodeset v(xa0_latch.xa)={vdd} v(xa0_latch.xb)={vddh} v(xa0_latch.ma)={vdd} v(xa0_latch.mb)=0
.nodeset v(xa0_nand.xa)={vddh} v(xa0_nand.xb)={vdd} v(xa0_nand.ma)=0 v(xa0_nand.mb)={vdd}
.nodeset v(xa0_both.xa)={vdd} v(xa0_both.xb)={vddh} v(xa0_both.ma)=0 v(xa0_both.mb)={vdd}
.nodeset v(xa1_none.xa)={vdd} v(xa1_none.xb)={vddh} v(xa1_none.ma)=0 v(xa1_none.mb)={vdd}
.nodeset v(xa1_latch.xa)={vddh} v(xa1_latch.xb)={vdd} v(xa1_latch.ma)=0 v(xa1_latch.mb)={vdd}
.nodeset v(xa1_nand.xa)={vdd} v(xa1_nand.xb)={vddh} v(xa1_nand.ma)={vdd} v(xa1_nand.mb)=0
.nodeset v(xa1_both.xa)={vddh} v(xa1_both.xb)={vdd} v(xa1_both.ma)={vdd} v(xa1_both.mb)=0

.control
op
foreach start a0_none a0_latch a0_nand a0_both a1_none a1_latch a1_nand a1_both
  let vdd_na = -1e9 * i(vdd_$start)
  let vddh_na = -1e9 * i(vddh_$start)
  print vdd_na vddh_na
  let xa = v(x{$start}.xa)
  let xb = v(x{$start}.xb)
  let ma = v(x{$start}.ma)
  let mb = v(x{$start}.mb)
  let y = v(y_$start)
  echo start $start ends at xa $&xa xb $&xb ma $&ma mb $&mb y $&y
end

* vddh below vdd, in uA at 0 and 0.3 V and in nA at vdd less 0.3 V
foreach case 0v_a0 0v_a1 0v3_a0 0v3_a1
  let vddh_{$case}_vdd_ua = -1e6 * i(vdd_vddh_$case)
  let vddh_{$case}_vddh_ua = -1e6 * i(vddh_vddh_$case)
  print vddh_{$case}_vdd_ua vddh_{$case}_vddh_ua
end
foreach case vdd_less_0v3_a0 vdd_less_0v3_a1
  let vddh_{$case}_vdd_na = -1e9 * i(vdd_vddh_$case)
  let vddh_{$case}_vddh_na = -1e9 * i(vddh_vddh_$case)
  print vddh_{$case}_vdd_na vddh_{$case}_vddh_na
end
foreach case 0v_a0 0v_a1 0v3_a0 0v3_a1 vdd_less_0v3_a0 vdd_less_0v3_a1
  let xa = v(xvddh_{$case}.xa)
  let xb = v(xvddh_{$case}.xb)
  let y = v(y_vddh_$case)
  echo vddh case $case ends at xa $&xa xb $&xb y $&y
end
.endc
