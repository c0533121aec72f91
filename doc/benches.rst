Benches
=======

Signoff runs each bench at typ_1p20V_25C and slow_1p08V_125C on the netlist that
``signoff extract`` writes. The schematic study of LS_STK_1 (``make study``) runs the same
conditions on the CDL before a layout exists.

Stress
------

``stress_CELL`` (``tcl/stress.tcl``) reads ``$SIGNOFF_NETLIST`` and follows every sg13_lv and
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
``hv_vds``                    only when the cell has one
``devices``                   number of thin devices after folding
============================  ==========================================================

The bench exits non-zero when a simulation fails, a measure is missing, the netlist is missing,
empty or unreadable, a device's nets are not found, or ``$SIGNOFF_VDD`` or ``$SIGNOFF_VDDH`` is not
set.

The decks come from the deck writer of the schematic study, with the models, temperature and
parameters of ``$SIGNOFF_HEADER`` and the corner's VDD and VDDH. The runs are the study's edge,
ramp, wake and start cases. Each edge case drives A through every input vector and every
single-input edge at one of these transitions (0 to 100 %) and loads:

==============  ==============  ============================
transition      load            reason
==============  ==============  ============================
50 ps, 1 ns     20 fF           specification
18.6 ps         1 fF, 0.3 pF    fastest edge of the Liberty grid
2.5 ns          1 fF, 0.3 pF    slowest edge of the Liberty grid
==============  ==============  ============================

The ramp cases raise VDD and VDDH together from zero in 1 us with A held low or high. The wake
cases start both supplies at half their value and raise them in 0.5 us, and the start cases raise
them from zero in 1 us, with XA or XB (the drains of MP2A and MP2B) started high at either input
level. The study's hold and leakage cases are not part of the bench.

Each run keeps its deck, log and ``values.txt`` (every pair of every device) in its own folder
under ``$SIGNOFF_DIR``. ``devices.txt`` there lists each device with its nets and fingers, and
``maxima.txt`` holds each device's largest pairs with the run that gave them. The tests run fewer
cases with ``-cases LIST``.

The limit is 1.32 V for thin oxide and 3.63 V for thick oxide. The design target at typ is 50 mV
under the thin-oxide limit (design review R2).

Leakage
-------

``leak_LS_STK_1`` (``bench/leak_LS_STK_1.sp``) holds eight instances of the cell, four with A low
and four with A high, each with its own VDD and VDDH sources. In each group one instance starts at
the right state and the others start with the VDDH latch, the NAND latch or both opposite to A
(``.nodeset`` on XA, XB, MA and MB). One operating point gives ``vdd_na`` and ``vddh_na``, the
current drawn from each supply in nA, for every instance, and an ``echo`` line with the node
voltages at which each instance settled. ``reports/leakage.rst`` tabulates the figures.

Power-up
--------

``powerup_LS_STK_1`` ramps VDD and VDDH from zero with A held low on one instance and high on
another, each latch started in the state opposite to its input, and prints the number of outputs
that do not equal A after the ramp as ``wrong_outputs``.
