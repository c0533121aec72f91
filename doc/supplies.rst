Supplies and power-up
=====================

Every cell of the library is supplied from VDD and VSS. The stacked cells (LS_STK_1, LS_STK_EN_1
and LS_STK_PREDRV_1) also take VDDH at twice VDD, and the thick-oxide level-up shifters
(LS_UP_HV_1 and LS_UP_HV_2) take VDDIO.

=========================  =======  =======  =======
supply                     typ      slow     maximum
=========================  =======  =======  =======
VDD                        1.20 V   1.08 V   1.22 V
VDDH, stacked cells        2.40 V   2.16 V   2.44 V
VDDIO, thick-oxide cells   3.30 V   3.00 V   3.60 V
=========================  =======  =======  =======

The maximum of VDDIO is that of the kit's I/O library. The thick-oxide devices are rated at
3.3 V, and their gates see more than 3.63 V on fast edges at 3.3 V already (see "Thick-oxide
level-up shifters").

Stacked cells
-------------

VDD must be present whenever VDDH is, and VDDH follows twice VDD while both rise and fall. A
cell whose VDDH is up without VDD is outside its rating, because its thin-oxide devices then see
VDDH across a single gate oxide. This case is stated in each datasheet and is not claimed.

The maximum of 1.22 V is the highest VDD at which every thin-oxide device of LS_STK_1 stays
within 1.32 V on every input edge over the whole range of input transition and load, with the tt,
ss, ff, sf and fs models at -40 C and at 125 C, on the schematic and on the extraction of the
layout. At 1.23 V the schematic goes over with the ss models at -40 C. The kit's own 1.2 V cells
are characterised up to 1.32 V, so a block that runs its core above 1.22 V must not use the
stacked cells.

With A held at either level, Y equals A once both supplies have settled, whatever state the latch
held before. The on stack alone flips the latch, so a supply ramp without an input edge still
gives the right output. The flip does not keep the stress limit over the whole temperature range.
While the latch is opposite to A, the stack holds the high latch node about VDD plus a PMOS
threshold above its low M node, and the latch gives way only once VDD exceeds about two PMOS
thresholds. A supply ramp that leaves the latch opposite to A therefore takes the kick capacitor
and P3 of that side past 1.32 V at low temperature and with slow PMOS devices. On the extraction,
run at -40, -20, 0, 10, 25, 50, 75 and 125 C, the ramps and flips stay within the limit in these
ranges:

==========  ==========================================
models      ramps and flips within 1.32 V
==========  ==========================================
mos_tt      from 25 C
mos_ss      at 125 C only
mos_ff      from -40 C
mos_sf      from -20 C
mos_fs      from 75 C
==========  ==========================================

The specification's corners (typ at 25 C, slow at 125 C) lie in these ranges, so the stress rows
of LS_STK_1 hold there. The rows at the maximum supply fail at -40 C and stay on
``signoff/pending`` with their values. The runs and their values are in the report "LS_STK_1
topology study", section "Maximum supply and temperature", which also describes a pair of keepers,
not drawn yet, that keeps the ramps and flips within the limit at every corner.

Thick-oxide level-up shifters
-----------------------------

VDDIO and VDD may come up in either order. While VDDIO is present and VDD is absent, Y is low and
the cell draws no more than its leakage from VDDIO: a VDD sense holds one latch node low until VDD
arrives, and Y then follows A. A must be low while VDD is absent, as a gate on VDD leaves it. The
report "LS_UP_HV_1 supply order" describes the case and the sense on the schematic sketch made
before the cell was drawn, and the report "LS_UP_HV_1" the drawn cell.

While VDDIO rises with VDD absent, the latch of LS_UP_HV_1 settles with Y low before the sense can
act, because its Q side is the weaker. The bench ``order_LS_UP_HV_1`` ramps VDDIO in 10 us with VDD
absent, brings the supplies up in both orders, removes VDD again with A high and with A low, and
starts the latch in both states with VDD absent, and Y stays under a tenth of VDDIO in every case.
On the extraction, a ramp of VDDIO in 10 us left Y below 0.05 V with the tt, ss, ff, sf and fs
models at -40 C and 125 C and VDDIO of 3.0, 3.3 and 3.6 V, and ramps in 0.1 and 1000 us to 3.3 V
left it below 0.06 V with tt at 25 C, ss and fs at 125 C, and ff and sf at -40 C (plain decks,
2026-12-20).

While VDD is present, the sense draws a few nanoamperes from VDDIO at the specification's corners,
which the VDDIO leakage of the Liberty includes. The current rises steeply with temperature and
with fast PMOS devices, to 120 nA at 125 C with the ff models on the schematic.
