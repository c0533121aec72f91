Benches
=======

Signoff runs each bench at typ_1p20V_25C and slow_1p08V_125C on the netlist that
``signoff extract`` writes. The schematic study of LS_STK_1 (``make study``) runs the same
conditions on the CDL before a layout exists.

Stress
------

``stress_CELL`` (``tcl/stress.tcl -cell CELL``, LS_STK_1 when no cell is named) reads
``$SIGNOFF_NETLIST`` and follows every sg13_lv and
sg13_hv device with its drain, gate, source and bulk nets. Parallel fingers (same model, gate, bulk
and length, and the same drain and source in either order) are folded into one device. The device
takes the name of the schematic device with the same model, nets and length, and its fingers are
measured in that device's terminal order. A device that matches no schematic device keeps its
extracted name and is followed all the same, so a wiring fault in the layout is reported as stress.

It prints these figures, each the largest over every device of its oxide and every run:

============================  ==========================================================
figure                        value
============================  ==========================================================
``vgs``, ``vgd``, ``vds``     largest \|Vgs\|, \|Vgd\| and \|Vds\| of a thin device
``vgb``                       largest \|Vgb\| of a thin device
``hv_vgs``, ``hv_vgd``,       largest \|Vgs\|, \|Vgd\| and \|Vds\| of a thick device, printed
``hv_vds``                    when the netlist has one
``devices``                   number of thin devices after folding
============================  ==========================================================

The bench exits non-zero when a simulation fails, a measure is missing, the netlist is missing,
empty or unreadable, the cell's subcircuit has other ports than its schematic, a device's nets are
not found, ``$SIGNOFF_VDD`` or the upper supply is not set, or the schematic has thick devices and
no thick device gives a value. The upper supply is ``$SIGNOFF_VDDH`` for LS_STK_1 and
``$SIGNOFF_VDDIO`` for LS_UP_HV_1.

The decks come from the deck writer of the schematic study, with the models, temperature and
parameters of ``$SIGNOFF_HEADER`` and the corner's VDD and upper supply. Each cell's ports, upper
supply and cases are kept in its profile in ``tcl/study.tcl``. LS_STK_1 runs the study's edge,
ramp, wake and start cases, and LS_UP_HV_1 runs the cases of its own section below. Each edge case
drives A through every input vector and every single-input edge at one of these transitions (0 to
100 %) and loads:

==============  ==============  ============================
transition      load            reason
==============  ==============  ============================
50 ps, 1 ns     20 fF           specification
18.6 ps         1 fF, 0.3 pF    fastest edge of the Liberty grid
2.5 ns          1 fF, 0.3 pF    slowest edge of the Liberty grid
==============  ==============  ============================

The edges of each case are 20 ns apart. Pulses, toggling and slower transitions are not judged,
and short pulses, fast toggling and slower transitions put thin-oxide devices of LS_STK_1 above
1.32 V.

The ramp cases of LS_STK_1 raise VDD and VDDH together from zero in 1 us with A held low or
high. The wake cases start both supplies at half their value and raise them in 0.5 us, and the
start cases raise them from zero in 1 us, with XA or XB (the drains of MP2A and MP2B) started high
at either input level. The study's hold and leakage cases are not part of the bench.

Each run keeps its deck, log and ``values.txt`` (every pair of every device) in its own folder
under ``$SIGNOFF_DIR``. ``devices.txt`` there lists each device with its nets and fingers, and
``maxima.txt`` holds each device's largest pairs with the run that gave them. The tests run fewer
cases with ``-cases LIST``.

The limit is 1.32 V for thin oxide and 3.63 V for thick oxide. The design target at typ is 50 mV
under the thin-oxide limit (design review R2).

Leakage
-------

``leak_LS_STK_1`` (``bench/leak_LS_STK_1.sp``) holds fourteen instances of the cell, each with its
own VDD and VDDH sources. Eight give the standby figures, four with A low and four with A high,
and six hold VDDH below VDD for the supply rule (``doc/supplies.rst``). In each group of four one
instance starts at the right state and the others start with the VDDH latch, the NAND latch or
both opposite to A (``.nodeset`` on XA, XB, MA and MB). One operating point gives ``vdd_na`` and ``vddh_na``, the
current drawn from each supply in nA, for every instance, and an ``echo`` line with the node
voltages at which each instance settled. ``reports/leakage.rst`` tabulates the figures.

Power-up
--------

``powerup_LS_STK_1`` ramps VDD and VDDH from zero with A held low on one instance and high on
another, each latch started in the state opposite to its input, and prints the number of outputs
that do not equal A after the ramp as ``wrong_outputs``.

LS_UP_HV_1
----------

LS_UP_HV_1 has a stress, a leakage and a supply-order bench. Its upper supply is VDDIO, which
signoff gives to the decks as the parameter ``vddio`` (3.30 V at typ_1p20V_25C and 3.00 V at
slow_1p08V_125C).

Stress cases
~~~~~~~~~~~~

``stress_LS_UP_HV_1`` runs ``tclsh tcl/stress.tcl -cell LS_UP_HV_1``. MN0, MP0 and MCAN are the
thin devices and give ``vgs``, ``vgd``, ``vds``, ``vgb`` and ``devices``, and the eleven thick devices
give ``hv_vgs``, ``hv_vgd`` and ``hv_vds``. The bench runs the six edge cases of the table above
and these supply cases, each with A held low (``_a0``) or tied to VDD (``_a1``) and 20 fF on Y:

