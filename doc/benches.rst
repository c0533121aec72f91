Benches
=======

Signoff runs each bench at typ_1p20V_25C and slow_1p08V_125C on the netlist that
``signoff extract`` writes. The schematic study of LS_STK_1 (``make study``) runs the same
conditions on the CDL before a layout exists.

Stress
------

``stress_CELL`` reads ``$SIGNOFF_NETLIST`` and follows every sg13_lv and sg13_hv device with its
drain, gate, source and bulk nets. It prints, for each thin device, the largest |Vgs|, |Vgd|, |Vds|
and |Vgb| over the whole run as ``vgs``, ``vgd``, ``vds`` and ``vgb``, for each thick device
``hv_vgs``, ``hv_vgd`` and ``hv_vds``, and the number of thin devices as ``devices``. It exits
non-zero when a simulation fails or a device's nets are not found.

The run contains every input vector and every single-input edge, and the supply ramp with VDDH
following twice VDD. Each edge is driven at these transitions (0 to 100 %) and loads:

==============  ==============  ============================
transition      load            reason
==============  ==============  ============================
50 ps, 1 ns     20 fF           specification
18.6 ps         1 fF, 0.3 pF    fastest edge of the Liberty grid
2.5 ns          1 fF, 0.3 pF    slowest edge of the Liberty grid
==============  ==============  ============================

The limit is 1.32 V for thin oxide and 3.63 V for thick oxide. At typ every thin device of a clean
design keeps 50 mV under the limit, so that the planted N2A fault turns a passing row into a
failing one.

Power-up
--------

``powerup_LS_STK_1`` ramps VDD and VDDH from zero with A held low on one instance and high on
another, each latch started in the state opposite to its input, and prints the number of outputs
that do not equal A after the ramp as ``wrong_outputs``.
