Supplies and power-up
=====================

Every cell of the library is supplied from VDD and VSS. The stacked cells (LS_STK_1, LS_STK_EN_1
and LS_STK_PREDRV_1) also take VDDH at twice VDD, and the thick-oxide level-up shifters
(LS_UP_HV_1 and LS_UP_HV_2) take VDDIO.

=========================  =======  =======  =======
supply                     typ      slow     maximum
=========================  =======  =======  =======
VDD                        1.20 V   1.08 V   1.24 V
VDDH, stacked cells        2.40 V   2.16 V   2.48 V
VDDIO, thick-oxide cells   3.30 V   3.00 V
=========================  =======  =======  =======

Stacked cells
-------------

VDD must be present whenever VDDH is, and VDDH follows twice VDD while both rise and fall. A
cell whose VDDH is up without VDD is outside its rating, because its thin-oxide devices then see
VDDH across a single gate oxide. This case is stated in each datasheet and is not claimed.

The maximum of 1.24 V is the highest VDD at which every thin-oxide device of LS_STK_1 stays
within 1.32 V over the whole range of input transition and load, with the fast and typical models
at -40 C and 125 C. The kit's own 1.2 V cells are characterised up to 1.32 V, so a block that
runs its core above 1.24 V must not use the stacked cells.

With A held at either level, Y must equal A once both supplies have settled, whatever state the
latch held before. The on stack alone must flip the latch, so a supply ramp without an input edge
still gives the right output.

Thick-oxide level-up shifters
-----------------------------

VDDIO and VDD may come up in either order. While VDDIO is present and VDD is absent, Y must be
low and the cell must draw no more than its leakage from VDDIO, so a VDD sense holds one latch node
low until VDD arrives. Y then follows A once VDD is up. The report "LS_UP_HV_1 supply order"
describes the case and the sense circuit on a schematic sketch made before the cell is drawn.