===============  ======================================================================
case             supplies
===============  ======================================================================
ramp_*           VDD and VDDIO together from zero in 1 us from 0.1 us, held 1 us, down
                 in 1 us
order_vdd_*      VDD up at 0.1 to 1.1 us, VDDIO up at 2.1 to 3.1 us, VDDIO down at 4.1 to
                 5.1 us, VDD down at 6.1 to 7.1 us
order_upper_*    VDDIO up at 0.1 to 1.1 us, VDD up at 2.1 to 3.1 us, VDD removed at 4.1 to
                 5.1 us while VDDIO stays, VDDIO down at 6.1 to 7.1 us
===============  ======================================================================

The latch is not forced by ``.ic``. With VDDIO first the VDD sense holds Q low until VDD arrives,
so order_upper_a1 flips the latch from the state opposite to A. The supply cases run with a
100 ps step. In the bench's order_upper_a1 deck on the schematic at typ, run again by ngspice-45
on 2026-12-20 with only the step changed, a 1 ns step raised the largest \|Vgd\| of MN3 by 28 mV
and a 50 ps step moved it by 1.2 mV.

Leakage of LS_UP_HV_1
~~~~~~~~~~~~~~~~~~~~~

``leak_LS_UP_HV_1`` (``bench/leak_LS_UP_HV_1.sp``) holds four instances with both supplies up, two
with A low and two with A high. In each pair one instance starts with the latch (Q and QB) at the
state of A and the other opposite to it. One operating point prints ``vdd_na`` and ``vddio_na``
for every instance, and an ``echo`` line with Q, QB, VDDOFF and Y. Two more instances have VDD at
0 V and VDDIO up, started with Q low and with Q high. Their currents are echoed for the datasheet
and "Supplies and power-up" and are not judged.

While VDD is present, nearly all of ``vddio_na`` flows through the VDD sense (MP4, MP5, MP6 and
MN4). In an operating point of a copy of the schematic with a 0 V source in series with MP4, run
by ngspice-45 on 2026-12-20 with the corner's models, the sense drew 2.743 nA of the 2.744 nA
from VDDIO at typ and 5.699 nA of the 5.747 nA at slow.

Supply order
~~~~~~~~~~~~

``order_LS_UP_HV_1`` (``bench/order_LS_UP_HV_1.sp``) prints ``wrong_outputs``, the number of
cases in which Y rises above 0.1 x VDDIO (the low limit of Y in the cell's ``levels``) while VDD is
at 0 V and VDDIO is up or rising. Each supply ramps in 10 us, A is held low or tied to VDD, and Y
carries 20 fF.

===================  ====================================================  ====================
case                 supplies                                              Y judged
===================  ====================================================  ====================
ramp                 VDDIO up at 1 to 11 us, VDD at 0 V                    0 to 60 us
upper_a0, upper_a1   VDDIO up at 1 to 11 us, VDD up at 20 to 30 us and     0 to 20 us and
                     down at 40 to 50 us                                   50 to 60 us
lower_a0, lower_a1   VDD up at 1 to 11 us and down at 40 to 50 us, VDDIO   50 to 60 us
                     up at 20 to 30 us
held_q0, held_q1     VDDIO up, VDD at 0 V, started with Q low or Q high    operating point
                     (``.nodeset``)
===================  ====================================================  ====================

The held cases are answered by an operating point, because a latch that keeps Q high settles
there, and the others by one transient with a 20 ns step. The deck takes about 10 s a corner.
It also echoes Y with both supplies up and A high, and prints each case's highest Y under its own
name. On a copy of the schematic without MN5 at typ (ngspice-45, 2026-12-20), the deck counts 3
(held_q1, upper_a1 and lower_a1), so a latch that keeps Y high while VDD is absent is seen.
The planted fault ``vddoff_via_open`` (``tests/faults/vddoff_via_open.patch``) leaves out the
via1 that joins VDDOFF to the gate of MN5 in the layout, and the row ``order_LS_UP_HV_1`` fails
under it with 3 wrong outputs at both corners (``signoff run signoff/ifstack.toml --only
faults``, 2026-12-20).

Check against a plain deck
~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/stress_check_LS_UP_HV_1.sp`` runs the schematic at typ with 50 ps edges and 20 fF, as
edge_50p_20f does, and takes seven pairs of thick devices by ``meas tran ... max`` of vectors that
it forms from the saved node voltages after the run, in place of the bench's behavioural sources.
``tests/stress.test`` runs it beside the bench, holds each pair within 1 mV of the bench's value
and holds the deck's subcircuit equal to the schematic. On 2026-12-20
(``tclsh tests/stress.test -match hv-check*``) the two agreed to the last digit that the bench
prints:

======  =====  =========  ==========
device  pair   bench (V)  plain (V)
======  =====  =========  ==========
MP1     vgs    3.7323     3.732282
MP1     vgd    3.6329     3.632868
MP2     vds    3.7323     3.732282
MN2     vds    3.3890     3.389024
MN3     vgd    3.6435     3.643524
MP3     vds    3.3272     3.327178
MP6     vds    2.2132     2.213193
======  =====  =========  ==========
